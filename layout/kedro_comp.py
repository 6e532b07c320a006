#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_comp.py  Drawn KEDRO comparator, written as GDS
# -----------------------------------------------------------------------------

from drawing import (
    NWELL, DIFF, TAP, POLY, POLYRES, RPM, NPC, NSDM, PSDM, LICON, LI, MCON, MET1, VIA1, MET2,
    VIA2, MET3, Sketch,
)

# =============================================================================
# Dimensions (um)
# =============================================================================

STRIPE     = 0.40    # source or drain between gates, one contact column
POLY_END   = 0.15    # gate poly past the diffusion, far end
TAP_W      = 0.50    # tap strips and ring
TRACK      = 0.30    # m2 track width
TRACK_STEP = 0.50
TRACK_END  = 0.20    # m2 track past its outermost via
RISER      = 0.36    # m3 riser width
COLUMN     = 0.26    # m1 column from a stripe into the middle channel
STEM_W     = 0.50    # poly from a long gate to its contact
SDM_OVER   = 0.125   # implant past diffusion
WELL_OVER  = 0.40    # n-well past p-diffusion and n-tap

# res_high_po unit as Magic writes the 0.35 um device
RES_L      = 400.0   # body, POLYRES length
RES_W      = 0.35
RES_HEAD   = 2.08    # poly past the body at each end
RES_PITCH  = 0.83
RES_UNITS  = 16

sketch = Sketch("kedro_comp")
box, cuts, label = sketch.box, sketch.cuts, sketch.label


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stripe(x, y0, y1, end=None):
    """Source or drain column on li; with end 1 or -1, one mcon at that end
    lifts it to m1 and the y of that mcon is returned."""
    area = cuts(LICON, x - 0.085, y0 + 0.2, x + 0.085, y1 - 0.2, 0.17, 0.34)
    box(LI, x - 0.085, area[1] - 0.09, x + 0.085, area[3] + 0.09)
    if end is None:
        return None
    y = area[3] - 0.085 if end > 0 else area[1] + 0.085
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    return y


def poly_contact(x, y, length):
    """Gate contact from poly up to an m1 pad, centred at x, y."""
    half = max(length / 2, 0.135)
    box(POLY, x - half, y - 0.165, x + half, y + 0.165)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def tap_strip(x0, y0, x1, y1):
    for layer in (TAP, LI, MET1):
        box(layer, x0, y0, x1, y1)
    for layer in (LICON, MCON):
        cuts(layer, x0 + 0.1, y0, x1 - 0.1, y1, 0.17, 0.5)


# =============================================================================
# Devices
# =============================================================================

# Each island is one diffusion with vertical gates, listed as (name, well,
# left edge, width, length, stripe nets, gate nets). The top row is aligned
# on its lower edge and the bottom row on its upper edge, both facing the
# middle channel, where every gate is contacted.
#
# The loads have five 3.2 um fingers and the cross-coupled pair four 3.175 um
# fingers, so that both take the same narrow-width shift and the 0.79 ratio
# is set by the finger count. With four 4 um load fingers the release was
# 36 ns slower at slow_cold, as the stage came closer to latching.
TOP_ROW = [
    ("out2_p",   "p",  0.00, 1.0,   0.35, ["REQ", "VDD"], ["REQB"]),
    ("out1_p",   "p",  1.75, 0.84,  0.35, ["VDD", "REQB"], ["STAGE3"]),
    ("copy_p",   "p",  3.85, 2.0,   0.35, ["VDD", "STAGE3", "VDD"], ["LOAD_REF", "LOAD_REF"]),
    ("gain_tap", "p",  7.80, 4.0,   0.35, ["VDD", "STAGE2", "VDD"], ["LOAD_TAP", "LOAD_TAP"]),
    ("gain_ref", "p", 11.10, 4.0,   0.35, ["VDD", "MIRROR", "VDD"], ["LOAD_REF", "LOAD_REF"]),
    ("load",     "p", 13.60, 3.2,   0.35, ["LOAD_TAP", "VDD", "LOAD_REF", "VDD"] * 2
                                          + ["LOAD_TAP", "VDD", "LOAD_REF"],
                                          ["LOAD_TAP", "LOAD_REF", "LOAD_REF", "LOAD_TAP"] * 2
                                          + ["LOAD_TAP", "LOAD_REF"]),
    ("cross",    "p", 22.10, 3.175, 0.35, ["VDD", "LOAD_TAP", "VDD", "LOAD_REF", "VDD",
                                           "LOAD_REF", "VDD", "LOAD_TAP", "VDD"],
                                          ["LOAD_REF"] * 2 + ["LOAD_TAP"] * 4 + ["LOAD_REF"] * 2),
    ("steerp",   "p", 29.10, 0.42,  0.50, ["LOAD_REF", "HYST", "LOAD_TAP"], ["REQB@steer", "REQ@steer"]),
    ("en_p",     "p", 33.05, 0.84,  0.35, ["ENB", "VDD"], ["EN"]),
    ("switch",   "p", 34.80, 1.0,   0.50, ["VDD", "RTOP"], ["ENB"]),
    ("hyst",     "n", 37.30, 1.0,  20.00, ["HYST", "VSS"], ["BIAS"]),
]

BOTTOM_ROW = [
    ("out2_n",   "n",  0.00, 0.5,  0.15, ["REQ", "VSS"], ["REQB"]),
    ("out1_n",   "n",  1.95, 0.42, 0.15, ["VSS", "REQB"], ["STAGE3"]),
    ("hold3",    "n",  3.55, 0.42, 0.15, ["VSS", "STAGE3"], ["ENB"]),
    ("copy_n",   "n",  5.10, 0.5,  1.00, ["STAGE3", "VSS"], ["STAGE2"]),
    ("hold2",    "n",  7.50, 0.42, 0.15, ["VSS", "STAGE2"], ["ENB"]),
    ("mirror",   "n",  9.05, 1.0,  1.00, ["STAGE2", "VSS", "MIRROR"], ["MIRROR", "MIRROR"]),
    ("dummy_l",  "n", 12.85, 5.0,  2.00, ["VSS", "VSS"], ["VSS"]),
    ("pair",     "n", 16.25, 5.0,  2.00, ["LOAD_TAP", "TAIL", "LOAD_REF", "TAIL", "LOAD_TAP"],
                                         ["TAP", "VREF", "VREF", "TAP"]),
    ("dummy_r",  "n", 26.85, 5.0,  2.00, ["VSS", "VSS"], ["VSS"]),
    ("steer",    "n", 30.25, 0.42, 0.50, ["LOAD_REF", "HYST", "LOAD_TAP"], ["REQ@steer", "REQB@steer"]),
    ("en_n",     "n", 33.05, 0.42, 0.15, ["ENB", "VSS"], ["EN"]),
    ("bias",     "n", 46.75, 4.0,  4.00, ["BIAS", "VSS"], ["BIAS"]),
    ("bias_off", "n", 52.15, 0.42, 0.15, ["VSS", "BIAS"], ["ENB"]),
]

# The tail is drawn as one device with its gate along x, so that its width
# is the schematic's 9 um. At 11 um, split into two fingers, it ran 13 ns slower
# at slow_cold, with 0.15 mV more hysteresis. Listed as (name, left edge,
# width, length, upper stripe net, lower stripe net, gate net); the gate
# leaves by a poly stem past its right end.
HORIZONTAL = [
    ("tail", 34.60, 9.0, 4.00, "TAIL", "VSS", "BIAS"),
]
H_STRIPE   = 0.45
STEM       = (0.25, 0.55)    # poly stem from the diffusion's right edge, x span

# Sources and drains of the fast nets are joined over the rows by m2 straps,
# at levels 0.5 um apart from the aligned edge, and cross the middle channel
# on one m3 riser. Each row lists (level, islands) in order: the riser lands
# on the first level, and each further level is reached by a jog at its first
# stripe. These stripes are contacted on li alone, with m1 only under the
# vias, to keep m1 coupling from the neighbouring stripes off them.
STRAPS = {
    "REQ":      ( 0.20, [(0, ["out2_p"])], [(0, ["out2_n"])]),
    "REQB":     ( 2.70, [(0, ["out1_p"])], [(0, ["out1_n"])]),
    "STAGE3":   ( 4.80, [(0, ["copy_p"])], [(0, ["hold3", "copy_n"])]),
    "MIRROR":   (12.05, [(0, ["gain_ref"])], [(0, ["mirror"])]),
    "STAGE2":   ( 8.75, [(0, ["gain_tap"])], [(0, ["hold2", "mirror"])]),
    "LOAD_TAP": (19.00, [(2, ["load", "cross"]), (0, ["steerp"])], [(2, ["pair"]), (0, ["steer"])]),
    "LOAD_REF": (23.00, [(0, ["load", "cross", "steerp"])], [(0, ["pair", "steer"])]),
    "ENB":      (33.25, [(0, ["en_p"])], [(0, ["en_n"])]),
    "TAIL":     (None,  [], [(4, ["pair"]), (0, ["tail"])]),
}

# HYST stripes run straight into the middle channel instead
MIDDLE_NETS = {"HYST"}

# m3 risers of the remaining nets that span channels, x in um
RISERS = {
    "REQB@steer": 29.55,
    "REQ@steer":  30.75,
    "HYST":  32.00,
    "EN":    34.40,
    "BIAS":  48.40,
}

RAILS = {"VDD", "VSS"}


def stripe_xs(x0, length, count):
    return [x0 + STRIPE / 2 + k * (length + STRIPE) for k in range(count)]


def gate_xs(x0, length, count):
    return [x0 + STRIPE + length / 2 + k * (length + STRIPE) for k in range(count)]


def span(gates, length):
    return len(gates) * (length + STRIPE) + STRIPE


ISLANDS = {item[0]: item for item in TOP_ROW + BOTTOM_ROW}
H_DEVICES = {item[0]: item for item in HORIZONTAL}


def net_stripes(names, net):
    xs = []
    for name in names:
        if name in H_DEVICES:
            _, x0, width, _, upper, _, _ = H_DEVICES[name]
            xs += [x0 + 0.5 + k * (width - 1.0) / 2 for k in range(3)] if upper == net else []
            continue
        _, _, x0, _, length, stripes, _ = ISLANDS[name]
        xs += [x for n, x in zip(stripes, stripe_xs(x0, length, len(stripes))) if n == net]
    return xs


def h_height(length):
    return 2 * H_STRIPE + length


def h_right(item):
    return item[1] + item[2] + STEM[1]


# =============================================================================
# Channels and tracks
# =============================================================================

# Channels: "top" holds the top row's remaining sources and drains, "upper"
# its gates, "lower" the bottom row's gates and "bottom" its sources and
# drains.
pins = {channel: {} for channel in ("top", "upper", "lower", "bottom")}


def pin(channel, net, x):
    pins[channel].setdefault(net, []).append(x)


for row, out_channel, gate_channel in ((TOP_ROW, "top", "upper"), (BOTTOM_ROW, "bottom", "lower")):
    for name, well, x0, width, length, stripes, gates in row:
        for net, x in zip(stripes, stripe_xs(x0, length, len(stripes))):
            if net in MIDDLE_NETS:
                pin(gate_channel, net, x)
            elif net not in RAILS and net not in STRAPS:
                pin(out_channel, net, x)
        for net, x in zip(gates, gate_xs(x0, length, len(gates))):
            if net not in RAILS:
                pin(gate_channel, net, x)

for name, x0, width, length, upper, lower, gate in HORIZONTAL:
    assert lower == "VSS"
    pin("lower", gate, x0 + width + sum(STEM) / 2)

# bias string ends, reached by m1 from the resistor heads
BLOCK_RIGHT = max([item[2] + span(item[6], item[4]) for item in TOP_ROW + BOTTOM_ROW]
                  + [h_right(item) for item in HORIZONTAL])
HEAD_X = BLOCK_RIGHT + 0.8
pin("top", "RTOP", HEAD_X)
pin("bottom", "BIAS", HEAD_X)

# REQ and REQB reach the steering switch gates through the outer channels,
# which keeps them off the middle channel beside STAGE2, STAGE3 and the load
# nodes. The gates' own pieces are named NET@steer, and each riser below also
# lands on the outer track named with it.
JOINS = {
    "REQ":        ("bottom", "REQ"),
    "REQ@steer":  ("bottom", "REQ"),
    "REQB":       ("top", "REQB"),
    "REQB@steer": ("top", "REQB"),
}

risers = dict(RISERS)
risers.update({net: route[0] for net, route in STRAPS.items() if route[0] is not None})
for net, x in risers.items():
    for channel in pins:
        if net in pins[channel]:
            pin(channel, net, x)
for net, (channel, target) in JOINS.items():
    pin(channel, target, risers[net])


# Tracks fixed by hand: the load nodes keep a track between them, and ENB
# takes the lower channel's far track, away from STAGE2 and TAP beside the
# row. With ENB on the near track its fall at EN kicked STAGE2 to -73 mV at
# fast_hot, 2.053 V across the gain PMOS.
FIXED = {"upper": {"LOAD_TAP": 0, "LOAD_REF": 2}, "lower": {"STAGE2": 0, "ENB": 3}}


def assign(channel):
    """Left-edge packing of the channel's nets onto tracks; track 0 is next to its row."""
    spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in pins[channel].items()}
    fixed = FIXED.get(channel, {})
    used = {}
    tracks = {}
    for net in sorted(spans, key=lambda net: (net not in fixed, spans[net])):
        start, end = spans[net]
        index = fixed.get(net, 0)
        while net not in fixed and any(start < e + 0.4 and s < end + 0.4 for s, e in used.get(index, [])):
            index += 1
        used.setdefault(index, []).append((start, end))
        tracks[net] = index
    return tracks, spans


tracks = {}
extents = {}
for channel in pins:
    tracks[channel], extents[channel] = assign(channel)
count = {channel: max(tracks[channel].values()) + 1 for channel in pins}

# =============================================================================
# Floor plan, bottom to top
# =============================================================================

RING_Y0 = 0.0
BOTTOM_Y = RING_Y0 + TAP_W + 0.75                         # outermost bottom track
N_LOW = BOTTOM_Y + (count["bottom"] - 1) * TRACK_STEP + 0.75
N_TOP = N_LOW + max([item[3] for item in BOTTOM_ROW] + [h_height(item[3]) for item in HORIZONTAL])
LOWER_Y = N_TOP + 0.75                                     # lower track 0
UPPER_Y = LOWER_Y + (count["lower"] - 1) * TRACK_STEP + 0.75 + (count["upper"] - 1) * TRACK_STEP
P_LOW = UPPER_Y + 0.75                                     # top row lower edge
P_TOP = P_LOW + max(item[3] for item in TOP_ROW)
TOP_Y = P_TOP + 0.75                                       # top track 0
VDD_Y = TOP_Y + (count["top"] - 1) * TRACK_STEP + 0.65     # n-tap strip lower edge
WELL_TOP = VDD_Y + TAP_W + WELL_OVER
RING_Y1 = WELL_TOP + 0.45 + TAP_W


def track_y(channel, net):
    index = tracks[channel][net]
    return {
        "top": TOP_Y + index * TRACK_STEP,
        "upper": UPPER_Y - index * TRACK_STEP,
        "lower": LOWER_Y + index * TRACK_STEP,
        "bottom": BOTTOM_Y + (count["bottom"] - 1 - index) * TRACK_STEP,
    }[channel]


def level_y(top, level):
    return P_LOW + 0.21 + level * TRACK_STEP if top else N_TOP - 0.21 - level * TRACK_STEP


# =============================================================================
# Rows
# =============================================================================

def draw_row(row, top):
    out_channel, gate_channel = ("top", "upper") if top else ("bottom", "lower")
    inward = -1 if top else 1
    for name, well, x0, width, length, stripes, gates in row:
        x1 = x0 + span(gates, length)
        y0, y1 = (P_LOW, P_LOW + width) if top else (N_TOP - width, N_TOP)
        box(DIFF, x0, y0, x1, y1)
        box(NSDM if well == "n" else PSDM, x0 - SDM_OVER, y0 - SDM_OVER, x1 + SDM_OVER, y1 + SDM_OVER)
        sd_xs = stripe_xs(x0, length, len(stripes))

        # Only the end of a stripe that its column leaves from is on m1,
        # which keeps m1 coupling off the li stripes beside it.
        for net, x in zip(stripes, sd_xs):
            if net in STRAPS:
                stripe(x, y0, y1)
            elif net in MIDDLE_NETS:
                start = stripe(x, y0, y1, inward)
                y = track_y(gate_channel, net)
                box(MET1, x - COLUMN / 2, start, x + COLUMN / 2, y + 0.16 * inward)
                via1(x, y)
            elif net in RAILS:
                start = stripe(x, y0, y1, -inward)
                if net == "VDD":
                    rail = VDD_Y + TAP_W / 2
                else:
                    rail = RING_Y1 - TAP_W / 2 if top else RING_Y0 + TAP_W / 2
                box(MET1, x - 0.16, start, x + 0.16, rail)
            else:
                start = stripe(x, y0, y1, -inward)
                y = track_y(out_channel, net)
                box(MET1, x - 0.16, start, x + 0.16, y - 0.16 * inward)
                via1(x, y)

        for net, x in zip(gates, gate_xs(x0, length, len(gates))):
            if net == "VSS":
                # dummy gate tied to its own source column on the far side
                y = y0 - 0.5
                box(POLY, x - length / 2, y - 0.165, x + length / 2, y1 + POLY_END)
                poly_contact(x, y, length)
                box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
                box(MET1, sd_xs[0] - 0.16, y - 0.16, x + 0.16, y + 0.16)
                continue
            # long gates narrow to a stem 0.2 um past the diffusion, for less poly area
            y = track_y(gate_channel, net)
            near, far = (y0, y1 + POLY_END) if top else (y1, y0 - POLY_END)
            stem = min(length, STEM_W)
            box(POLY, x - length / 2, far, x + length / 2, near + 0.2 * inward)
            box(POLY, x - stem / 2, near, x + stem / 2, y - 0.165 * inward)
            poly_contact(x, y, stem)
            via1(x, y)


draw_row(TOP_ROW, True)
draw_row(BOTTOM_ROW, False)

for name, x0, width, length, upper, lower, gate in HORIZONTAL:
    x1 = x0 + width
    y0 = N_TOP - h_height(length)
    box(DIFF, x0, y0, x1, N_TOP)

    # upper stripe on li alone, met by its strap; lower stripe on m1 down to the ring
    for y_low, metal in ((N_TOP - H_STRIPE, False), (y0, True)):
        area = cuts(LICON, x0 + 0.2, y_low, x1 - 0.2, y_low + H_STRIPE, 0.17, 0.34)
        box(LI, area[0] - 0.08, y_low + 0.06, area[2] + 0.08, y_low + H_STRIPE - 0.06)
        if metal:
            area = cuts(MCON, area[0], y_low, area[2], y_low + H_STRIPE, 0.17, 0.36)
            box(MET1, area[0] - 0.06, y_low + 0.065, area[2] + 0.06, y_low + H_STRIPE - 0.065)
            for x in (x0 + 0.3, x1 - 0.3):
                box(MET1, x - 0.16, RING_Y0 + TAP_W / 2, x + 0.16, y_low + H_STRIPE / 2)

    gate_low, gate_high = y0 + H_STRIPE, N_TOP - H_STRIPE
    box(POLY, x0 - POLY_END, gate_low, x1 + STEM[1], gate_high)
    stem = x1 + sum(STEM) / 2
    y = track_y("lower", gate)
    box(POLY, x1 + STEM[0], gate_high, x1 + STEM[1], y + 0.165)
    poly_contact(stem, y, STEM[1] - STEM[0])
    via1(stem, y)

# one n implant over the bottom row, as the islands sit closer than its spacing
bottom_right = max([item[2] + span(item[6], item[4]) for item in BOTTOM_ROW]
                   + [h_right(item) for item in HORIZONTAL])
box(NSDM, -SDM_OVER, N_LOW - SDM_OVER, bottom_right + SDM_OVER, N_TOP + SDM_OVER)

# poly contacts of both rows share one nitride cut band
box(NPC, -0.2, N_TOP + 0.35, BLOCK_RIGHT + 0.2, P_LOW - 0.35)

# =============================================================================
# Straps over the rows
# =============================================================================

landing = {}
strap_spans = {}
for net, (riser_x, top_levels, bottom_levels) in STRAPS.items():
    for top, levels in ((True, top_levels), (False, bottom_levels)):
        if not levels:
            continue
        segments = [(level, net_stripes(names, net), names) for level, names in levels]
        if riser_x is not None:
            segments[0][1].append(riser_x)
            landing.setdefault(net, []).append(level_y(top, segments[0][0]))
        for (level, xs, names), (next_level, next_xs, _) in zip(segments, segments[1:]):
            jog = min(next_xs)
            xs.append(jog)
            box(MET2, jog - TRACK / 2, min(level_y(top, level), level_y(top, next_level)) - TRACK / 2,
                jog + TRACK / 2, max(level_y(top, level), level_y(top, next_level)) + TRACK / 2)
        for level, xs, names in segments:
            y = level_y(top, level)
            start, end = min(xs) - TRACK_END, max(xs) + TRACK_END
            for other, (other_start, other_end) in strap_spans.items():
                clash = other[1:] == (top, level) and start < other_end + 0.3 and other_start < end + 0.3
                assert not clash, (net, other[0])
            strap_spans[(net, top, level)] = (start, end)
            box(MET2, start, y - TRACK / 2, end, y + TRACK / 2)
            for x in net_stripes(names, net):
                name = next(name for name in names if x in net_stripes([name], net))
                height = h_height(H_DEVICES[name][3]) if name in H_DEVICES else ISLANDS[name][3]
                low = P_LOW if top else N_TOP - height
                assert low - 0.001 <= y - 0.2 and y + 0.2 <= low + height + 0.001 or height < 0.5, (net, name)
                box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
                box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                via1(x, y)

# =============================================================================
# Tracks and risers
# =============================================================================

for channel in pins:
    for net, (start, end) in extents[channel].items():
        y = track_y(channel, net)
        box(MET2, start, y - TRACK / 2, end, y + TRACK / 2)

riser_spans = []
for net, x in risers.items():
    ys = [track_y(channel, net) for channel in pins if net in tracks[channel]] + landing.get(net, [])
    if net in JOINS:
        ys.append(track_y(*JOINS[net]))
    low, high = min(ys) - 0.18, max(ys) + 0.18
    for other_x, other_low, other_high in riser_spans:
        assert abs(other_x - x) >= RISER + 0.3 or high < other_low - 0.3 or other_high < low - 0.3, net
    riser_spans.append((x, low, high))
    box(MET3, x - RISER / 2, low, x + RISER / 2, high)
    for y in ys:
        via2(x, y)

# =============================================================================
# Wells and rails
# =============================================================================

n_well_x1 = max(item[2] + span(item[6], item[4]) for item in TOP_ROW if item[1] == "p") + WELL_OVER
box(NWELL, -WELL_OVER, P_LOW - WELL_OVER, n_well_x1, WELL_TOP)
tap_strip(0.0, VDD_Y, n_well_x1 - WELL_OVER, VDD_Y + TAP_W)
box(NSDM, -SDM_OVER, VDD_Y - SDM_OVER, n_well_x1 - WELL_OVER + SDM_OVER, VDD_Y + TAP_W + SDM_OVER)
box(PSDM, -SDM_OVER, P_LOW - SDM_OVER, n_well_x1 - WELL_OVER + SDM_OVER, P_TOP + SDM_OVER)

# =============================================================================
# Bias string
# =============================================================================

# Units run along x, xr1 under the upper dummy and xr16 over the lower one, so
# RTOP and BIAS both land on the left heads next to the devices.
RES_X0 = BLOCK_RIGHT + 2.2
RES_X1 = RES_X0 + RES_L + 2 * RES_HEAD
strips = RES_UNITS + 2
bank_mid = (RING_Y0 + RING_Y1) / 2
strip_ys = [bank_mid + ((strips - 1) / 2 - k) * RES_PITCH for k in range(strips)]

for y in strip_ys:
    box(POLY, RES_X0, y - RES_W / 2, RES_X1, y + RES_W / 2)
    box(POLYRES, RES_X0 + RES_HEAD, y - RES_W / 2, RES_X1 - RES_HEAD, y + RES_W / 2)
    box(NPC, RES_X0 - 0.095, y - RES_W / 2 - 0.095, RES_X1 + 0.095, y + RES_W / 2 + 0.095)
    for head in (RES_X0, RES_X1 - RES_HEAD):
        inner = head + (RES_HEAD if head == RES_X0 else 0.0)
        outer = head + (0.0 if head == RES_X0 else RES_HEAD)
        direction = 1 if outer > inner else -1
        box(LICON, inner, y - 0.095, inner + 2.0 * direction, y + 0.095)
        box(LI, inner - 0.08 * direction, y - RES_W / 2, outer, y + RES_W / 2)
        for k in range(6):
            start = inner + (0.01 + 0.36 * k) * direction
            box(MCON, start, y - 0.085, start + 0.17 * direction, y + 0.085)
        box(MET1, inner - 0.055 * direction, y - 0.125, inner + 2.05 * direction, y + 0.125)

box(PSDM, RES_X0 - 0.11, strip_ys[-1] - RES_W / 2 - 0.11, RES_X1 + 0.11, strip_ys[0] + RES_W / 2 + 0.11)
box(RPM, RES_X0 - 0.2, strip_ys[-1] - RES_W / 2 - 0.46, RES_X1 + 0.2, strip_ys[0] + RES_W / 2 + 0.46)

left_head = (RES_X0 + RES_HEAD - 2.05, RES_X0 + RES_HEAD + 0.055)
right_head = (RES_X1 - RES_HEAD - 0.055, RES_X1 - RES_HEAD + 2.05)

# units in series, joined at alternate ends
for unit in range(1, RES_UNITS):
    head = right_head if unit % 2 else left_head
    box(MET1, head[0], strip_ys[unit] + 0.125, head[1], strip_ys[unit + 1] - 0.125)

# dummy strips on VSS at both ends
RING_X0 = -WELL_OVER - 1.0
RING_X1 = RES_X1 + 1.2
box(MET1, left_head[0], strip_ys[0], left_head[0] + 0.4, RING_Y1 - TAP_W / 2)
box(MET1, left_head[0], RING_Y0 + TAP_W / 2, left_head[0] + 0.4, strip_ys[-1])
for y in (strip_ys[0], strip_ys[-1]):
    box(MET1, right_head[0], y - 0.125, RING_X1 - TAP_W / 2, y + 0.125)

# RTOP and BIAS from the left heads of xr1 and xr16
for y, target in ((strip_ys[1], track_y("top", "RTOP")), (strip_ys[RES_UNITS], track_y("bottom", "BIAS"))):
    box(MET1, HEAD_X - 0.16, y - 0.125, left_head[1], y + 0.125)
    box(MET1, HEAD_X - 0.16, min(y, target) - 0.16, HEAD_X + 0.16, max(y, target) + 0.16)
    via1(HEAD_X, target)

# =============================================================================
# Guard ring
# =============================================================================

tap_strip(RING_X0, RING_Y0, RING_X1, RING_Y0 + TAP_W)
tap_strip(RING_X0, RING_Y1 - TAP_W, RING_X1, RING_Y1)
for x in (RING_X0, RING_X1 - TAP_W):
    for layer in (TAP, LI, MET1):
        box(layer, x, RING_Y0, x + TAP_W, RING_Y1)
    for layer in (LICON, MCON):
        cuts(layer, x, RING_Y0 + TAP_W + 0.15, x + TAP_W, RING_Y1 - TAP_W - 0.15, 0.17, 0.5)
for y0, y1 in ((RING_Y0, RING_Y0 + TAP_W), (RING_Y1 - TAP_W, RING_Y1)):
    box(PSDM, RING_X0 - SDM_OVER, y0 - SDM_OVER, RING_X1 + SDM_OVER, y1 + SDM_OVER)
for x0, x1 in ((RING_X0, RING_X0 + TAP_W), (RING_X1 - TAP_W, RING_X1)):
    box(PSDM, x0 - SDM_OVER, RING_Y0 - SDM_OVER, x1 + SDM_OVER, RING_Y1 + SDM_OVER)

# =============================================================================
# Ports and probed nets
# =============================================================================

label(MET1, "VDD", 0.5, VDD_Y + TAP_W / 2)
label(MET1, "VSS", RING_X0 + TAP_W / 2, (RING_Y0 + RING_Y1) / 2)
for net in ("EN", "TAP", "VREF"):
    start, end = extents["lower"][net]
    label(MET2, net, start + 0.2, track_y("lower", net))
for net in ("REQ", "STAGE2", "STAGE3"):
    label(MET3, net, STRAPS[net][0], (N_TOP + P_LOW) / 2)

sketch.write()
