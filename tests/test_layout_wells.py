# -----------------------------------------------------------------------------
# test_layout_wells.py  Wells of the drawn 6 V stage against its declaration
# -----------------------------------------------------------------------------
# kedro_wells_stage_hv declares the fourth stage's PMOS n-well to sit on its
# deep n-well, and the stress measure excuses that n-well from the 5.5 V check
# against the substrate on the strength of it. DRC does not ask whether the
# deep n-well reaches under the PMOS n-well, so this check reads the drawn
# cell: no n-well may lie further outside the deep n-well than the ring's
# enclosure.

import shutil
import subprocess
import sys

import gdstk
import pytest
from conftest import ROOT

NWELL = (64, 20)
DNWELL = (64, 18)
ENCLOSURE = 0.5     # the n-well ring's overhang past the deep n-well edge, um
GRID = 0.01         # snapping slack


def drawn_cells(folder):
    """Draw the stages from the layout scripts in folder; return the cells by name."""
    subprocess.run([sys.executable, str(folder / "layout" / "kedro_stage.py")], check=True,
                   capture_output=True, text=True)
    cells = {}
    for name in ("kedro_stage", "kedro_stage_hv"):
        library = gdstk.read_gds(folder / "build" / "gds" / f"{name}.gds")
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    return cells


def stray_nwell_area(cell):
    """Area of n-well beyond the deep n-well grown by the ring's enclosure."""
    nwell = cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])
    deep = cell.get_polygons(layer=DNWELL[0], datatype=DNWELL[1])
    if not nwell or not deep:
        raise AssertionError(f"{cell.name} has no n-well or no deep n-well")
    grown = gdstk.offset(deep, ENCLOSURE + GRID)
    return sum(polygon.area() for polygon in gdstk.boolean(nwell, grown, "not"))


def layout_copy(tmp_path, patch=None):
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "layout", folder / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                       check=True, capture_output=True, text=True)
    return folder


def test_hv_stage_nwell_lies_on_its_deep_nwell(tmp_path):
    cells = drawn_cells(layout_copy(tmp_path))
    assert stray_nwell_area(cells["kedro_stage_hv"]) == pytest.approx(0.0, abs=1e-6)


def test_plain_stage_pmos_nwell_is_off_the_deep_nwell(tmp_path):
    # The 5 V stage keeps its PMOS n-well on the substrate, 6.6 um by 31.8 um.
    cells = drawn_cells(layout_copy(tmp_path))
    assert stray_nwell_area(cells["kedro_stage"]) == pytest.approx(6.6 * 31.8, rel=0.01)


def test_deep_nwell_under_the_pocket_only_is_caught(tmp_path):
    cells = drawn_cells(layout_copy(tmp_path, "stage_hv_deep_under_pocket_only.patch"))
    assert stray_nwell_area(cells["kedro_stage_hv"]) > 100.0


def test_cell_without_deep_nwell_fails():
    cell = gdstk.Cell("bare")
    cell.add(gdstk.rectangle((0, 0), (5, 5), layer=NWELL[0], datatype=NWELL[1]))
    with pytest.raises(AssertionError, match="no deep n-well"):
        stray_nwell_area(cell)
