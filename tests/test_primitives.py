import subprocess
import sys

import pytest

from conftest import ROOT, needs
from rimtile import tech
from rimtile.magic.tcl import Cell, Rect
from rimtile.primitives import guard_ring
from rimtile.primitives.cap_array import ArrayGeometry, CapArray
from rimtile.primitives.unit_cap import UnitCap, nominal_ff, side_for


def test_primitives_import_no_block_description():
    code = ("import sys, rimtile.primitives.router, rimtile.primitives.switch_row, rimtile.primitives.guard_ring; "
            "print([m for m in sys.modules if m.startswith('rimtile.description') or m.startswith('rimtile.blocks')])")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert out.strip() == "[]"


def test_side_for_and_nominal_capacitance_agree_by_hand():
    # 50 fF: sqrt(25) - 0.15 = 4.85 um; 1 pF: sqrt(500) - 0.15 = 22.21 um
    assert side_for(50.0) == 4850 and side_for(1000.0) == 22210
    assert nominal_ff(4850) == pytest.approx(2.0 * 5.0 ** 2)


@pytest.mark.parametrize("plate, least", [("pads", 4850 + 2 * 450 + 1200), ("inset", 4850 + 2 * 140 + 1200)])
def test_unit_pitch_at_its_least_and_one_step_under(plate, least):
    assert UnitCap(4850, least, plate=plate).least_pitch() == least
    with pytest.raises(ValueError, match="does not hold"):
        UnitCap(4850, least - 2 * tech.GRID, plate=plate)


def test_unit_refuses_an_unknown_plate_and_a_small_capm():
    with pytest.raises(ValueError, match="plate"):
        UnitCap(4850, 8000, plate="sheet")
    with pytest.raises(ValueError, match="capm.1"):
        UnitCap(995, 8000)


def test_array_refuses_dummies_without_a_shield():
    with pytest.raises(ValueError, match="shield"):
        CapArray(UnitCap(4850, 8000, shield=False), ((0,),), dummy_rings=1)


def test_array_refuses_ragged_rows_and_an_unknown_bar():
    with pytest.raises(ValueError, match="equal rows"):
        CapArray(UnitCap(4850, 8000), ((0, 1), (1,)))
    with pytest.raises(ValueError, match="bar"):
        CapArray(UnitCap(4850, 8000), ((0,),), bar="left")


def test_bar_above_or_below_the_grid():
    unit = UnitCap(4850, 8000)
    above = ArrayGeometry(CapArray(unit, ((0, 0),), bar="above"))
    below = ArrayGeometry(CapArray(unit, ((0, 0),), bar="below"))
    assert above.bar.y0 > above.height and below.bar.y1 < 0
    assert above.bar.x0 == below.bar.x0 and above.bar.x1 == below.bar.x1


def test_guard_ring_n_tap_sits_in_its_own_well():
    cell = Cell("ring")
    outer = guard_ring.draw(cell, Rect(0, 0, 20000, 10000), 800, 500, tap="n")
    assert outer == Rect(-800, -800, 20800, 10800)
    assert cell.shapes("ntap") and not cell.shapes("ptap")
    wells = cell.shapes("nwell")
    assert min(r.x0 for r in wells) == -800 - 180 and max(r.x1 for r in wells) == 20800 + 180


def test_guard_ring_refuses_an_unknown_tap_and_a_narrow_ring():
    with pytest.raises(ValueError, match="tap"):
        guard_ring.draw(Cell("x"), Rect(0, 0, 1000, 1000), 800, 500, tap="x")
    with pytest.raises(ValueError, match="cannot be drawn"):
        guard_ring.draw(Cell("x"), Rect(0, 0, 1000, 1000), tech.TAP_RING_MIN_W - 5, 500)


DRC_TCL = """load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
puts "RIMTILE-DONE drc"
quit -noprompt
"""


def magic_drc(cell, folder) -> int:
    """Errors of Magic's full rules on the flattened cell."""
    import re
    from rimtile.magic import tcl
    tcl.build(cell, folder)
    script = folder / "drc.tcl"
    script.write_text(DRC_TCL.format(top=cell.name))
    out = tcl.run(script, folder, [])
    found = re.search(r"DRCCOUNT (\d+)", out)
    assert found, out[-2000:]
    return int(found.group(1))


@needs("magic")
def test_n_guard_ring_is_clean_in_magic(tmp_path):
    cell = Cell("nring")
    guard_ring.draw(cell, Rect(0, 0, 20000, 10000), 800, 500, tap="n")
    assert magic_drc(cell, tmp_path) == 0


@needs("magic")
def test_met1_sliver_beside_a_p_guard_ring_is_caught_by_magic(tmp_path):
    cell = Cell("pring")
    guard_ring.draw(cell, Rect(0, 0, 20000, 10000), 800, 500)
    cell.paint("m1", Rect(-800, 10900, -700, 10950))         # 0.1 um of met1, under met1.1
    assert magic_drc(cell, tmp_path) > 0
