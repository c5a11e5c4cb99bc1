import subprocess
import sys
from pathlib import Path

import pytest

from layout_fixture import draw
from rimtile import check_layout

ROOT = Path(__file__).resolve().parent.parent


def lines(path):
    return {line.invariant: line for line in check_layout.check(path)}


def failing(path):
    return {name: line.text for name, line in lines(path).items() if not line.ok}


def test_fixture_passes_every_invariant(tmp_path):
    found = lines(draw(tmp_path / "a.gds"))
    assert list(found) == list(check_layout.INVARIANTS)
    assert all(line.ok for line in found.values()), [str(x) for x in found.values()]
    assert "16 capm shapes" in found["units"].text
    assert "12 positions in 1 ring" in found["dummy ring"].text
    # hand figures of the fixture: capm 4.85 um square, a 2 um met5 spine across a 7.5 um
    # window, tracks of the longest span (7.8 um) plus 0.3 um, drops below the grid 3.15 and
    # 4.15 um (BOT0) or twice 3.65 um (BOT1)
    routes = found["matched routes"].text
    for figure in ("TOP capm 23.5225 um2 / 19.400 um", "TOP met5 15.0000 um2 / 19.000 um",
                   "met1 outside 8.100 um at 0.300 um", "met2 outside 7.300 um at 0.200 um", "via2 inside 2 cuts"):
        assert figure in routes


def test_cli_prints_one_line_per_invariant_and_its_status(tmp_path):
    gds = draw(tmp_path / "a.gds")
    run = subprocess.run([sys.executable, "-m", "rimtile", "check-layout", str(gds)], capture_output=True,
                         text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    out = run.stdout.splitlines()
    assert [line.split(":")[0] for line in out[:5]] == list(check_layout.INVARIANTS)
    assert out[-1].endswith("PASS")

    bad = draw(tmp_path / "b.gds", ring_gap=5)
    run = subprocess.run([sys.executable, "-m", "rimtile", "check-layout", str(bad)], capture_output=True,
                         text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "guard ring: FAIL" in run.stdout


def test_corner_dummy_missing(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", missing=(0, 0)))
    assert "(0, 0) has no unit" in bad["dummy ring"]
    assert "grid positions empty" in bad["units"]


def test_dummy_with_its_top_plate_on_top(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", dummy_on_top=True))
    assert "(0, 1) has its top plate on TOP and its bottom plate on VSS" in bad["dummy ring"]


def test_guard_ring_with_a_gap_of_one_grid_step(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", ring_gap=5))
    assert list(bad) == ["guard ring"]
    assert "no closed p+ tap ring" in bad["guard ring"]


@pytest.mark.parametrize("placement, off", [
    (((0, 1), (0, 1)), "(-3.750, 0.000)"),    # BOT0 in the left column: one unit a pitch off in x
    (((0, 0), (1, 1)), "(0.000, -3.750)"),    # BOT0 in the lower row: one unit a pitch off in y
])
def test_centroid_off_in_x_only_or_y_only(tmp_path, placement, off):
    bad = failing(draw(tmp_path / "a.gds", placement=placement))
    assert f"BOT0's centroid is off the core's centre by {off} um" in bad["common centroid"]
    assert f"BOT1's centroid is off the core's centre by {off.replace('-', '')} um" in bad["common centroid"]


@pytest.mark.parametrize("extra, longer, shorter", [((5, 0), "BOT0", "BOT1"), ((0, 5), "BOT1", "BOT0")])
def test_routes_unequal_by_one_grid_step_in_both_orders(tmp_path, extra, longer, shorter):
    bad = failing(draw(tmp_path / "a.gds", track_extra=extra))
    assert list(bad) == ["matched routes"]
    text = bad["matched routes"]
    assert f"BOT met1 outside the windows from 8.100 um at 0.300 um ({shorter}) to 8.105 um at 0.300 um ({longer})" \
        in text


@pytest.mark.parametrize("element", [0, 1])
def test_via_counts_differing_by_one(tmp_path, element):
    bad = failing(draw(tmp_path / "a.gds", split_via=element))
    text = bad["matched routes"]
    assert f"BOT via outside the windows from 2 cuts (BOT{1 - element}) to 3 cuts (BOT{element})" in text
    assert "met1" not in text and "met2" not in text


def test_top_overlap_differing_by_one_grid_step(tmp_path):
    equal = failing(draw(tmp_path / "a.gds", top_tab=(100, 100)))["matched routes"]
    assert "under TOP" not in equal
    bad = failing(draw(tmp_path / "b.gds", top_tab=(100, 105)))["matched routes"]
    assert "BOT met2 under TOP metal from" in bad
    assert "(BOT1) to" in bad and "(BOT0)" in bad.split("BOT met2 under TOP metal")[1]


@pytest.mark.parametrize("dropped, invariant, says", [
    ("BOT1", "common centroid", "a label is missing: a plate lies on an unlabelled net"),
    ("TOP", "common centroid", "label TOP not found"),
    ("VSS", "guard ring", "label VSS not found"),
    ("VSS", "dummy ring", "label VSS not found"),
])
def test_missing_label(tmp_path, dropped, invariant, says):
    keep = tuple(x for x in ("TOP", "VSS", "BOT0", "BOT1") if x != dropped)
    bad = failing(draw(tmp_path / "a.gds", labels=keep))
    assert says in bad[invariant]


def test_missing_file(tmp_path):
    bad = failing(tmp_path / "none.gds")
    assert list(bad) == list(check_layout.INVARIANTS)
    assert all("not decided: no GDS" in text for text in bad.values())


def test_truncated_gds(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", truncate=True))
    assert list(bad) == list(check_layout.INVARIANTS)
    assert all("not decided: cannot read" in text for text in bad.values())


def test_odd_capm_shape_is_not_a_unit(tmp_path):
    import klayout.db as db
    gds = draw(tmp_path / "a.gds")
    ly = db.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(89, 44)).insert(db.Box(-10000, -10000, -9000, -8000))
    ly.write(str(gds))
    bad = failing(gds)
    assert "capm shapes differ in size" in bad["units"]
