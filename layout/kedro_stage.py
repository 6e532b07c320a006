#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_stage.py  Drawn KEDRO pump stages, written as GDS
# -----------------------------------------------------------------------------

from drawing import (
    DNWELL, NWELL, HVI, DIFF, TAP, POLY, NPC, NSDM, PSDM, HVNTM, LICON, LI, MCON, MET1, VIA1,
    MET2, VIA2, MET3, VIA3, MET4, CAPM, Sketch,
)

# =============================================================================
# Dimensions (um)
# =============================================================================

GATE_L     = 0.50    # thick-oxide minimum length
STRIPE     = 0.40    # source or drain between gates, one contact column
PITCH      = GATE_L + STRIPE
POLY_END   = 0.20    # gate poly past the diffusion, far end
BAR_GAP    = 0.35    # diffusion to the gate poly bar
BAR        = 0.50    # gate poly bar height
TAP_W      = 0.50    # tap strips and rings
TRUNK      = 0.80    # m3 trunks
STRAP      = 0.80    # m2 straps

UNIT       = 28.9    # MIM unit side, four per branch
UNIT_GAP   = 1.20
PLATE_OVER = 0.20    # m3 bottom plate past capm
TOP_INSET  = 0.30    # m4 inside capm
SPINE      = 0.80    # m4 and two via3 columns at each unit edge

# =============================================================================
# Shapes
# =============================================================================


def mirrored(sketch, layer, x0, y0, x1, y1):
    sketch.box(layer, x0, y0, x1, y1)
    sketch.box(layer, -x0, y0, -x1, y1)


def via1(sketch, x, y, count=2):
    for row in range(count):
        yc = y + (row - (count - 1) / 2) * 0.32
        sketch.box(VIA1, x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)


def via2(sketch, x, y):
    sketch.cuts(VIA2, x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.2, 0.4)


def stripe(sketch, x, y0, y1):
    """Source or drain column from diffusion up to m1."""
    box, cuts = sketch.box, sketch.cuts
    area = cuts(LICON, x - 0.085, y0 + 0.2, x + 0.085, y1 - 0.2, 0.17, 0.34)
    box(LI, x - 0.165, area[1] - 0.08, x + 0.165, area[3] + 0.08)
    area = cuts(MCON, x - 0.085, area[1], x + 0.085, area[3], 0.17, 0.36)
    box(MET1, x - 0.16, area[1] - 0.06, x + 0.16, area[3] + 0.06)


def transistor_row(sketch, x0, y0, width, gates):
    """Diffusion with vertical gates; return stripe and gate centres."""
    sketch.box(DIFF, x0, y0, x0 + gates * PITCH + STRIPE, y0 + width)
    stripes = [x0 + STRIPE / 2 + k * PITCH for k in range(gates + 1)]
    centres = [x0 + STRIPE + GATE_L / 2 + k * PITCH for k in range(gates)]
    for x in stripes:
        stripe(sketch, x, y0, y0 + width)
    for x in centres:
        sketch.box(POLY, x - GATE_L / 2, y0 - POLY_END, x + GATE_L / 2, y0 + width + BAR_GAP)
    return stripes, centres


def gate_bar(sketch, centres, y_top):
    """Poly bar over the diffusion top edge, contacted at every gate to an m1 bar."""
    box = sketch.box
    first, last = min(centres), max(centres)
    y0 = y_top + BAR_GAP
    box(POLY, first - GATE_L / 2, y0, last + GATE_L / 2, y0 + BAR)
    yc = y0 + BAR / 2
    for x in centres:
        box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        box(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    box(NPC, first - 0.185, yc - 0.185, last + 0.185, yc + 0.185)
    box(LI, first - 0.165, yc - 0.165, last + 0.165, yc + 0.165)
    box(MET1, first - 0.16, yc - 0.16, last + 0.16, yc + 0.16)
    return yc


def tap_ring(sketch, x0, y0, x1, y1, middle=None):
    """Tap ring with li and m1 over it; optional horizontal bar at y middle."""
    box, cuts = sketch.box, sketch.cuts
    w = TAP_W
    rows = sorted([y0, y1 - w] + ([middle] if middle is not None else []))
    for y in rows:
        for layer in (TAP, LI, MET1):
            box(layer, x0, y, x1, y + w)
        for layer in (LICON, MCON):
            cuts(layer, x0 + 0.1, y, x1 - 0.1, y + w, 0.17, 0.5)
    for low, high in zip(rows, rows[1:]):
        for x in (x0, x1 - w):
            for layer in (TAP, LI, MET1):
                box(layer, x, low, x + w, high + w)
            for layer in (LICON, MCON):
                cuts(layer, x, low + w + 0.15, x + w, high - 0.15, 0.17, 0.5)


def implant_ring(sketch, layer, x0, y0, x1, y1, middle=None, over=0.125):
    box = sketch.box
    w = TAP_W
    box(layer, x0 - over, y0 - over, x1 + over, y0 + w + over)
    box(layer, x0 - over, y1 - w - over, x1 + over, y1 + over)
    box(layer, x0 - over, y0 - over, x0 + w + over, y1 + over)
    box(layer, x1 - w - over, y0 - over, x1 + over, y1 + over)
    if middle is not None:
        box(layer, x0 - over, middle - over, x1 + over, middle + w + over)


# =============================================================================
# Floor plan
# =============================================================================

# Node A is drawn left of the axis x = 0 and node B right of it, each device,
# strap and capacitor unit of B the mirror of its A twin. Only the two m2 bars
# that cross the axis differ, by their height.

# NMOS pocket: recharge pair and p-well switches, diffusion y 0 to 10
NMOS_W    = 10.0
WELL_W    = 4.0
PW_RING   = (-3.9, -1.0, 3.9, 12.0)
NW_RING   = (-5.9, -3.0, 5.9, 14.0)      # nwell ring, 1.6 wide
NW_TAP    = (-5.2, -2.3, 5.2, 13.3)      # n-tap ring inside it
DEEP      = (-5.4, -2.5, 5.4, 13.5)      # deep n-well, 1.1 under the ring

# PMOS transfer pair in its own n-well, at least 4.5 above the deep n-well
PMOS_Y    = 18.7
PMOS_W    = 30.0
P_GATES   = 4                            # two fingers a side
P_TAP_X   = 2.4
P_WELL    = (-3.3, 18.2, 3.3, 50.0)

# 6 V stage: one deep n-well under the pocket and the PMOS pair, its ring
# widened to hold both, and the PMOS n-well filling the ring above the pocket
HV_DEEP   = (-5.4, -2.5, 5.4, 49.5)
HV_RING   = (-5.9, -3.0, 5.9, 50.0)
HV_P_WELL = (-5.9, 12.4, 5.9, 50.0)

# grounded ring round both wells, with a bar between them in kedro_stage only
VSS_RING  = (-7.8, -3.7, 7.8, 50.7)
VSS_BAR   = 14.2

# m3 trunks: drains outside, cross-coupled gates inside
DRAIN_X   = 9.8
GATE_X    = 8.6

# m2 straps and crossing bars
N_STRAP_Y = 5.0
P_OUT_Y   = 20.0
P_DRAIN_Y = 47.0
A_CROSS_Y = 15.6
B_CROSS_Y = 17.0

# capacitor arrays, centred on the device column from IN trunk to HV marker
CAP_X     = 11.8                         # inner capm edge
CAP_Y     = 23.35

# p-well coupling capacitors under the arrays, top plates to the PW ring
COUPLE_W  = 20.0
COUPLE_L  = 2.35
COUPLE_X  = 2.4                          # m2 riser to the PW ring


def draw(name, shared_deep):
    sketch = Sketch(name)
    box, cuts, label = sketch.box, sketch.cuts, sketch.label
    deep, ring = (HV_DEEP, HV_RING) if shared_deep else (DEEP, NW_RING)

    # =========================================================================
    # NMOS pocket
    # =========================================================================

    # Magic draws the pocket's p-well only round taps and diffusions, closing
    # gaps under 1.1 um. The PW ring stays 0.5 from the NMOS diffusions, so
    # that every body lands on the one PW net.
    box(DNWELL, *deep)
    for x0, y0, x1, y1 in [
        (ring[0], ring[1], ring[2], ring[1] + 1.6),
        (ring[0], ring[3] - 1.6, ring[2], ring[3]),
        (ring[0], ring[1], ring[0] + 1.6, ring[3]),
        (ring[2] - 1.6, ring[1], ring[2], ring[3]),
    ]:
        box(NWELL, x0, y0, x1, y1)
    tap_ring(sketch, *NW_TAP)
    implant_ring(sketch, NSDM, *NW_TAP)
    tap_ring(sketch, *PW_RING)
    implant_ring(sketch, PSDM, *PW_RING)

    # recharge pair, sources joined at IN on the axis
    stripes, gates = transistor_row(sketch, -1.1, 0.0, NMOS_W, 2)
    box(NSDM, -3.025, -0.125, 3.025, NMOS_W + 0.125)

    # HV n-tip implant as Magic would write it, 0.185 round the n-diffusions
    box(HVNTM, -3.085, -0.185, 3.085, NMOS_W + 0.185)

    # p-well switches, drain beside the recharge drain, source to the PW ring
    for side in (-1, 1):
        x0 = -2.9 if side < 0 else 1.6
        well_stripes, well_gates = transistor_row(sketch, x0, NMOS_W - WELL_W, WELL_W, 1)
        inner, outer = sorted(well_stripes, key=abs)
        jumper_y = NMOS_W - WELL_W / 2
        box(MET1, inner + 0.16 * side, jumper_y - 0.2, 0.9 * side - 0.16 * side, jumper_y + 0.2)
        box(MET1, outer - 0.16 * side, jumper_y - 0.2, PW_RING[2] * side, jumper_y + 0.2)
        main_gate = gates[0] if side < 0 else gates[1]
        bar_y = gate_bar(sketch, [well_gates[0], main_gate], NMOS_W)
        exit_x = well_gates[0]
        via1(sketch, exit_x, bar_y, 1)
        box(MET2, exit_x - 0.2 * side, bar_y - STRAP / 2, (GATE_X + TRUNK / 2) * side, bar_y + STRAP / 2)
        via2(sketch, GATE_X * side, bar_y)

    # drains to the outer trunks, IN down the axis
    for side in (-1, 1):
        x = 0.9 * side
        via1(sketch, x, N_STRAP_Y)
        box(MET2, x - 0.2 * side, N_STRAP_Y - STRAP / 2, (DRAIN_X + TRUNK / 2) * side, N_STRAP_Y + STRAP / 2)
        via2(sketch, DRAIN_X * side, N_STRAP_Y)
    via1(sketch, 0.0, N_STRAP_Y)
    box(MET2, -0.35, N_STRAP_Y - STRAP / 2, 0.35, N_STRAP_Y + STRAP / 2)
    via2(sketch, 0.0, N_STRAP_Y)
    box(MET3, -TRUNK / 2, -4.5, TRUNK / 2, N_STRAP_Y + STRAP / 2)

    # =========================================================================
    # PMOS pair
    # =========================================================================

    box(NWELL, *(HV_P_WELL if shared_deep else P_WELL))
    pmos_half = (P_GATES * PITCH + STRIPE) / 2
    stripes, gates = transistor_row(sketch, -pmos_half, PMOS_Y, PMOS_W, P_GATES)
    box(PSDM, -pmos_half - 0.125, PMOS_Y - 0.125, pmos_half + 0.125, PMOS_Y + PMOS_W + 0.125)
    for side in (-1, 1):
        x0 = P_TAP_X * side
        box(TAP, x0, PMOS_Y, x0 + TAP_W * side, PMOS_Y + PMOS_W)
        box(NSDM, x0 - 0.125 * side, PMOS_Y - 0.125, x0 + (TAP_W + 0.125) * side, PMOS_Y + PMOS_W + 0.125)
        stripe(sketch, x0 + TAP_W / 2 * side, PMOS_Y, PMOS_Y + PMOS_W)

    # sources and n-well taps to one OUT strap
    for x in stripes[::2] + [(P_TAP_X + TAP_W / 2) * s for s in (-1, 1)]:
        via1(sketch, x, P_OUT_Y)
    out_end = P_TAP_X + TAP_W / 2 + 0.2
    box(MET2, -out_end, P_OUT_Y - STRAP / 2, out_end, P_OUT_Y + STRAP / 2)

    # drains to the outer trunks, gates to the inner ones
    for side in (-1, 1):
        drains = [x for x in stripes[1::2] if x * side > 0]
        for x in drains:
            via1(sketch, x, P_DRAIN_Y)
        inner = min(drains, key=abs)
        box(MET2, inner - 0.2 * side, P_DRAIN_Y - STRAP / 2, (DRAIN_X + TRUNK / 2) * side, P_DRAIN_Y + STRAP / 2)
        via2(sketch, DRAIN_X * side, P_DRAIN_Y)
        half = [x for x in gates if x * side > 0]
        bar_y = gate_bar(sketch, half, PMOS_Y + PMOS_W)
        exit_x = max(half, key=abs)
        via1(sketch, exit_x, bar_y, 1)
        box(MET2, exit_x - 0.2 * side, bar_y - STRAP / 2, (GATE_X + TRUNK / 2) * side, bar_y + STRAP / 2)
        via2(sketch, GATE_X * side, bar_y)

    # OUT trunk from the source strap down to the pocket's n-well ring
    out_ring_y = (NW_TAP[3] - TAP_W / 2)
    via1(sketch, 0.0, out_ring_y, 1)
    box(MET2, -TRUNK / 2, out_ring_y - STRAP / 2, TRUNK / 2, out_ring_y + STRAP / 2)
    via2(sketch, 0.0, out_ring_y)
    via2(sketch, 0.0, P_OUT_Y)
    box(MET3, -TRUNK / 2, out_ring_y - STRAP / 2, TRUNK / 2, P_OUT_Y + STRAP / 2)

    # =========================================================================
    # Ground ring, HV marker and trunks
    # =========================================================================

    # A grounded bar over the shared deep n-well would see the full output.
    bar = None if shared_deep else VSS_BAR
    tap_ring(sketch, *VSS_RING, middle=bar)
    implant_ring(sketch, PSDM, *VSS_RING, middle=bar)
    box(HVI, VSS_RING[0] - 0.5, VSS_RING[1] - 0.5, VSS_RING[2] + 0.5, VSS_RING[3] + 0.5)

    gate_span = (NMOS_W + BAR_GAP + BAR / 2, PMOS_Y + PMOS_W + BAR_GAP + BAR / 2)
    mirrored(sketch, MET3, -DRAIN_X - TRUNK / 2, N_STRAP_Y - STRAP / 2, -DRAIN_X + TRUNK / 2, P_DRAIN_Y + STRAP / 2)
    mirrored(sketch, MET3, -GATE_X - TRUNK / 2, gate_span[0] - STRAP / 2, -GATE_X + TRUNK / 2, gate_span[1] + STRAP / 2)

    # A joins its gates on the right at one height, B its gates on the left at another
    box(MET2, -DRAIN_X - TRUNK / 2, A_CROSS_Y - STRAP / 2, GATE_X + TRUNK / 2, A_CROSS_Y + STRAP / 2)
    via2(sketch, -DRAIN_X, A_CROSS_Y)
    via2(sketch, GATE_X, A_CROSS_Y)
    box(MET2, -GATE_X - TRUNK / 2, B_CROSS_Y - STRAP / 2, DRAIN_X + TRUNK / 2, B_CROSS_Y + STRAP / 2)
    via2(sketch, -GATE_X, B_CROSS_Y)
    via2(sketch, DRAIN_X, B_CROSS_Y)

    # =========================================================================
    # Pump capacitors: 2 x 2 units a side
    # =========================================================================

    span = 2 * UNIT + UNIT_GAP
    for side in (-1, 1):
        inner = CAP_X * side
        outer = (CAP_X + span) * side
        bottom = CAP_Y - span / 2
        box(MET3, inner - PLATE_OVER * side, bottom - PLATE_OVER, outer + PLATE_OVER * side, bottom + span + PLATE_OVER)
        for column in range(2):
            for row in range(2):
                x0 = (CAP_X + column * (UNIT + UNIT_GAP)) * side
                y0 = bottom + row * (UNIT + UNIT_GAP)
                x1 = x0 + UNIT * side
                box(CAPM, x0, y0, x1, y0 + UNIT)

                # Magic counts m4 over capm as coupling to the bottom plate,
                # which a full m4 plate would add as 0.25 pF of false A to PH1
                # capacitance. The top plate is therefore contacted along two
                # edge spines only.
                lo, hi = sorted((x0, x1))
                lo, hi, y_lo, y_hi = lo + TOP_INSET, hi - TOP_INSET, y0 + TOP_INSET, y0 + UNIT - TOP_INSET
                for x in (lo, hi - SPINE):
                    box(MET4, x, y_lo, x + SPINE, y_hi)
                    cuts(VIA3, x + 0.1, y_lo + 0.1, x + SPINE - 0.1, y_hi - 0.1, 0.2, 0.4)

        # top plates joined across the unit gaps, then to the drain trunk
        link = (CAP_X + UNIT) * side
        for row in range(2):
            yc = bottom + UNIT / 2 + row * (UNIT + UNIT_GAP)
            box(MET4, link - 0.6 * side, yc - 1.5, link + (UNIT_GAP + 0.6) * side, yc + 1.5)
        box(MET4, (CAP_X + 0.6) * side, CAP_Y - 2.0, (DRAIN_X - TRUNK / 2) * side, CAP_Y + 2.0)
        cuts(VIA3, DRAIN_X * side - 0.3, CAP_Y - 1.8, DRAIN_X * side + 0.3, CAP_Y + 1.8, 0.2, 0.4)

    # =========================================================================
    # P-well coupling capacitors
    # =========================================================================

    # Each sits on its own array's bottom plate, widened to the array's full
    # width so that the plate stays one rectangle, one unit gap below it. Its
    # top plate runs on m4 under the array to an m2 riser that lands on the PW
    # ring.
    for side in (-1, 1):
        inner = CAP_X * side
        top = CAP_Y - span / 2 - UNIT_GAP
        bottom = top - COUPLE_L
        box(MET3, inner - PLATE_OVER * side, bottom - PLATE_OVER, (CAP_X + span + PLATE_OVER) * side, top + UNIT_GAP)
        box(CAPM, inner, bottom, inner + COUPLE_W * side, top)
        spine = inner + TOP_INSET * side
        box(MET4, spine, bottom + TOP_INSET, spine + SPINE * side, top - TOP_INSET)
        lo, hi = sorted((spine, spine + SPINE * side))
        cuts(VIA3, lo + 0.1, bottom + TOP_INSET + 0.1, hi - 0.1, top - TOP_INSET - 0.1, 0.2, 0.4)

        riser = COUPLE_X * side
        yc = (top + bottom) / 2
        box(MET4, riser - 0.4 * side, yc - 0.4, spine + SPINE * side, yc + 0.4)
        box(MET3, riser - 0.4, yc - 0.4, riser + 0.4, yc + 0.4)
        cuts(VIA3, riser - 0.3, yc - 0.3, riser + 0.3, yc + 0.3, 0.2, 0.4)
        via2(sketch, riser, yc)
        ring_y = PW_RING[1] + TAP_W / 2
        box(MET2, riser - 0.4, yc - 0.4, riser + 0.4, ring_y + 0.2)
        via1(sketch, riser, ring_y, 1)

    # =========================================================================
    # Ports and output
    # =========================================================================

    label(MET3, "IN",  0.0, -4.1)
    label(MET3, "OUT", 0.0, 18.5)
    label(MET1, "PW",  -2.0, PW_RING[1] + TAP_W / 2)
    label(MET1, "VSS", -5.0, VSS_RING[1] + TAP_W / 2)
    label(MET4, "A",   -(CAP_X - 0.2), CAP_Y)
    label(MET4, "B",   CAP_X - 0.2, CAP_Y)
    label(MET3, "PH1", -(CAP_X + UNIT + UNIT_GAP / 2), CAP_Y - 10.0)
    label(MET3, "PH2", CAP_X + UNIT + UNIT_GAP / 2, CAP_Y - 10.0)

    sketch.write()


draw("kedro_stage", shared_deep=False)
draw("kedro_stage_hv", shared_deep=True)
