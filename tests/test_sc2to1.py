import dataclasses
import subprocess
import sys

import pytest

from conftest import ROOT, needs, replace
from layout_fixture import draw
from rimtile import check_layout, tech
from rimtile.blocks import sc2to1
from rimtile.description import DescriptionError, Mos
from rimtile.design import load_design
from rimtile.magic import tcl
from rimtile.primitives.cap_array import ArrayGeometry
from rimtile.primitives.unit_cap import nominal_ff

DESIGN = ROOT / "designs" / "sc2to1.py"


@pytest.fixture(scope="module")
def converter():
    return load_design(DESIGN)


def test_design_loads_as_a_converter(converter):
    assert isinstance(converter, sc2to1.Converter)
    assert (converter.cfly, converter.cout, converter.rows) == (10, 20, 5)
    assert converter.columns == (2, 4)


def test_unit_is_one_picofarad_by_the_kit_model(converter):
    # C = 2 fF/um2 * (22.21 + 0.15)^2 um2 = 999.9 fF
    assert nominal_ff(converter.unit_params().side) == pytest.approx(1000, rel=1e-3)


def test_least_pitch_holds_the_plate_spacing(converter):
    # 22.21 um capm, 0.14 um of met3 around it on both sides, 1.2 um between plates
    assert converter.pitch == pytest.approx(22.21 + 2 * 0.14 + 1.2)


@pytest.mark.parametrize("path, value, field", [
    ("cfly", 2.5, "cfly"),
    ("cout", 0, "cout"),
    ("rows", 2.5, "rows"),
    ("unit_cap", -1.0, "unit_cap"),
    ("s1.w", 0.41, "s1.w"),                  # just under the kit's 0.42 um
    ("s4.l", 0.14, "s4.l"),
    ("s2.n.w", 0.4, "s2.n.w"),
    ("s3.p.fingers", 0, "s3.p.fingers"),
    ("driver.second_n.w", 0.41, "driver.second_n.w"),
    ("guard_ring.width", 0.405, "guard_ring.width"),
    ("pitch", 23.68, "pitch"),               # one grid step under the least pitch
])
def test_a_bad_field_is_named(converter, path, value, field):
    with pytest.raises(DescriptionError) as e:
        replace(converter, path, value)
    assert e.value.field == field


def test_least_pitch_and_one_step_over_are_drawn(converter):
    assert replace(converter, "pitch", 23.69).pitch == 23.69
    assert replace(converter, "pitch", 23.7).pitch == 23.7


def test_a_phase_assignment_is_refused_by_name(converter, tmp_path):
    data = dict(sc2to1.as_dict(converter), phases={"s1": "PH2", "s2": "PH1", "s3": "PH2", "s4": "PH2"})
    with pytest.raises(DescriptionError) as e:
        sc2to1.Converter.from_dict(data)
    assert e.value.field == "phases" and "topology" in str(e.value)
    design = tmp_path / "phased.py"
    design.write_text(DESIGN.read_text().replace("guard_ring=GuardRing(", 'phases={"s1": "PH2"}, guard_ring=GuardRing('))
    with pytest.raises(TypeError, match="unexpected keyword argument 'phases'"):
        load_design(design)
    older = tmp_path / "older.py"
    older.write_text(DESIGN.read_text().replace("import Converter, Inverters", "import Converter, Inverters, Phases")
                     .replace("guard_ring=GuardRing(", 'phases=Phases(s1="PH2"), guard_ring=GuardRing('))
    with pytest.raises(DescriptionError) as e:
        load_design(older)
    assert e.value.field == "phases" and "topology" in str(e.value)


def test_from_dict_round_trip(converter):
    assert sc2to1.Converter.from_dict(sc2to1.as_dict(converter)) == converter


@pytest.mark.parametrize("change, field", [
    (lambda d: d.update(colour="red"), "colour"),
    (lambda d: d["s2"].pop("n"), "s2.n"),
    (lambda d: d.update(s1=4.0), "s1"),
    (lambda d: d["driver"].update(second_p=[1, 2]), "driver.second_p"),
    (lambda d: d["s3"]["p"].update(fingers=0), "s3.p.fingers"),
    (lambda d: d.pop("guard_ring"), "guard_ring"),
])
def test_from_dict_names_the_bad_field(converter, change, field):
    data = sc2to1.as_dict(converter)
    change(data)
    with pytest.raises(DescriptionError) as e:
        sc2to1.Converter.from_dict(data)
    assert e.value.field == field


def test_caps_circuit_units_and_plates(converter):
    c = sc2to1.caps_circuit(converter)
    assert [p for p, _ in c.ports] == ["CT", "CB", "VMID", "VSS"]
    nets = [tuple(n for _, n in d.pins) for d in c.devices]
    assert nets.count(("CB", "CT")) == 10 and nets.count(("VMID", "VSS")) == 20


def test_caps_grid_columns_and_plates_apart(converter):
    g = ArrayGeometry(converter.array_params())
    assert g.columns(sc2to1.CFLY) == [0, 1] and g.columns(sc2to1.COUT) == [2, 3, 4, 5]
    fly = sc2to1.cap_array.plate(g, sc2to1.CFLY)
    out = sc2to1.cap_array.plate(g, sc2to1.COUT)
    assert out.x0 - fly.x1 == tech.BOT_PLATE_SPACE


def test_a_partial_column_is_left_empty_at_its_top(converter):
    # Cfly with 3 of its units (the fault of the converter's specification) stays drawable
    three = replace(converter, "cfly", 3)
    core = three.array_params().core
    assert [row[0] for row in core] == [sc2to1.CFLY] * 3 + [sc2to1.cap_array.EMPTY] * 2
    assert ArrayGeometry(three.array_params()).columns(sc2to1.CFLY) == [0]
    assert sum(r.count(sc2to1.CFLY) for r in core) == 3 and three.columns == (1, 4)
    caps = sc2to1.caps_circuit(three)
    assert sum(1 for d in caps.devices if d.name.startswith("CFLY")) == 3


def test_eleven_units_take_three_columns(converter):
    assert replace(converter, "cfly", 11).columns == (3, 4)


def test_element_that_is_not_whole_columns_is_refused(converter):
    a = converter.array_params()
    mixed = dataclasses.replace(a, core=((0, 1), (1, 1)))
    with pytest.raises(ValueError, match="whole neighbouring columns"):
        ArrayGeometry(mixed).columns(0)


@needs("magic")
def test_caps_cell_passes_units_and_guard_ring(converter, tmp_path):
    unit = sc2to1.unit_cell(converter)
    caps = sc2to1.caps_cell(converter, unit)
    tcl.build(unit, tmp_path)
    tcl.build(caps, tmp_path)
    found = {line.invariant: line for line in check_layout.check(tmp_path / "sc2to1_caps.gds", 500, matched=False)}
    assert found["units"].ok and "30 capm shapes" in found["units"].text and "5 x 6 grid" in found["units"].text
    assert found["guard ring"].ok
    for name in check_layout.MATCHING:
        assert found[name].ok is None and "single capacitors" in found[name].text


def test_unmatched_lines_say_n_a_and_do_not_fail(tmp_path, capsys):
    gds = draw(tmp_path / "a.gds")
    assert check_layout.main(str(gds), 500, matched=False) == 0
    out = capsys.readouterr().out
    assert "dummy ring: N/A" in out and "units: PASS" in out and out.rstrip().endswith("PASS")


def test_unmatched_layout_still_fails_its_guard_ring(tmp_path, capsys):
    gds = draw(tmp_path / "a.gds", ring_gap=5)
    assert check_layout.main(str(gds), 500, matched=False) == 1
    assert "FAIL (guard ring)" in capsys.readouterr().out


def test_kind_command(tmp_path):
    for design, kind in ((DESIGN, "converter"), (ROOT / "designs" / "scdac9.py", "dac")):
        out = subprocess.run([sys.executable, "-m", "rimtile", "kind", str(design)], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split()
        assert out[-1] == kind


def test_slice_commands_refuse_a_converter():
    run = subprocess.run([sys.executable, "-m", "rimtile", "weights", str(DESIGN)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "is a converter" in run.stderr


def test_top_cell_ports_in_the_specification_order(converter):
    cells = sc2to1.cells(converter)
    assert [c.name for c in cells] == ["sc2to1_unit", "sc2to1_caps", "sc2to1_switch", "sc2to1"]
    top = cells[-1]
    ports = sorted((port, text) for text, _, _, port in top.labels if port is not None)
    assert [t for _, t in ports] == ["VDD", "VSS", "PH1", "PH2", "VMID"]
    assert [p for p, _ in sc2to1.circuits(converter)[-1].ports] == ["VDD", "VSS", "PH1", "PH2", "VMID"]


def test_top_circuit_joins_caps_and_switch_by_name(converter):
    caps, switch, top = sc2to1.circuits(converter)
    assert {d.kind for d in top.devices} == {caps.name, switch.name}
    for d in top.devices:
        assert all(pin == net for pin, net in d.pins)
    assert set(dict(caps.ports)) & set(dict(switch.ports)) == {"CT", "CB", "VMID", "VSS"}


def test_switch_row_mirrored_with_cb_under_cflys_bar(converter):
    unit, caps, switch, top = sc2to1.cells(converter)
    g = ArrayGeometry(converter.array_params())
    _, via, _ = g.top_bar(g.columns(sc2to1.CFLY))
    use = [u for u in top.uses if u.name == "switch"][0]
    assert use.mirror_x
    pads = {text: r for text, _, r, port in switch.labels if port and text in ("CB", "VMID", "CT")}
    placed = {name: use.x - (r.x0 + r.x1) // 2 for name, r in pads.items()}
    assert placed["CB"] < placed["VMID"] < placed["CT"]
    assert abs(placed["CB"] - (via.x0 + via.x1) // 2) <= 2 * tech.GRID
    assert use.y + switch.bbox().y1 < g.ring_out.y0


@needs("magic", "xschem")
def test_converter_views_build(converter, tmp_path):
    from rimtile import build
    made = build.build(converter, tmp_path)
    names = {p.name for p in made}
    assert {"sc2to1.mag", "sc2to1_caps.mag", "sc2to1_switch.mag", "sc2to1.spice", "sc2to1.lef"} <= names
    spice = (tmp_path / "sc2to1.spice").read_text()
    assert ".subckt sc2to1 VDD VSS PH1 PH2 VMID" in spice


def test_no_driven_track_beside_its_complement():
    # PHxB and PHxD swing in opposite directions on one edge; as neighbours their coupling is
    # charged from VDD every cycle (design review, finding R1)
    from rimtile.blocks import sc2to1_switch
    tracks = sc2to1_switch.TRACKS
    assert sorted(tracks) == ["PH1B", "PH1D", "PH2B", "PH2D"]
    for a, b in zip(tracks, tracks[1:]):
        assert a[:3] != b[:3], (a, b)


def _grid(rows, cols, empty=()):
    grid = check_layout.Grid((1000, 1000), (2000, 2000), rows, cols, (0, 0))
    grid.units.update({(r, c): None for r in range(rows) for c in range(cols) if (r, c) not in empty})
    return grid


@pytest.mark.parametrize("core, rows, cols, found, ok, says", [
    ([[0, 1], [0, 1], [-1, 1]], 3, 2, {(2, 0)}, True, "1 positions empty where the description leaves them"),
    ([[0, 1], [0, 1], [0, 1]], 3, 2, set(), True, "full"),
    ([[0, 1], [0, 1], [-1, 1]], 3, 2, set(), False, "a unit where the description has none: (2, 0)"),
    ([[0, 1], [0, 1], [0, 1]], 3, 2, {(1, 1)}, False, "empty where the description has a unit: (1, 1)"),
    ([[0, 1], [0, 1], [-1, -1]], 2, 2, set(), True, "the top 1 of its 3 rows bare"),
    ([[0, 1], [0, 1], [-1, 1]], 2, 2, set(), False, "the description's grid is 3 x 2"),
    ([[0, 1, 1], [0, 1, 1]], 2, 2, set(), False, "the description's grid is 2 x 3"),
])
def test_units_left_empty_are_held_to_the_description(core, rows, cols, found, ok, says):
    line = check_layout.Gaps.of_core(core).judge(_grid(rows, cols, found), found, "units")
    assert line.ok is ok and says in line.text


@needs("magic")
def test_a_converter_whose_capacitors_leave_a_column_short_passes_its_units(converter, tmp_path):
    twelve = replace(converter, "cfly", 12)
    tcl.build(sc2to1.unit_cell(twelve), tmp_path)
    tcl.build(sc2to1.caps_cell(twelve, sc2to1.unit_cell(twelve)), tmp_path)
    gds = tmp_path / "sc2to1_caps.gds"
    gaps = check_layout.Gaps.of_core(twelve.array_params().core)
    found = {line.invariant: line for line in check_layout.check(gds, 500, matched=False, gaps=gaps)}
    assert found["units"].ok and "32 capm shapes" in found["units"].text and "3 positions empty" in found["units"].text
    assert found["guard ring"].ok
    strict = {line.invariant: line for line in check_layout.check(gds, 500, matched=False)}
    assert strict["units"].ok is False
    fewer = check_layout.Gaps.of_core(replace(converter, "cfly", 13).array_params().core)
    assert check_layout.check(gds, 500, matched=False, gaps=fewer)[0].ok is False


@needs("signoff")
def test_crossing_configuration_names_the_four_extremes_and_is_valid():
    import tomllib
    path = ROOT / "signoff" / "sc2to1_cross.toml"
    corners = {(c["process"], c["vdd"], c["temp"]) for c in tomllib.loads(path.read_text())["corner"]}
    assert corners == {("ss", 1.98, 125), ("ff", 1.62, -40), ("ff", 1.98, 125), ("ss", 1.98, -40)}
    run = subprocess.run(["signoff", "validate", "signoff/sc2to1_cross.toml"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
