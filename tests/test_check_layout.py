import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import needs
from layout_fixture import LABELS, draw
from rimtile import check_layout

ROOT = Path(__file__).resolve().parent.parent
FAULT_SIDE = ROOT / "tests" / "faults" / "guard_ring_side_uncontacted.patch"
PITCH = 500


def lines(path, pitch=PITCH):
    return {line.invariant: line for line in check_layout.check(path, pitch)}


def failing(path, pitch=PITCH):
    return {name: line.text for name, line in lines(path, pitch).items() if not line.ok}


def added(gds, shapes):
    """The GDS with (layer, datatype, shape) added to its top cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    for layer, datatype, shape in shapes:
        ly.top_cell().shapes(ly.layer(layer, datatype)).insert(shape)
    ly.write(str(gds))
    return gds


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
    # ring rows: 32.8 um between the bottom's end points at 0.5 um pitch gives 66 cuts,
    # 31.2 um on the left gives 63
    ring = found["guard ring"].text
    assert "66 and 66 on the bottom, 66 and 66 on the top, 63 and 63 on the left, 63 and 63 on the right" in ring
    assert "largest gap 0.500 um (bottom licon" in ring and "0.500 um contact pitch" in ring
    assert "joined to VSS by metal alone" in ring and "only through the tap" not in ring
    assert found["labels"].text == "10 labels of the top cell on 10 nets, no two on one net"


def test_main_prints_one_line_per_invariant_and_its_status(tmp_path, capsys):
    assert check_layout.main(str(draw(tmp_path / "a.gds")), PITCH) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in out[:-1]] == list(check_layout.INVARIANTS)
    assert out[-1].endswith("PASS")
    assert check_layout.main(str(draw(tmp_path / "b.gds", ring_gap=5)), PITCH) == 1
    assert "guard ring: FAIL" in capsys.readouterr().out


def test_cli_prints_one_line_per_invariant_and_its_status(tmp_path):
    def cli(gds, *design):
        return subprocess.run([sys.executable, "-m", "rimtile", "check-layout", str(gds), *design],
                              capture_output=True, text=True, cwd=ROOT)

    gds = draw(tmp_path / "a.gds")
    run = cli(gds, "--design", "designs/scdac9.py")
    assert run.returncode == 0, run.stdout + run.stderr
    out = run.stdout.splitlines()
    assert [line.split(":")[0] for line in out[:-1]] == list(check_layout.INVARIANTS)
    assert "within the 0.500 um contact pitch" in out[3]
    assert out[-1].endswith("PASS")

    run = cli(gds)
    assert run.returncode == 1
    assert "guard ring: FAIL not decided" in run.stdout and "no contact pitch given" in run.stdout

    run = cli(draw(tmp_path / "b.gds", ring_gap=5), "--design", "designs/scdac9.py")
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
    keep = tuple(x for x in LABELS if x != dropped)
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
    assert "labels" not in bad


def test_database_unit_other_than_a_nanometre(tmp_path):
    import klayout.db as db
    gds = draw(tmp_path / "a.gds")
    ly = db.Layout()
    ly.read(str(gds))
    ly.dbu = 0.005
    ly.write(str(gds))
    bad = failing(gds)
    assert list(bad) == list(check_layout.INVARIANTS)
    assert all("not decided" in text and "database unit of 0.005 um" in text for text in bad.values())


# ---- guard ring contacts ------------------------------------------------------------------

@pytest.mark.parametrize("shift, passes", [(0, True), (5, False)])
def test_contact_gap_at_the_pitch_and_one_grid_step_over(tmp_path, shift, passes):
    found = lines(draw(tmp_path / "a.gds", moved=(("left", 30, shift),)))
    ring = found["guard ring"]
    assert ring.ok is passes, ring.text
    if not passes:
        assert "left side licon gap 0.505 um from y = 14.000 to 14.505 um" in ring.text
        assert "left side mcon gap 0.505 um" in ring.text
        assert "bottom side" not in ring.text and "right side" not in ring.text
        assert all(line.ok for name, line in found.items() if name != "guard ring")


@pytest.mark.parametrize("shift, passes", [(350, True), (355, False)])
def test_end_stretch_at_the_pitch_and_one_grid_step_over(tmp_path, shift, passes):
    # the bottom row's first cut moves from 0.15 um to 0.15 um + shift past the end point
    ring = lines(draw(tmp_path / "a.gds", moved=(("bottom", 0, shift),)))["guard ring"]
    assert ring.ok is passes, ring.text
    if not passes:
        assert "bottom side licon gap 0.505 um from x = -1.400 to -0.895 um" in ring.text


@pytest.mark.parametrize("bottom, left, widest", [(10, 5, "bottom"), (5, 10, "left")])
def test_widest_gap_on_either_side_in_both_orders(tmp_path, bottom, left, widest):
    gds = draw(tmp_path / "a.gds", moved=(("bottom", 30, bottom), ("left", 30, left)))
    widest_side_named(gds, 510, 505, "0.510", widest)


def widest_side_named(gds, holds, fails, gap, widest):
    """The ring passes at the pitch `holds` naming the widest side, and at `fails` fails on it alone."""
    ring = lines(gds, holds)["guard ring"]
    assert ring.ok, ring.text
    assert f"largest gap {gap} um ({widest} licon" in ring.text
    narrow = "left" if widest == "bottom" else "bottom"
    ring = lines(gds, fails)["guard ring"]
    assert not ring.ok
    assert f"{widest} side licon gap {gap} um" in ring.text and f"{narrow} side" not in ring.text


@pytest.mark.parametrize("bare, says", [
    ((("right", "licon"), ("right", "mcon")), "right side has no licon cut and no mcon cut"),
    ((("top", "mcon"),), "top side has no mcon cut"),
    ((("left", "licon"),), "left side has no licon cut"),
])
def test_side_without_contacts(tmp_path, bare, says):
    bad = failing(draw(tmp_path / "a.gds", bare=bare))
    assert list(bad) == ["guard ring"]
    assert says in bad["guard ring"]


@pytest.mark.parametrize("pitch, says", [
    (None, "no contact pitch given"),
    (0, "contact pitch 0 nm is not a positive whole number of nm"),
    (-500, "contact pitch -500 nm is not"),
    (500.5, "contact pitch 500.5 nm is not"),
    (float("nan"), "contact pitch nan nm is not"),
    ("500", "contact pitch '500' nm is not"),
    (True, "contact pitch True nm is not"),
])
def test_missing_or_garbled_contact_pitch_is_not_decided(tmp_path, pitch, says):
    bad = failing(draw(tmp_path / "a.gds"), pitch)
    assert list(bad) == ["guard ring"]
    assert bad["guard ring"].startswith("not decided: closed p+ tap ring on VSS")
    assert says in bad["guard ring"]


def test_contact_pitch_from_micrometres_keeps_a_float_bit(tmp_path):
    ring = lines(draw(tmp_path / "a.gds"), 0.57 / 0.001)["guard ring"]     # 569.9999999999999
    assert ring.ok and "0.570 um contact pitch" in ring.text


@needs("magic", "patch")
def test_slice_with_one_side_of_the_ring_uncontacted(tmp_path):
    # deliberate test bug applied to a copy of the package
    shutil.copytree(ROOT / "rimtile", tmp_path / "rimtile", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT_SIDE)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "rimtile", "build", str(ROOT / "designs" / "scdac9.py"),
                          "--out", str(out), "--views", "layout"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    bad = failing(out / "scdac9.gds")
    assert list(bad) == ["guard ring"]
    assert "right side has no licon cut and no mcon cut" in bad["guard ring"]


# ---- guard ring metal --------------------------------------------------------------------

EVERY_END = tuple((side, k) for side in ("bottom", "top", "left", "right") for k in (0, -2))


def test_slits_near_both_ends_of_every_side_keeping_every_cut(tmp_path):
    # the left and right straps keep their via stacks to the frame, the bottom and top straps
    # and the corners reach VSS only through the tap
    bad = failing(draw(tmp_path / "a.gds", slits=EVERY_END))
    assert list(bad) == ["guard ring"]
    ring = bad["guard ring"]
    for says in ("bottom side has no licon cut and no mcon cut", "top side has no licon cut and no mcon cut",
                 "left side licon gap 0.600 um from y = -0.600", "right side mcon gap 0.600 um",
                 "li pieces holding ring contacts and joined to VSS only through the tap: 6 of 8",
                 "met1 pieces holding ring contacts and joined to VSS only through the tap: 6 of 8",
                 "li with 64 licon cuts on the bottom", "li with 64 licon cuts on the top"):
        assert says in ring


def test_slits_near_both_ends_of_one_side(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", slits=(("top", 0), ("top", -2))))
    assert list(bad) == ["guard ring"]
    ring = bad["guard ring"]
    assert "top side licon gap 32.500 um from x = -1.250 to 31.250 um" in ring
    assert "li pieces holding ring contacts and joined to VSS only through the tap: 1 of 2 (li with 64 licon " \
           "cuts on the top)" in ring
    assert "met1 pieces holding ring contacts and joined to VSS only through the tap: 1 of 2 (met1 with 64 " \
           "mcon cuts on the top)" in ring
    assert not any(f"{side} side" in ring for side in ("bottom", "left", "right"))


def test_one_slit_leaves_the_closed_straps_joined(tmp_path):
    ring = lines(draw(tmp_path / "a.gds", slits=(("right", 30),)))["guard ring"]
    assert ring.ok, ring.text
    assert "63 and 63 on the right" in ring.text and "only through the tap" not in ring.text


@pytest.mark.parametrize("bridge, passes", [(5, True), (0, False)])
def test_slits_bridged_by_one_grid_step_and_cut_through(tmp_path, bridge, passes):
    ring = lines(draw(tmp_path / "a.gds", slits=(("top", 0), ("top", -2)), bridge=bridge))["guard ring"]
    assert ring.ok is passes, ring.text


@pytest.mark.parametrize("pitch, passes", [(1000, True), (995, False)])
def test_one_contact_cut_off_at_twice_the_pitch_and_just_over(tmp_path, pitch, passes):
    ring = lines(draw(tmp_path / "a.gds", slits=(("right", 29), ("right", 30))), pitch)["guard ring"]
    assert ring.ok is passes, ring.text
    assert "1 of 2 (li with 1 licon cut on the right)" in ring.text
    if passes:
        assert "largest gap 1.000 um (right licon" in ring.text and "their cuts not counted" in ring.text
    else:
        assert "right side licon gap 1.000 um from y = 14.000 to 15.000 um" in ring.text


@pytest.mark.parametrize("slits, widest", [
    ((("bottom", 29), ("bottom", 30), ("left", 39), ("left", 41)), "left"),
    ((("bottom", 39), ("bottom", 41), ("left", 39), ("left", 40)), "bottom"),
])
def test_widest_gap_from_cut_off_contacts_in_both_orders(tmp_path, slits, widest):
    widest_side_named(draw(tmp_path / "a.gds", slits=slits), 1500, 1000, "1.500", widest)


def test_second_vss_label_on_a_strap_joined_only_through_the_tap(tmp_path):
    # on the bottom strap, cut off from the left and right by the slits
    import klayout.db as db
    gds = added(draw(tmp_path / "a.gds", slits=EVERY_END), [(68, 5, db.Text("VSS", 15000, -1400))])
    bad = failing(gds)
    assert list(bad) == ["guard ring"]
    assert "label VSS lies on 2 nets that no metal joins" in bad["guard ring"]


# ---- shorted nets -----------------------------------------------------------------------

@pytest.mark.parametrize("short, names", [("TOP-VSS", "TOP and VSS"), ("BOT1-VSS", "BOT1 and VSS")])
def test_label_shorted_to_vss(tmp_path, short, names):
    bad = failing(draw(tmp_path / "a.gds", short=short))
    assert list(bad) == list(check_layout.INVARIANTS[1:])
    assert all(text == f"labels {names} are on one net (shorted)" for text in bad.values())


def test_short_between_elements_leaves_the_guard_ring(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", short="BOT0-BOT1"))
    assert list(bad) == ["dummy ring", "common centroid", "matched routes", "labels"]
    assert all(text == "labels BOT0 and BOT1 are on one net (shorted)" for text in bad.values())


@pytest.mark.parametrize("short, names", [("VREFP-VREFN", "VREFN and VREFP"), ("PH1-PH2", "PH1 and PH2"),
                                          ("D0-D1", "D0 and D1")])
def test_short_between_labels_no_other_line_reads(tmp_path, short, names):
    bad = failing(draw(tmp_path / "a.gds", short=short))
    assert bad == {"labels": f"labels {names} are on one net (shorted)"}


@pytest.mark.parametrize("gap, passes", [(5, True), (0, False)])
def test_pad_strap_one_grid_step_short_of_the_pad_and_touching(tmp_path, gap, passes):
    found = lines(draw(tmp_path / "a.gds", short="PH1-PH2", short_gap=gap))["labels"]
    assert found.ok is passes, found.text
    if passes:
        assert found.text == "10 labels of the top cell on 10 nets, no two on one net"


def test_every_shorted_group_named(tmp_path):
    import klayout.db as db
    # PH1 to PH2 and D0 to D1 besides VREFP to VREFN
    gds = added(draw(tmp_path / "a.gds", short="VREFP-VREFN"),
                [(69, 20, db.Box(5000, -6100, 6000, -5900)), (69, 20, db.Box(9000, -6100, 10000, -5900))])
    assert failing(gds)["labels"] == ("labels D0 and D1 are on one net (shorted); labels PH1 and PH2 are on "
                                      "one net (shorted); labels VREFN and VREFP are on one net (shorted)")
    # VREFN to PH1 as well: three labels on one net
    gds = added(gds, [(69, 20, db.Box(3000, -6100, 4000, -5900))])
    assert "labels PH1, PH2, VREFN and VREFP are on one net (shorted)" in failing(gds)["labels"]


def test_label_on_two_nets_or_on_no_shape(tmp_path):
    import klayout.db as db
    gds = added(draw(tmp_path / "a.gds"), [(69, 20, db.Box(20000, -6500, 21000, -5500)),
                                           (69, 5, db.Text("VREFN", 20500, -6000)),
                                           (68, 5, db.Text("STRAY", 40000, -9000))])
    bad = failing(gds)
    assert list(bad) == ["labels"]
    assert bad["labels"] == "label VREFN is on 2 nets that nothing joins; label STRAY on no shape of its layer"


def test_no_label_at_all(tmp_path):
    bad = failing(draw(tmp_path / "a.gds", labels=()))
    assert bad["labels"] == "no label in the top cell"
