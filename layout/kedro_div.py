#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_div.py  Drawn KEDRO output dividers, written as GDS
# -----------------------------------------------------------------------------

import math

from drawing import (
    TAP, POLY, POLYRES, URPM, NPC, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3,
    MET4, CAPM, Sketch, snap,
)

# =============================================================================
# Cells
# =============================================================================

# The 5.0 V cell taps 6 of 25 units and the 6.0 V cell 5. Each speed-up pair
# and its MIM unit side were tuned on that cell's extracted ramp.
DIVIDERS = {
    #                 units below TAP   units TAP to VOUT   units TAP to VSS   MIM side (um)
    "kedro_div":     dict(tap_node=6,   cap_upper=7,        cap_lower=20,      cap_side=10.1),
    "kedro_div_apd": dict(tap_node=5,   cap_upper=6,        cap_lower=22,      cap_side=11.2),
}

# =============================================================================
# Dimensions (um)
# =============================================================================

UNITS      = 25      # string units, VSS to VOUT
RES_W      = 0.69
RES_L      = 257.0
RES_PITCH  = 1.20
HEAD       = 2.08    # poly past the body at each end, holding the contact slot
RES_SPAN   = RES_L + 2 * HEAD

TAP_W      = 0.50    # guard ring
RING_GAP   = 1.00    # poly end to guard ring
EDGE       = 1.00    # outer bottom plate to guard ring
STRAP      = 0.80    # m2 and m4 wires

PLATE_OVER = 0.14    # m3 bottom plate past capm
TAB        = 2.50    # bottom plate past capm on its via side, over both buses
CAP_GAP_X  = TAB + 1.40
CAP_GAP_Y  = 1.60
VIA3_INSET = 0.25    # capm edge to the top plate's via3 pair
RISER_GAP  = 1.10    # array to the m4 riser centre
VSS_BUS    = 0.90    # m2 bus centres past the capm edge
VOUT_BUS   = 2.00
TRUNK_GAP  = 1.00    # array to VOUT trunk centre
ROW_GAP    = 2.40    # array to the first dummy's centre

CAP_COLUMNS = 3

# =============================================================================
# Shapes
# =============================================================================


def via1(sketch, x, y, count=2):
    x = snap(x)
    for row in range(count):
        yc = snap(y + (row - (count - 1) / 2) * 0.32)
        sketch.box(VIA1, x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)


def via2(sketch, x, y):
    sketch.cuts(VIA2, x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.2, 0.4)


def via3(sketch, x, y):
    sketch.cuts(VIA3, x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.2, 0.4)


def tap_ring(sketch, x0, y0, x1, y1):
    """Tap ring with li and m1 over it."""
    box, cuts = sketch.box, sketch.cuts
    w = TAP_W
    for y in (y0, y1 - w):
        for layer in (TAP, LI, MET1):
            box(layer, x0, y, x1, y + w)
        for layer in (LICON, MCON):
            cuts(layer, x0 + 0.1, y, x1 - 0.1, y + w, 0.17, 0.5)
    for x in (x0, x1 - w):
        for layer in (TAP, LI, MET1):
            box(layer, x, y0, x + w, y1)
        for layer in (LICON, MCON):
            cuts(layer, x, y0 + w + 0.15, x + w, y1 - w - 0.15, 0.17, 0.5)


def implant_ring(sketch, layer, x0, y0, x1, y1, over=0.125):
    w = TAP_W
    sketch.box(layer, x0 - over, y0 - over, x1 + over, y0 + w + over)
    sketch.box(layer, x0 - over, y1 - w - over, x1 + over, y1 + over)
    sketch.box(layer, x0 - over, y0 - over, x0 + w + over, y1 + over)
    sketch.box(layer, x1 - w - over, y0 - over, x1 + over, y1 + over)


# =============================================================================
# Resistor string
# =============================================================================

# Units are numbered from VSS, with a dummy at 0 and at 26. Node k joins units
# k and k + 1, and nodes of TAP's parity are strapped at the bottom heads, so
# that TAP always sits at the foot of the string beside the array. VSS and
# VOUT take whichever heads that parity gives them. Each unit is drawn as
# Magic writes a res_xhigh_po_0p69, with a 2.0 um licon slot in each head and
# the 66/13 marker over the body alone, since Magic takes the unmarked poly as
# the ends. A shorter unit keeps its bottom head, and an m1 riser over the
# empty column joins its top head to the strap above.


def unit_x(index):
    return index * RES_PITCH


def strap_top(node, tap_node):
    return node % 2 != tap_node % 2


def head(sketch, layer, x0, y0, x1, y1, top, span):
    """Box given from the bottom poly end, mirrored for the top head."""
    if top:
        y0, y1 = span - y1, span - y0
    sketch.box(layer, x0, y0, x1, y1)


def resistor(sketch, x, length):
    box = sketch.box
    half = RES_W / 2
    span = length + 2 * HEAD
    box(POLY, x - half, 0.0, x + half, span)
    box(POLYRES, x - half, HEAD, x + half, span - HEAD)
    box(NPC, x - half - 0.095, -0.095, x + half + 0.095, span + 0.095)
    for top in (False, True):
        head(sketch, LICON, x - 0.095, 0.08, x + 0.095, 2.08, top, span)
        head(sketch, LI, x - half, 0.0, x + half, 2.16, top, span)
        for column in (-0.18, 0.18):
            for row in range(6):
                y0 = 0.1 + row * 0.36
                head(sketch, MCON, x + column - 0.085, y0, x + column + 0.085, y0 + 0.17, top, span)
        head(sketch, MET1, x - 0.295, 0.03, x + 0.295, 2.135, top, span)
    if span < RES_SPAN:
        box(MET1, x - 0.295, span - 2.135, x + 0.295, RES_SPAN - 0.03)


def head_y(top):
    """Height of a head's m1, which every strap covers."""
    return (RES_SPAN - 2.135, RES_SPAN - 0.03) if top else (0.03, 2.135)


# =============================================================================
# Divider
# =============================================================================


def draw(name, tap_node, cap_upper, cap_lower, cap_side):
    sketch = Sketch(name)
    box, label = sketch.box, sketch.label

    # inner node names and body lengths
    names   = {node: f"R{node}" for node in range(1, UNITS) if node != tap_node}
    lengths = {index: RES_L for index in range(UNITS + 2)}

    assert max(lengths.values()) <= RES_L
    for index in range(UNITS + 2):
        resistor(sketch, unit_x(index), lengths[index])

    first, last = unit_x(0), unit_x(UNITS + 1)
    box(URPM, first - 0.635, -0.2, last + 0.635, RES_SPAN + 0.2)
    box(PSDM, first - 0.455, -0.11, last + 0.455, RES_SPAN + 0.11)

    # head straps, one per inner node
    straps = {}
    for node in range(1, UNITS):
        top = strap_top(node, tap_node)
        y0, y1 = head_y(top)
        x0, x1 = unit_x(node) - 0.295, unit_x(node + 1) + 0.295
        box(MET1, x0, y0, x1, y1)
        straps[node] = ((x0 + x1) / 2, (y0 + y1) / 2)
        if node != tap_node:
            sketch.text(MET1, names[node], *straps[node])

    # The array stands left of the string's foot, its first row just above the
    # TAP strap, and the guard ring encloses both.
    cap_units   = cap_upper + cap_lower
    cap_rows    = math.ceil(cap_units / CAP_COLUMNS)
    cap_pitch_x = cap_side + CAP_GAP_X
    cap_pitch_y = cap_side + CAP_GAP_Y

    tab_end = unit_x(0) - ROW_GAP
    cap_x   = tab_end - (CAP_COLUMNS - 1) * cap_pitch_x - cap_side - TAB
    tap_bus = straps[tap_node][1]
    cap_y   = tap_bus + CAP_GAP_Y / 2
    cap_top = cap_y + cap_rows * cap_pitch_y - CAP_GAP_Y

    # guard ring
    ring = (
        cap_x - PLATE_OVER - EDGE - TAP_W,
        -RING_GAP - TAP_W,
        last + RES_W / 2 + RING_GAP + TAP_W,
        RES_SPAN + RING_GAP + TAP_W,
    )
    tap_ring(sketch, *ring)
    implant_ring(sketch, PSDM, *ring)
    ring_bottom = ring[1] + TAP_W / 2

    # dummies and the VSS end to the ring
    for index in (0, UNITS + 1):
        x = unit_x(index)
        box(MET1, x - 0.295, ring[1], x + 0.295, 2.135)
        box(MET1, x - 0.295, RES_SPAN - HEAD, x + 0.295, ring[3])
    y0, y1 = head_y(strap_top(0, tap_node))
    box(MET1, unit_x(0) - 0.295, y0, unit_x(1) + 0.295, y1)

    # In row order, slot i and its point mirror about the array centre are i
    # and n - 1 - i, so evenly spaced picks give the upper units the centroid
    # of the lower ones.
    slots = [(column, row) for row in range(cap_rows) for column in range(CAP_COLUMNS)]
    spare = len(slots) - cap_units
    slots = slots[spare // 2:len(slots) - (spare - spare // 2)]
    picks = [math.floor((k + 0.5) * cap_units / cap_upper) for k in range(cap_upper // 2)]
    upper = set(picks) | {cap_units - 1 - position for position in picks}
    if cap_upper % 2:
        upper.add(cap_units // 2)
    nets = ["VOUT" if position in upper else "VSS" for position in range(cap_units)]

    def centroid(net):
        chosen = [slot for slot, owner in zip(slots, nets) if owner == net]
        return tuple(sum(axis) / len(chosen) for axis in zip(*chosen))

    def bus_x(column, net):
        return cap_x + column * cap_pitch_x + cap_side + (VOUT_BUS if net == "VOUT" else VSS_BUS)

    vias = {}
    for (column, row), net in zip(slots, nets):
        x0 = cap_x + column * cap_pitch_x
        y0 = cap_y + row * cap_pitch_y
        x1, y1 = x0 + cap_side, y0 + cap_side
        box(CAPM, x0, y0, x1, y1)
        box(MET3, x0 - PLATE_OVER, y0 - PLATE_OVER, x1 + TAB, y1 + PLATE_OVER)
        yc = (y0 + y1) / 2
        via2(sketch, bus_x(column, net), yc)
        vias.setdefault((column, net), []).append(yc)
        xc = (x0 + x1) / 2
        if row % 2 == 0:
            via3(sketch, xc, y0 + VIA3_INSET + 0.3)
            box(MET4, xc - STRAP / 2, y0 - CAP_GAP_Y / 2, xc + STRAP / 2, y0 + VIA3_INSET + 0.7)
        else:
            via3(sketch, xc, y1 - VIA3_INSET - 0.3)
            box(MET4, xc - STRAP / 2, y1 - VIA3_INSET - 0.7, xc + STRAP / 2, y1 + CAP_GAP_Y / 2)

    # bottom plate buses: VSS down to the ring, VOUT up to a bar over the array
    vout_bar = cap_top + PLATE_OVER + 1.0 + STRAP / 2
    for (column, net), heights in vias.items():
        x = bus_x(column, net)
        if net == "VSS":
            box(MET2, x - STRAP / 2, ring_bottom - 0.25, x + STRAP / 2, max(heights) + 0.4)
            for dx in (-0.2, 0.2):
                via1(sketch, x + dx, ring_bottom, 1)
        else:
            box(MET2, x - STRAP / 2, min(heights) - 0.4, x + STRAP / 2, vout_bar + STRAP / 2)

    # top plates: a short m4 stub from each unit to a line in the gap it
    # shares with the next row. Every m4 line adds TAP capacitance to the
    # substrate and bottom plates, so rows are paired on one line and the
    # lines kept short.
    riser = tab_end + RISER_GAP
    for row in range(0, cap_rows + 1, 2):
        y = cap_y + row * cap_pitch_y - CAP_GAP_Y / 2
        box(MET4, cap_x + cap_side / 2 - STRAP / 2, y - STRAP / 2, riser + STRAP / 2, y + STRAP / 2)
    box(MET4, riser - STRAP / 2, tap_bus - STRAP / 2, riser + STRAP / 2, y + STRAP / 2)

    # TAP rises from its bottom strap straight to the m4 bus of the top plates
    tap_x, _ = straps[tap_node]
    via1(sketch, tap_x, tap_bus)
    box(MET2, tap_x - STRAP / 2, tap_bus - STRAP / 2, tap_x + STRAP / 2, tap_bus + STRAP / 2)
    via2(sketch, tap_x, tap_bus)
    box(MET3, tap_x - STRAP / 2, tap_bus - STRAP / 2, tap_x + STRAP / 2, tap_bus + STRAP / 2)
    via3(sketch, tap_x, tap_bus)
    box(MET4, riser - STRAP / 2, tap_bus - STRAP / 2, tap_x + STRAP / 2, tap_bus + STRAP / 2)

    # VOUT from the last unit's head, past the string's end and along to a
    # trunk beside the array, which rises or falls to the bar over the array
    vout_x   = unit_x(UNITS)
    vout_top = strap_top(UNITS, tap_node)
    trunk    = tab_end + TRUNK_GAP
    if vout_top:
        vout_y = RES_SPAN + 0.5 + STRAP / 2
        via1(sketch, vout_x, RES_SPAN - HEAD / 2)
        box(MET2, vout_x - STRAP / 2, RES_SPAN - HEAD, vout_x + STRAP / 2, vout_y + STRAP / 2)
    else:
        vout_y = -0.5 - STRAP / 2
        via1(sketch, vout_x, HEAD / 2)
        box(MET2, vout_x - STRAP / 2, HEAD, vout_x + STRAP / 2, vout_y - STRAP / 2)
    box(MET2, trunk - STRAP / 2, vout_y - STRAP / 2, vout_x + STRAP / 2, vout_y + STRAP / 2)
    box(MET2, trunk - STRAP / 2, min(vout_y, vout_bar) - STRAP / 2, trunk + STRAP / 2, max(vout_y, vout_bar) + STRAP / 2)
    box(MET2, bus_x(0, "VOUT") - STRAP / 2, vout_bar - STRAP / 2, trunk + STRAP / 2, vout_bar + STRAP / 2)

    # ports
    label(MET2, "VOUT", vout_x, vout_y)
    label(MET4, "TAP",  tap_x - 2.0, tap_bus)
    label(MET1, "VSS",  unit_x(UNITS // 2), ring_bottom)

    sketch.write()
    print(f"{name} capacitor centroids: VOUT {centroid('VOUT')}, VSS {centroid('VSS')}")


for name, sizes in DIVIDERS.items():
    draw(name, **sizes)
