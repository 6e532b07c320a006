#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_clkgen.py  Drawn KEDRO clock generator, written as GDS
# -----------------------------------------------------------------------------

from drawing import (
    NWELL, DIFF, TAP, POLY, NPC, NSDM, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, PIN,
    Sketch,
)

HVTP = (78, 44)

# =============================================================================
# Dimensions (um)
# =============================================================================

GATE_L     = 0.15
STRIPE     = 0.75    # logic source or drain, room for an m1 column beside a gate pad
COLUMN     = 0.26    # m1 column of a logic stripe
TRACK      = 0.30    # m2 track width
TRACK_STEP = 0.50
TRACK_END  = 0.20    # m2 track past its outermost pin
RISER      = 0.40    # m3 riser width
TAP_W      = 0.50    # tap strips and rings
SDM_OVER   = 0.125   # implant past diffusion
WELL_OVER  = 0.18    # n-well past p-diffusion and n-tap

PLATE_SD   = 0.40    # plate driver source or drain between fingers
BAR_GAP    = 0.35    # plate diffusion to its gate poly bar
BAR        = 0.50    # gate poly bar width
COMB       = 1.40    # m2 comb bar over the plate fingers
COMB_STEP  = 2.00

# The plate drivers draw up to 36 mA for about a nanosecond. At about 1 mA/um
# on m1 and m2 and 2.5 mA/um on the thicker m3, the rails and the phase
# outputs are sized to carry that on m1 to m3 together.
RAIL       = 8.0     # VSS rails at both edges, VDD rail in the middle
STRAP      = 2.0     # VSS strap up the left edge, joining both VSS rails

# plate drivers, six NMOS fingers of 16 um and three PMOS fingers of 10 um
N_FINGERS  = 6
N_FINGER_W = 16.0
N_BARS     = 8
P_FINGERS  = 3
P_FINGER_W = 10.0
P_BARS     = 5
RING_IN    = 1.75    # ring's outer edge to the fingers' gate end
WELL_GAP   = 1.30    # logic n-well to the plate PMOS n-well

# =============================================================================
# Columns
# =============================================================================

# The two halves are one drawing, the PH1 half mirrored above the PH2 half.
# Each half names its nets here, with the NMOS and PMOS widths of its first
# inverter (xi0 below, xi1 above).
HALVES = [
    dict(flip=False, ph="PH2", other="PH1", input="GCLK", mid="GB", rl="RL2", x="X2",
         up="UP2", dn="DN2", first=([0.5], [1.0])),
    dict(flip=True,  ph="PH1", other="PH2", input="GB",   mid="G",  rl="RL1", x="X1",
         up="UP1", dn="DN1", first=([1.0], [2.0])),
]

# Each column is an NMOS island under a PMOS island with shared vertical
# gates, one width for each gate. NMOS islands are aligned on their upper
# edge and PMOS islands on their lower edge, both facing the channel where
# every gate is contacted. The NOR's NMOS steps from 4 to 6 um at its middle
# stripe.
COLUMNS = [
    # NMOS w       PMOS w         NMOS stripes          PMOS stripes        gates             high Vt
    (None,         None,          ["VSS", "mid"],       ["VDD", "mid"],     ["input"],        True),
    ([2.0],        [4.0],         ["VSS", "rl"],        ["VDD", "rl"],      ["mid"],          True),
    ([4.0, 6.0],   [10.0, 10.0],  ["VSS", "x", "VSS"],  ["VDD", "m", "x"],  ["rl", "other"],  False),
    ([5.0],        [6.0],         ["VSS", "up"],        ["VDD", "up"],      ["x"],            False),
    ([12.0],       [3.0],         ["VSS", "dn"],        ["VDD", "dn"],      ["x"],            False),
]

LOGIC_X0   = STRAP + 0.8
COLUMN_GAP = 0.50
HVT_GAP    = 0.70    # keeps the high-threshold implant off the regular PMOS

# channel tracks, 0 next to the NMOS row
TRACKS = {"x": 0, "rl": 1, "mid": 2, "input": 3, "other": 4}

# m3 risers between the halves, x in um
RISERS = {"GB": 3.2, "PH1": 4.1, "PH2": 5.0}
GCLK_PIN_X = LOGIC_X0 - 0.25


def column_xs():
    xs = []
    x = LOGIC_X0
    for index, column in enumerate(COLUMNS):
        xs.append(x)
        x += span(len(column[4]))
        following = COLUMNS[index + 1] if index + 1 < len(COLUMNS) else None
        x += HVT_GAP if following and column[5] != following[5] else COLUMN_GAP
    return xs


def span(gates):
    return (gates + 1) * STRIPE + gates * GATE_L


def stripe_xs(x0, gates):
    return [x0 + STRIPE / 2 + k * (STRIPE + GATE_L) for k in range(gates + 1)]


def gate_xs(x0, gates):
    return [x0 + STRIPE + GATE_L / 2 + k * (STRIPE + GATE_L) for k in range(gates)]


X0S = column_xs()
LOGIC_X1 = X0S[-1] + span(len(COLUMNS[-1][4]))
N_MAX = max(max(column[0]) for column in COLUMNS if column[0])
P_MAX = max(max(column[1]) for column in COLUMNS if column[1])

# =============================================================================
# Floor plan of the PH2 half, bottom to top
# =============================================================================

N_LOW    = RAIL + 0.5                                 # lowest NMOS edge
N_TOP    = N_LOW + N_MAX
TRACK_Y  = N_TOP + 0.75                               # track 0
P_LOW    = TRACK_Y + (len(TRACKS) - 1) * TRACK_STEP + 0.75
P_TOP    = P_LOW + P_MAX
VDD_Y    = P_TOP + 0.5                                # VDD rail lower edge
MIDDLE   = VDD_Y + RAIL / 2
HEIGHT   = 2 * MIDDLE

# plate drivers right of the logic, each in its own ring and the PMOS in its
# own n-well, with the PH band between them
WELL_X1  = LOGIC_X1 + 0.3                            # logic n-well right edge
PLATE_X  = WELL_X1 + WELL_GAP + WELL_OVER + RING_IN   # fingers' gate end
ND_Y0    = N_LOW
ND_Y1    = ND_Y0 + (N_FINGERS + 1) * PLATE_SD + N_FINGERS * GATE_L
PD_Y1    = VDD_Y - 1.4
PD_Y0    = PD_Y1 - (P_FINGERS + 1) * PLATE_SD - P_FINGERS * GATE_L
N_RING   = (PLATE_X - RING_IN, RAIL - TAP_W, PLATE_X + N_FINGER_W + 1.0, ND_Y1 + 1.0)
P_RING   = (PLATE_X - RING_IN, PD_Y0 - 1.0, PLATE_X + P_FINGER_W + 1.0, PD_Y1 + 1.0)
RIGHT    = N_RING[2] + 1.3
BAR_X    = PLATE_X - BAR_GAP - BAR / 2                # gate bar centre
DN_Y     = (ND_Y0 + ND_Y1) / 2
UP_Y     = (PD_Y0 + PD_Y1) / 2
LEG_Y    = 12.0                                        # PH leg to its riser
PH_M3    = (RIGHT - 3.0, RAIL + 0.5, RIGHT, VDD_Y - 0.5)
PH_BUS   = 4.0

# =============================================================================
# Shapes
# =============================================================================


class Half:
    """Boxes of one half, mirrored about the middle for the PH1 half."""

    def __init__(self, sketch, flip):
        self.sketch, self.flip = sketch, flip

    def y(self, y):
        return 2 * MIDDLE - y if self.flip else y

    def box(self, layer, x0, y0, x1, y1):
        self.sketch.box(layer, x0, self.y(y0), x1, self.y(y1))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = round(((x0 + x1 - (columns - 1) * pitch - size) / 2) / 0.005) * 0.005
        bottom = round(((y0 + y1 - (rows - 1) * pitch - size) / 2) / 0.005) * 0.005
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size

    def text(self, layer, name, x, y):
        self.sketch.text(layer, name, x, self.y(y))


def via1(h, x, y):
    h.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(h, x, y):
    h.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def metal_stack(sketch, x0, y0, x1, y1, layers=(MET1, MET2, MET3)):
    """Wire on each of the given metals, with via arrays between them."""
    for layer in layers:
        sketch.box(layer, x0, y0, x1, y1)
    cut = {MET2: (VIA1, 0.15), MET3: (VIA2, 0.2)}
    for upper in layers[1:]:
        sketch.cuts(cut[upper][0], x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, cut[upper][1], 0.6)


def tap_strip(h, x0, y0, x1, y1):
    for layer in (TAP, LI, MET1):
        h.box(layer, x0, y0, x1, y1)
    for layer in (LICON, MCON):
        h.cuts(layer, x0 + 0.1, y0, x1 - 0.1, y1, 0.17, 0.5)


def tap_ring(h, x0, y0, x1, y1, bottom=True):
    """Tap ring with li and m1 over it; without its bottom where a rail's taps stand in."""
    w = TAP_W
    for y in (y0, y1 - w) if bottom else (y1 - w,):
        tap_strip(h, x0, y, x1, y + w)
    for x in (x0, x1 - w):
        for layer in (TAP, LI, MET1):
            h.box(layer, x, y0, x + w, y1)
        for layer in (LICON, MCON):
            h.cuts(layer, x, y0 + w + 0.15, x + w, y1 - w - 0.15, 0.17, 0.5)


def implant_ring(h, layer, x0, y0, x1, y1):
    over, w = SDM_OVER, TAP_W
    h.box(layer, x0 - over, y0 - over, x1 + over, y0 + w + over)
    h.box(layer, x0 - over, y1 - w - over, x1 + over, y1 + over)
    h.box(layer, x0 - over, y0 - over, x0 + w + over, y1 + over)
    h.box(layer, x1 - w - over, y0 - over, x1 + over, y1 + over)


def stripe(h, x, y0, y1):
    """Logic source or drain contacted up to an m1 column; return the column's ends."""
    area = h.cuts(LICON, x - 0.085, y0 + 0.2, x + 0.085, y1 - 0.2, 0.17, 0.34)
    h.box(LI, x - 0.085, area[1] - 0.09, x + 0.085, area[3] + 0.09)
    area = h.cuts(MCON, x - 0.085, area[1], x + 0.085, area[3], 0.17, 0.36)
    h.box(MET1, x - COLUMN / 2, area[1] - 0.06, x + COLUMN / 2, area[3] + 0.06)
    return area[1] - 0.06, area[3] + 0.06


def gate_pad(h, x, y):
    """Gate contact from poly up to its m2 track."""
    h.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    h.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    h.box(LI, x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    h.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    h.box(MET1, x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16)
    via1(h, x, y)


def track_y(net):
    return TRACK_Y + TRACKS[net] * TRACK_STEP


# =============================================================================
# Logic columns
# =============================================================================

def draw_logic(h, nets):
    pins = {net: [] for net in TRACKS}
    high_vt = []
    for x0, (n_widths, p_widths, n_nets, p_nets, gates, hvt) in zip(X0S, COLUMNS):
        if n_widths is None:
            n_widths, p_widths = nets["first"]
        sd_xs = stripe_xs(x0, len(gates))
        g_xs = gate_xs(x0, len(gates))

        # Each gate's diffusion reaches the middle of its inner stripes, so
        # that an island with unequal widths steps there.
        for k, (n_w, p_w) in enumerate(zip(n_widths, p_widths)):
            left = sd_xs[k] - (STRIPE / 2 if k == 0 else 0.0)
            right = sd_xs[k + 1] + (STRIPE / 2 if k == len(gates) - 1 else 0.0)
            h.box(DIFF, left, N_TOP - n_w, right, N_TOP)
            h.box(DIFF, left, P_LOW, right, P_LOW + p_w)
        if hvt:
            high_vt.append((x0, x0 + span(len(gates)), max(p_widths)))

        # stripes, each contacted over the narrower of its neighbours
        for k, (x, n_net, p_net) in enumerate(zip(sd_xs, n_nets, p_nets)):
            n_w = min(n_widths[max(k - 1, 0):k + 1])
            p_w = min(p_widths[max(k - 1, 0):k + 1])
            n_low, n_high = stripe(h, x, N_TOP - n_w, N_TOP)
            p_low, p_high = (None, None) if p_net == "m" else stripe(h, x, P_LOW, P_LOW + p_w)
            if n_net == "VSS":
                h.box(MET1, x - COLUMN / 2, RAIL - 0.1, x + COLUMN / 2, n_low)
            if p_net == "VDD":
                h.box(MET1, x - COLUMN / 2, p_high, x + COLUMN / 2, VDD_Y + 0.1)
            if n_net == p_net:
                h.box(MET1, x - COLUMN / 2, n_high, x + COLUMN / 2, p_low)
            for net, (low, high) in ((n_net, (n_low, n_high)), (p_net, (p_low, p_high))):
                if net in TRACKS:
                    y = track_y(net)
                    h.box(MET1, x - COLUMN / 2, min(low, y - 0.16), x + COLUMN / 2, max(high, y + 0.16))
                    pins[net].append(x)
                    via1(h, x, y)
            if n_net == "dn":
                via1(h, x, DN_Y)
                h.box(MET2, x - 0.2, DN_Y - 0.2, BAR_X + 0.2, DN_Y + 0.2)
                h.text(MET2, nets["dn"], x + 0.6, DN_Y)
            if p_net == "up":
                h.box(MET1, x - COLUMN / 2, p_high, x + COLUMN / 2, UP_Y + 0.16)
                via1(h, x, UP_Y)
                h.box(MET2, x - 0.2, UP_Y - 0.2, BAR_X + 0.2, UP_Y + 0.2)
                h.text(MET2, nets["up"], x + 0.6, UP_Y)

        # gates run from the NMOS to the PMOS, contacted on their net's track
        for k, (x, net) in enumerate(zip(g_xs, gates)):
            h.box(POLY, x - GATE_L / 2, N_TOP - n_widths[k] - 0.13, x + GATE_L / 2, P_LOW + p_widths[k] + 0.13)
            gate_pad(h, x, track_y(net))
            pins[net].append(x)

    # one high-threshold implant over the clock buffer PMOS
    h.box(HVTP, min(x0 for x0, _, _ in high_vt) - 0.18, P_LOW - 0.18,
          max(x1 for _, x1, _ in high_vt) + 0.18, P_LOW + max(w for _, _, w in high_vt) + 0.18)
    h.box(NSDM, LOGIC_X0 - SDM_OVER, N_LOW - SDM_OVER, LOGIC_X1 + SDM_OVER, N_TOP + SDM_OVER)
    h.box(PSDM, LOGIC_X0 - SDM_OVER, P_LOW - SDM_OVER, LOGIC_X1 + SDM_OVER, P_TOP + SDM_OVER)
    h.box(NPC, LOGIC_X0 - 0.2, N_TOP + 0.35, LOGIC_X1 + 0.2, P_LOW - 0.35)

    # channel tracks, with the risers' landings and the clock input pin
    for net in TRACKS:
        name = nets[net]
        if name in RISERS:
            pins[net].append(RISERS[name])
        if name == "GCLK":
            pins[net].append(GCLK_PIN_X)
        y = track_y(net)
        h.box(MET2, min(pins[net]) - TRACK_END, y - TRACK / 2, max(pins[net]) + TRACK_END, y + TRACK / 2)
        if name in RISERS:
            via2(h, RISERS[name], y)
        if name not in ("GCLK", "PH1", "PH2"):
            h.text(MET2, name, min(pins[net]), y)


# =============================================================================
# Plate drivers
# =============================================================================

def comb(x0, length, count, first, second):
    """Alternating m2 bars across the fingers, centred; return (x0, x1, net) of each."""
    start = x0 + (length - count * COMB_STEP + (COMB_STEP - COMB)) / 2
    return [(start + k * COMB_STEP, start + k * COMB_STEP + COMB, (first, second)[k % 2])
            for k in range(count)]


def plate(h, y0, fingers, length, sources):
    """Horizontal fingers from PLATE_X with a gate bar on the left; return the stripe ys and nets."""
    box = h.box
    x1 = PLATE_X + length
    y1 = y0 + (fingers + 1) * PLATE_SD + fingers * GATE_L
    box(DIFF, PLATE_X, y0, x1, y1)
    stripes = []
    for k in range(fingers + 1):
        y = y0 + PLATE_SD / 2 + k * (PLATE_SD + GATE_L)
        stripes.append((y, sources if k % 2 == 0 else "PH"))
        area = h.cuts(LICON, PLATE_X + 0.2, y - 0.085, x1 - 0.2, y + 0.085, 0.17, 0.34)
        box(LI, area[0] - 0.08, y - 0.165, area[2] + 0.08, y + 0.165)
        if k % 2 == 0:
            area = h.cuts(MCON, area[0], y - 0.085, area[2], y + 0.085, 0.17, 0.36)
            box(MET1, area[0] - 0.06, y - 0.16, area[2] + 0.06, y + 0.16)

    # gates and their bar
    gate_ys = [y0 + PLATE_SD + GATE_L / 2 + k * (PLATE_SD + GATE_L) for k in range(fingers)]
    for y in gate_ys:
        box(POLY, PLATE_X - BAR_GAP, y - GATE_L / 2, x1 + 0.13, y + GATE_L / 2)
        box(LICON, BAR_X - 0.085, y - 0.085, BAR_X + 0.085, y + 0.085)
        box(MCON, BAR_X - 0.085, y - 0.085, BAR_X + 0.085, y + 0.085)
    low, high = gate_ys[0] - 0.165, gate_ys[-1] + 0.165
    box(POLY, BAR_X - BAR / 2, low, BAR_X + BAR / 2, high)
    box(LI, BAR_X - 0.085, low, BAR_X + 0.085, high)
    box(MET1, BAR_X - 0.16, low, BAR_X + 0.16, high)
    box(NPC, BAR_X - 0.185, low - 0.1, BAR_X + 0.185, high + 0.1)
    via1(h, BAR_X, (y0 + y1) / 2)
    return stripes


def comb_vias(h, bars, stripes):
    """Vias from each bar to its stripes; PH stripes are on li, with m1 only under their bars."""
    for x0, x1, net in bars:
        for y, stripe_net in stripes:
            if stripe_net == net:
                if net == "PH":
                    h.cuts(MCON, x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.36)
                    h.box(MET1, x0, y - 0.16, x1, y + 0.16)
                h.cuts(VIA1, x0 + 0.1, y - 0.075, x1 - 0.1, y + 0.075, 0.15, 0.32)


def draw_plates(h, nets):
    box = h.box

    # NMOS, sources down into the VSS rail
    n_stripes = plate(h, ND_Y0, N_FINGERS, N_FINGER_W, "VSS")
    box(NSDM, PLATE_X - SDM_OVER, ND_Y0 - SDM_OVER, PLATE_X + N_FINGER_W + SDM_OVER, ND_Y1 + SDM_OVER)
    tap_ring(h, *N_RING, bottom=False)
    implant_ring(h, PSDM, *N_RING)
    n_bars = comb(PLATE_X, N_FINGER_W, N_BARS, "VSS", "PH")
    comb_vias(h, n_bars, n_stripes)
    vss_top = max(y for y, net in n_stripes if net == "VSS") + 0.16
    ph_low = min(y for y, net in n_stripes if net == "PH") - 0.16

    # PMOS, sources up into the VDD rail
    p_stripes = plate(h, PD_Y0, P_FINGERS, P_FINGER_W, "VDD")
    box(PSDM, PLATE_X - SDM_OVER, PD_Y0 - SDM_OVER, PLATE_X + P_FINGER_W + SDM_OVER, PD_Y1 + SDM_OVER)
    tap_ring(h, *P_RING)
    implant_ring(h, NSDM, *P_RING)
    box(NWELL, P_RING[0] - WELL_OVER, P_RING[1] - WELL_OVER, P_RING[2] + WELL_OVER, P_RING[3] + WELL_OVER)
    box(MET1, P_RING[0], P_RING[3] - TAP_W, P_RING[2], VDD_Y + 0.1)
    p_bars = comb(PLATE_X, P_FINGER_W, P_BARS, "VDD", "PH")
    comb_vias(h, p_bars, p_stripes)
    vdd_low = min(y for y, net in p_stripes if net == "VDD") - 0.16
    ph_high = max(y for y, net in p_stripes if net == "PH") + 0.16

    # PH bus between the two, on m2 and m3, into the m3 edge strip
    # A sheet over the whole driver put 57 fF of wiring on each phase, which
    # cost 0.5 points of PCE at tt, so the bus is a strip the bars reach.
    middle = (vss_top + vdd_low) / 2
    bus = (middle - PH_BUS / 2, middle + PH_BUS / 2)
    for x0, x1, net in n_bars:
        if net == "VSS":
            box(MET2, x0, RAIL - 0.1, x1, vss_top)
        else:
            box(MET2, x0, ph_low, x1, bus[1])
    for x0, x1, net in p_bars:
        if net == "VDD":
            box(MET2, x0, vdd_low, x1, VDD_Y + 0.1)
        else:
            box(MET2, x0, bus[0], x1, ph_high)
    box(MET2, PLATE_X, bus[0], RIGHT, bus[1])
    box(MET3, PLATE_X, bus[0], RIGHT, bus[1])
    box(MET3, *PH_M3)
    h.cuts(VIA2, PLATE_X + 0.2, bus[0] + 0.2, RIGHT - 0.2, bus[1] - 0.2, 0.2, 0.6)

    # leg to the riser that carries this phase to the other half's NOR
    x = RISERS[nets["ph"]]
    box(MET3, x - RISER / 2, LEG_Y - 0.4, PH_M3[0], LEG_Y + 0.4)

    # Output pin over the whole m3 edge, which the stage buses meet.
    box(PIN[MET3], RIGHT - 1.0, PH_M3[1], RIGHT, PH_M3[3])
    label_y = h.y((PH_M3[1] + PH_M3[3]) / 2)
    h.sketch.label(MET3, nets["ph"], RIGHT - 0.5, label_y, half=0.5)


# =============================================================================
# Cell
# =============================================================================

sketch = Sketch("kedro_clkgen")
box, label = sketch.box, sketch.label
halves = [Half(sketch, nets["flip"]) for nets in HALVES]

for h, nets in zip(halves, HALVES):
    draw_logic(h, nets)
    draw_plates(h, nets)

    # VSS rail, with the substrate taps along its inner edge
    metal_stack(sketch, 0.0, min(h.y(0.0), h.y(RAIL)), RIGHT, max(h.y(0.0), h.y(RAIL)))
    tap_strip(h, 0.3, RAIL - TAP_W, RIGHT - 0.3, RAIL)
    h.box(PSDM, 0.3 - SDM_OVER, RAIL - TAP_W - SDM_OVER, RIGHT - 0.3 + SDM_OVER, RAIL + SDM_OVER)

# VSS strap and the VDD rail; the VDD m3 starts right of the risers
metal_stack(sketch, 0.0, RAIL, STRAP, HEIGHT - RAIL)
metal_stack(sketch, STRAP + 0.5, VDD_Y, RIGHT, VDD_Y + RAIL, layers=(MET1, MET2))
vdd_m3 = max(RISERS.values()) + RISER / 2 + 0.8
metal_stack(sketch, vdd_m3, VDD_Y, RIGHT, VDD_Y + RAIL, layers=(MET2, MET3))

# logic n-well, tapped under the VDD rail
box(NWELL, LOGIC_X0 - 0.4, P_LOW - WELL_OVER, LOGIC_X1 + 0.3, HEIGHT - P_LOW + WELL_OVER)
tap_strip(halves[0], LOGIC_X0, MIDDLE - TAP_W / 2, LOGIC_X1, MIDDLE + TAP_W / 2)
box(NSDM, LOGIC_X0 - SDM_OVER, MIDDLE - TAP_W / 2 - SDM_OVER, LOGIC_X1 + SDM_OVER, MIDDLE + TAP_W / 2 + SDM_OVER)

# =============================================================================
# Risers
# =============================================================================

# GB climbs from the PH2 half's mid track to the PH1 half's input track, and
# each phase from its own leg to the other half's NOR track.
bottom, top = halves
landings = {
    "GB":  (bottom.y(track_y("mid")), top.y(track_y("input"))),
    "PH1": (bottom.y(track_y("other")), top.y(LEG_Y)),
    "PH2": (bottom.y(LEG_Y), top.y(track_y("other"))),
}
for net, (low, high) in landings.items():
    x = RISERS[net]
    box(MET3, x - RISER / 2, low - 0.2, x + RISER / 2, high + 0.2)

# =============================================================================
# Ports
# =============================================================================

label(MET3, "VSS", RIGHT / 2, RAIL / 2, half=0.5)
label(MET3, "VDD", RIGHT / 2, MIDDLE, half=0.5)
label(MET2, "GCLK", GCLK_PIN_X, track_y("input"))

sketch.write()
