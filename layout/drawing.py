# -----------------------------------------------------------------------------
# drawing.py  SKY130 layers and shape helpers for the layout scripts
# -----------------------------------------------------------------------------

from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# =============================================================================
# Layers (GDS layer, datatype)
# =============================================================================

DNWELL  = (64, 18)
NWELL   = (64, 20)
HVI     = (75, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
RPM     = (86, 20)
URPM    = (79, 20)
NPC     = (95, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
HVNTM   = (125, 20)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)

# pin shape and text purposes of each metal
PIN  = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {MET1: (68, 5),  MET2: (69, 5),  MET3: (70, 5),  MET4: (71, 5)}

# =============================================================================
# Shapes
# =============================================================================


def snap(value):
    return round(value / 0.005) * 0.005


class Sketch:
    """One cell drawn as rectangles on the 5 nm grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Centre an array of square cuts in a box; return the array's extent."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)

        # The origin is snapped first, so every cut keeps its exact size.
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return (left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)

    def label(self, layer, name, x, y, half=0.15):
        """Port: a pin shape and its text."""
        self.box(PIN[layer], x - half, y - half, x + half, y + half)
        for purpose in (PIN[layer], TEXT[layer]):
            self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))

    def text(self, layer, name, x, y):
        """Inner net name, text only, so it stays out of the port list."""
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def write(self):
        output = GDS / f"{self.cell.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library("kedro", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(output)
        (left, bottom), (right, top) = self.cell.bounding_box()
        width, height = right - left, top - bottom
        print(f"wrote {output.relative_to(ROOT)}: {width:.2f} um x {height:.2f} um, {width * height:,.0f} um2")
