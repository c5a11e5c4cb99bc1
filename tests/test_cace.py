import dataclasses
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import yaml

from rimtile import cace
from rimtile.design import load_design

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "cace"
CASES = ROOT / "tests" / "cases" / "cace"
SCDAC9 = load_design(ROOT / "designs" / "scdac9.py")
LIMITS = ROOT / "signoff" / "scdac9.limits.toml"
CONFIG = ROOT / "signoff" / "scdac9.toml"


def scdac9_plan():
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    return cace.plan(SCDAC9, ROOT, limits, benches, rows)


def rows_of(params):
    return {r.name: (p.name, r) for p in params for r in p.rows}


def sheet_of(params):
    return cace.datasheet(SCDAC9, params, tomllib.loads(LIMITS.read_text()), "..", "netlist")


# the plan

def test_every_locked_row_has_a_parameter():
    locked = [r["name"] for r in tomllib.loads(LIMITS.read_text())["spec"]]
    rows = rows_of(scdac9_plan())
    assert {name: rows[name][0] for name in locked} == {
        "unit_weight_spread": "weights", "settling_error": "settle", "inl": "inl", "inl_mismatch": "inl_mismatch",
        "sndr": "weights", "current": "power", "area": "area", "spur": "weights"}


def test_a_row_whose_deck_takes_other_cells_says_so():
    parameter, row = rows_of(scdac9_plan())["input_common_mode"]
    assert parameter == "" and "scdac9_array" in row.reason and "scdac9_switch" in row.reason


def test_a_row_without_its_bench_is_a_reason():
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    benches = [b for b in benches if b["name"] != "power"]
    parameter, row = rows_of(cace.plan(SCDAC9, ROOT, limits, benches, rows))["current"]
    assert parameter == "" and "no bench power" in row.reason


def test_a_variant_runs_only_its_area():
    """The decks instantiate scdac9 by name, so a design of another name gets the area alone."""
    mine = dataclasses.replace(SCDAC9, name="mine")
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    rows = [dict(r, figure="mine.area_um2") if r["name"] == "area" else r for r in rows]
    params = cace.plan(mine, ROOT, limits, benches, rows)
    assert [p.name for p in params if p.name] == ["area"]
    reasons = rows_of(params)
    assert "instantiates scdac9, and CACE simulates the slice's extracted netlist mine" in reasons["sndr"][1].reason
    assert "instantiates scdac9," in reasons["settling_error"][1].reason


def test_mismatch_rows_run_their_samples_at_the_typical_corner():
    params = {p.name: p for p in scdac9_plan()}
    assert params["inl_mismatch"].samples == 30 and params["inl"].samples == 0
    conditions = sheet_of(list(params.values()))["parameters"]["inl_mismatch"]["conditions"]
    assert conditions["corner"]["enumerate"] == ["tt"] and conditions["mismatch"]["enumerate"] == [1]
    assert conditions["seed"]["enumerate"] == list(range(1, 31))


def test_stretch_rows_keep_their_limit_in_cace():
    """CACE checks a limit only where fail is true, so a stretch row keeps it and is named."""
    spec = sheet_of(scdac9_plan())["parameters"]["weights"]["spec"]
    assert spec["spur"]["maximum"] == {"value": -110} and spec["spur"]["display"] == "spur (stretch)"
    assert spec["sndr"]["minimum"] == {"value": 72} and spec["spread"]["maximum"] == {"value": 2000}


def test_corners_are_described_with_their_conditions():
    sheet = sheet_of(scdac9_plan())
    words = sheet["default_conditions"]["corner"]["description"]
    assert "ss_hot: ss, 1.62 V, 125 C, passives high" in words and "ff_cold: ff, 1.98 V, -40 C, passives low" in words
    assert "input_common_mode" in sheet["description"]
    assert set(sheet["pins"]) == {"TOP", "VREFP", "VREFN", "PH1", "PH2", "VDD", "VSS"} | {f"D{i}" for i in range(9)}


def test_units_take_cace_prefixes():
    """CACE scales a limit by its unit's prefix, so each figure is echoed scaled the same way."""
    assert cace.cace_unit("uA") == ("µA", pytest.approx(1e-6))
    assert cace.cace_unit("us") == ("µs", pytest.approx(1e-6))
    assert cace.cace_unit("um2") == ("µm²", pytest.approx(1e-12))
    assert cace.cace_unit("% of full scale") == ("ppm", 0.01)
    assert cace.cace_unit("dBFS") == ("dBFS", 1.0)
    assert (cace.cace_limit(0.05, "% of full scale"), cace.cace_limit(20, "uA"), cace.cace_limit(-110, "dBFS")) == \
        (500, 20, -110)


def test_limits_and_figures_use_one_unit():
    params = {p.name: p for p in scdac9_plan()}
    assert params["power"].echo["i_total_ua"] == ("i_total_ua", pytest.approx(1e-6))
    assert params["settle"].echo["error_pct_fs"] == ("error_pct_fs", 0.01)
    assert params["settle"].echo["vdd"] == ("cace_vdd", 1.0) and params["weights"].echo["temp"] == ("cace_temp", 1.0)


def test_tolerances_are_tighter_than_a_factor_of_two_and_the_step_between_corners():
    rows = rows_of(scdac9_plan())
    assert rows["current"][1].ratio == cace.DECK_RATIO < 9.636 / 8.861
    assert rows["unit_weight_spread"][1].ratio == cace.SPREAD_RATIO < 0.013774 / 0.011968
    assert rows["sndr"][1].db == cace.LOOP_DB < 10 * np.log10(2)


# the files CACE reads

def test_deck_body_drops_title_and_end():
    body = cace.deck_body("title line\nv1 a 0 1\n.include $ROOT/x.sp\n.end\n\n", Path("/p"))
    assert body == "v1 a 0 1\n.include /p/x.sp\n"


def test_deck_without_end_is_refused():
    with pytest.raises(cace.CaceError, match=".end"):
        cace.deck_body("title\nv1 a 0 1\n", Path("/p"))


def test_deck_cells():
    assert cace.deck_cells("t\nxdut a b scdac9\nXa 1 2 cell w=1\nvx x 0 1\n") == {"scdac9", "cell"}


def test_corner_header_names_the_passives():
    ss = next(c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == "ss_hot")
    text = cace.corner_header(ss, None)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".param vdd=1.62" in text and ".temp 125" in text and "MC_MM_SWITCH" not in text
    assert ".csparam cace_vdd={vdd}" in text and ".csparam cace_temp=125" in text
    crossed = cace.corner_header(dict(ss, cap="low"), None)
    assert "res_high__cap_low.spice" in crossed and "parameters_cap_low.spice" in crossed
    with pytest.raises(cace.CaceError, match="res_high__cap_nom"):
        cace.corner_header(dict(ss, cap="nom"), None)
    with pytest.raises(cace.CaceError, match="unknown corner"):
        cace.corner_header(dict(ss, process="nokit"), None)


def test_template_includes_the_deck_and_echoes_scaled_figures():
    params = {p.name: p for p in scdac9_plan()}
    text = cace.template(params["power"], SCDAC9)
    assert "CACE\\{templates\\}/decks/power.spice" in text and "CACE\\{corner\\}" in text
    assert "let cace_0 = i_total_ua * 1e-06" in text and "$&cace_2" in text
    assert "> CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data" in text


def built_views():
    build = ROOT / "build" / "scdac9"
    netlist = ROOT / "build" / "extracted" / "scdac9.spice"
    if not netlist.is_file() or not (build / "scdac9.mag").is_file():
        pytest.fail("the built views are missing: run make first")
    return build, netlist


def test_cace_reads_the_written_datasheet(tmp_path):
    from cace.parameter.parameter_manager import ParameterManager  # noqa: F401, CACE's own import order
    from cace.common.cace_read import cace_read_yaml
    build, netlist = built_views()
    out = tmp_path / "cace"
    (out / "runs" / "RUN_earlier").mkdir(parents=True)
    cace.write(SCDAC9, str(ROOT / "designs" / "scdac9.py"), ROOT, out, LIMITS, CONFIG, build, netlist)
    sheet = cace_read_yaml(str(out / "scdac9.yaml"))
    assert sheet is not None
    assert set(sheet["parameters"]) == {"weights", "settle", "inl", "inl_mismatch", "power", "area"}
    for name in ("weights", "settle", "inl", "inl_mismatch", "power"):
        assert (out / "templates" / f"{name}.sch").is_file() and (out / "templates" / "decks" / f"{name}.spice").is_file()
    assert (out / "netlist" / "pex" / "scdac9.spice").read_bytes() == netlist.read_bytes()
    assert (out / sheet["paths"]["schematic"] / "scdac9.sch").is_file()
    assert "designs/scdac9.py" in (out / "scripts" / "inl.py").read_text()
    assert not (out / "runs").exists()          # an earlier run cannot be read as this one's


def test_a_netlist_older_than_the_layout_is_refused(tmp_path):
    build, netlist = built_views()
    views = tmp_path / "views"
    shutil.copytree(build, views, ignore=shutil.ignore_patterns("cace", "datasheet", "*.gds*"))
    old = tmp_path / "old.spice"
    shutil.copy(netlist, old)
    newer = old.stat().st_mtime + 10
    import os
    os.utime(views / "scdac9_array.mag", (newer, newer))
    with pytest.raises(cace.CaceError, match="older than scdac9_array.mag"):
        cace.write(SCDAC9, str(ROOT / "designs" / "scdac9.py"), ROOT, tmp_path / "cace", LIMITS, CONFIG, views, old)


# reading CACE's run back

def test_agreement_within_a_ratio_either_way():
    for a, b in ((1.01, 1.0), (1.0, 1.01)):
        assert cace.agree(a, b, 1.01)
    for a, b in ((1.0102, 1.0), (1.0, 1.0102), (2.0, 1.0), (1.0, 2.0)):
        assert not cace.agree(a, b, 1.01)


def test_agreement_in_decibels():
    """A factor of 2 in a power ratio is 3 dB."""
    for a, b in ((80.0, 77.5), (77.5, 80.0)):
        assert cace.agree(a, b, 0, 2.5)
    for a, b in ((80.0, 77.4), (77.4, 80.0), (-120.0, -123.0)):
        assert not cace.agree(a, b, 0, 2.5)


def test_zero_agrees_only_with_zero():
    assert cace.agree(0.0, 0.0, 1.01)
    assert not cace.agree(0.0, 1e-9, 1.01) and not cace.agree(1e-9, 0.0, 1.01)
    assert not cace.agree(-1.0, 1.0, 1.01)


def copy_case(tmp_path, selection=cace.Selection()) -> tuple[Path, Path]:
    """The recorded run and sign-off table, with a short stand-in for the slice's netlist on both
    sides and the description `rimtile cace` writes for the selection."""
    out = tmp_path / "cace"
    shutil.copytree(FIXTURES / "cace", out)
    signoff = tmp_path / "signoff"
    shutil.copytree(FIXTURES / "signoff", signoff)
    put_slice(out, signoff)
    put_description(out, selection)
    return out, signoff


def put_description(out: Path, selection=cace.Selection()):
    sheet = cace.datasheet(SCDAC9, scdac9_plan(), tomllib.loads(LIMITS.read_text()), "..", "netlist",
                           selection=selection)
    (out / "scdac9.yaml").write_text(yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))


def narrow_run(out: Path, corner: str = "tt", seed: int = 1):
    """The recorded run cut to what CACE makes at one corner and one sample."""
    for csv_path in run_of(out).glob("parameters/*/simulation_summary.csv"):
        lines = csv_path.read_text().splitlines()
        header = lines[0].split(",")
        column, wanted = ("seed", str(seed)) if "seed" in header else ("corner", corner)
        kept = [line for line in lines[1:] if line.split(",")[header.index(column)] == wanted]
        csv_path.write_text("\n".join([lines[0], *kept]) + "\n")


def put_slice(out: Path, signoff: Path):
    for path in (out / "netlist" / "pex" / "scdac9.spice", signoff / "spec" / "settle" / "tt" / "cells.spice"):
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "slice.spice", path)


def result(out, signoff):
    return cace.read_result(SCDAC9, ROOT, out, LIMITS, CONFIG, signoff)


def run_of(out: Path) -> Path:
    return next(out.glob("runs/RUN_*"))


def replace_in(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def disagreeing(out, signoff):
    return [(c.row, c.figure, c.corner, c.sample) for c in result(out, signoff).comparisons if not c.agrees]


def test_the_recorded_run_agrees_with_the_signoff_run(tmp_path):
    out, signoff = copy_case(tmp_path)
    r = result(out, signoff)
    assert r.same_netlist and r.comparisons and all(c.agrees for c in r.comparisons)
    figures = {(c.row, c.figure, c.corner, c.sample) for c in r.comparisons}
    assert ("settling_error", "error_10ns_pct", "ss_hot", 0) in figures
    assert ("inl_mismatch", "inl_pct_fs", "tt", 30) in figures
    assert ("area", "area", "", 0) in figures
    assert len([c for c in r.comparisons if c.row == "inl_mismatch"]) == 31


def test_a_doubled_figure_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(run_of(out) / "parameters" / "power" / "simulation_summary.csv", "9.636e-06", "1.927e-05")
    assert disagreeing(out, signoff) == [("current", "i_total_ua", "tt", 0)]


def test_a_figure_one_percent_off_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(run_of(out) / "parameters" / "inl" / "simulation_summary.csv", "1.413e-05", "1.428e-05")
    assert disagreeing(out, signoff) == [("inl", "inl_pct_fs", "ss_hot", 0)]


def test_a_figure_the_signoff_run_lacks_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    values = signoff / "spec" / "values.csv"
    values.write_text("\n".join(l for l in values.read_text().splitlines() if not l.startswith("inl,ss_hot")) + "\n")
    bad = [c for c in result(out, signoff).comparisons if not c.agrees]
    assert [(c.row, c.corner, c.signoff) for c in bad] == [("inl", "ss_hot", None)]


def test_settling_compares_its_ten_nanosecond_error(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(signoff / "spec" / "settle" / "tt" / "run.log", "error_10ns_pct = 6.62947436e-05",
               "error_10ns_pct = 1.32589487e-04")
    assert disagreeing(out, signoff) == [("settling_error", "error_10ns_pct", "tt", 0)]


def swap_corners(csv_path: Path, a: str, b: str):
    text = csv_path.read_text().replace(f",{a},", ",@,").replace(f",{b},", f",{a},").replace(",@,", f",{b},")
    csv_path.write_text(text)


@pytest.mark.parametrize("a, b", [("tt", "ff_cold"), ("ss_hot", "ff_cold"), ("tt", "ss_hot")])
def test_a_run_folder_that_simulated_another_corner_fails(tmp_path, a, b):
    """Two runs' conditions swapped: each run's echoed supply and temperature no longer fit the
    corner its conditions name."""
    out, signoff = copy_case(tmp_path)
    folder = run_of(out) / "parameters" / "power"
    first, second = (folder / f"run_{['tt', 'ss_hot', 'ff_cold'].index(c)}" / "conditions.yaml" for c in (a, b))
    text_a, text_b = first.read_text(), second.read_text()
    first.write_text(text_b)
    second.write_text(text_a)
    with pytest.raises(cace.CaceError, match="simulated at vdd"):
        result(out, signoff)


@pytest.mark.parametrize("a, b", [("tt", "ff_cold"), ("ss_hot", "ff_cold"), ("tt", "ss_hot")])
def test_swapped_corners_of_the_figures_fail_the_comparison(tmp_path, a, b):
    """The tolerances sit under the step between corners: swap two corners' figures of every
    deck and some comparison fails for every pair."""
    out, signoff = copy_case(tmp_path)
    csv_path = run_of(out) / "parameters" / "inl" / "simulation_summary.csv"
    rows = csv_path.read_text().splitlines()
    header, body = rows[0], rows[1:]
    index = {line.split(",")[1]: i for i, line in enumerate(body)}
    cells_a, cells_b = body[index[a]].split(","), body[index[b]].split(",")
    column = header.split(",").index("inl_pct_fs")
    cells_a[column], cells_b[column] = cells_b[column], cells_a[column]
    body[index[a]], body[index[b]] = ",".join(cells_a), ",".join(cells_b)
    csv_path.write_text("\n".join([header] + body) + "\n")
    assert {(row, corner) for row, _, corner, _ in disagreeing(out, signoff)} == {("inl", a), ("inl", b)}


def test_a_sample_run_without_mismatch_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(run_of(out) / "parameters" / "inl_mismatch" / "run_07" / "conditions.yaml", "mismatch: '1'",
               "mismatch: '0'")
    with pytest.raises(cace.CaceError, match="mismatch switch 0 in a run with samples"):
        result(out, signoff)


def test_each_sample_is_compared_with_its_own(tmp_path):
    """Seeds 15 and 24 swapped (the least and the largest INL): both comparisons fail, the worst
    of the thirty still agrees."""
    out, signoff = copy_case(tmp_path)
    folder = run_of(out) / "parameters" / "inl_mismatch"
    first, second = folder / "run_14" / "conditions.yaml", folder / "run_23" / "conditions.yaml"
    text_a, text_b = first.read_text(), second.read_text()
    first.write_text(text_a.replace("seed: '15'", "seed: '24'"))
    second.write_text(text_b.replace("seed: '24'", "seed: '15'"))
    assert disagreeing(out, signoff) == [("inl_mismatch", "inl_pct_fs", "tt", 15), ("inl_mismatch", "inl_pct_fs", "tt", 24),
                                         ("inl_composition_mismatch", "composition_pct_fs", "tt", 15),
                                         ("inl_composition_mismatch", "composition_pct_fs", "tt", 24)]


def test_another_netlist_in_the_signoff_run_is_named(tmp_path, capsys):
    out, signoff = copy_case(tmp_path)
    cells = next(signoff.glob("spec/*/*/cells.spice"))
    replace_in(cells, " w=0.84 ", " w=0.85 ")
    assert result(out, signoff).same_netlist is False
    assert cace.main_compare(SCDAC9, ROOT, out, LIMITS, CONFIG, signoff) == 1
    assert "another netlist" in capsys.readouterr().err


def test_a_signoff_run_without_its_cells_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    for cells in signoff.glob("spec/*/*/cells.spice"):
        cells.unlink()
    with pytest.raises(cace.CaceError, match="shows which netlist"):
        result(out, signoff)


@pytest.mark.parametrize("part, old, new, match", [
    ("summary.md", "Pass ✅", "Error ❗", "Error"),
    ("summary.md", "Pass ✅", "Maybe", "unknown status"),
    ("summary.md", "| ngspice ", "", "cells under a header"),
    ("parameters/inl/simulation_summary.csv", "1.628e-05", "n/a", "not a number"),
])
def test_an_unreadable_or_failed_run_stops_the_reading(tmp_path, part, old, new, match):
    out, signoff = copy_case(tmp_path)
    replace_in(run_of(out) / part, old, new)
    with pytest.raises(cace.CaceError, match=match):
        result(out, signoff)


def test_a_stretch_row_cace_failed_is_still_read(tmp_path):
    out, signoff = copy_case(tmp_path)
    summary = run_of(out) / "summary.md"
    line = next(l for l in summary.read_text().splitlines() if l.startswith("| spur (stretch)"))
    replace_in(summary, line, line.replace("Pass ✅", "Fail ❌"))
    assert all(c.agrees for c in result(out, signoff).comparisons)


def test_a_run_without_its_conditions_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    (run_of(out) / "parameters" / "settle" / "run_1" / "conditions.yaml").unlink()
    with pytest.raises(cace.CaceError, match="conditions.yaml"):
        result(out, signoff)


def test_a_missing_run_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    shutil.rmtree(out / "runs")
    with pytest.raises(cace.CaceError, match="no CACE run"):
        result(out, signoff)


def test_a_missing_signoff_table_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    (signoff / "spec" / "values.csv").unlink()
    with pytest.raises(cace.CaceError, match="sign-off's figures"):
        result(out, signoff)


def test_compare_exits_one_on_a_difference(tmp_path, capsys):
    out, signoff = copy_case(tmp_path)
    assert cace.main_compare(SCDAC9, ROOT, out, LIMITS, CONFIG, signoff) == 0
    replace_in(run_of(out) / "parameters" / "weights" / "simulation_summary.csv", "80.000", "76.800")
    assert cace.main_compare(SCDAC9, ROOT, out, LIMITS, CONFIG, signoff) == 1
    assert "DIFFER" in capsys.readouterr().out


# the scripts CACE runs after each simulation

def test_weights_script_on_equal_weights_gives_the_ideal_loop():
    """Equal weights have no spread, and the loop's SNDR is then the ideal DAC's (80.3 dB, the
    loop bench's test); the spur sets do not depend on the weights."""
    results = {f"w{i}": [200e-15] for i in range(9)}
    out = cace.post_weights(str(ROOT / "designs" / "scdac9.py"), results, {})
    assert out["spread"][0] == pytest.approx(0, abs=1e-12)
    assert (out["sndr"], out["spur"]) == ([80.3], [-127.5])


def test_weights_script_needs_every_weight():
    results = {f"w{i}": [200e-15] for i in range(8)}
    with pytest.raises(cace.CaceError, match="w8"):
        cace.post_weights(str(ROOT / "designs" / "scdac9.py"), results, {})


def charges_file(folder: Path, q: np.ndarray):
    lines = ["Index   charge", "-" * 20] + [f"{i}\t{v:.12e}" for i, v in enumerate(q.ravel())]
    (folder / "inl_charges.txt").write_text("\n".join(lines) + "\n")


def test_inl_script_reads_the_run_folder(tmp_path):
    alone = np.full(9, 1e-13)
    alone[4] += 1e-16
    checked = [8e-13 + 1e-16, 4e-13 + 1e-18]     # code 8 at pointer 0 as composed, code 4 at pointer 8 off by 1 aC
    charges_file(tmp_path, np.concatenate([[0.0], alone, checked]))
    out = cace.post_inl(str(ROOT / "designs" / "scdac9.py"), {}, {"simpath": str(tmp_path)})
    assert out["composition_pct_fs"][0] == pytest.approx(1e-18 / 8e-13, rel=1e-3)
    # worst at pointer 4, code 1: 7/8 of the extra 0.1 fC off the line, over a full scale of 0.8001 pC
    hand = 100 * 0.875e-16 / 8.001e-13
    assert out["inl_pct_fs"][0] == pytest.approx(hand * 0.01, rel=1e-6)
    assert out["inl_in_percent"][0] == pytest.approx(hand, rel=1e-6)
    with pytest.raises(cace.CaceError, match="folder"):
        cace.post_inl(str(ROOT / "designs" / "scdac9.py"), {}, {})


def test_inl_script_refuses_an_index_vector(tmp_path):
    """An aborted transient leaves 0, 1, 2 ... in the file, a perfectly linear table."""
    charges_file(tmp_path, np.arange(12.0))
    with pytest.raises(cace.CaceError, match="under 1 nC"):
        cace.post_inl(str(ROOT / "designs" / "scdac9.py"), {}, {"simpath": str(tmp_path)})


# the corners and samples CACE is given

def test_a_selection_narrows_the_description():
    sheet = cace.datasheet(SCDAC9, scdac9_plan(), tomllib.loads(LIMITS.read_text()), "..", "netlist",
                           selection=cace.Selection.parse("tt", 1))
    corner = sheet["default_conditions"]["corner"]
    assert corner["enumerate"] == ["tt"] and "ss_hot" not in corner["description"]
    assert sheet["parameters"]["inl_mismatch"]["conditions"]["seed"]["enumerate"] == [1]


def test_every_corner_and_sample_without_a_selection():
    sheet = sheet_of(scdac9_plan())
    assert sheet["default_conditions"]["corner"]["enumerate"] == ["tt", "ss_hot", "ff_cold"]
    assert sheet["parameters"]["inl_mismatch"]["conditions"]["seed"]["enumerate"] == list(range(1, 31))


@pytest.mark.parametrize("corners, samples, match", [("tt,cold", 1, "cold are not in the limits"),
                                                     ("tt", 0, "at least one sample")])
def test_a_selection_outside_the_specification_is_refused(corners, samples, match):
    with pytest.raises(cace.CaceError, match=match):
        cace.Selection.parse(corners, samples).corners_of(tomllib.loads(LIMITS.read_text()))


def test_a_narrowed_run_is_held_to_the_signoff_where_it_ran(tmp_path):
    out, signoff = copy_case(tmp_path, cace.Selection.parse("tt", 1))
    narrow_run(out)
    r = result(out, signoff)
    assert r.comparisons and all(c.agrees for c in r.comparisons)
    assert {c.corner for c in r.comparisons} == {"tt", ""}
    assert {c.sample for c in r.comparisons} == {0, 1}
    worst = next(c for c in r.comparisons if c.figure.startswith("worst of"))
    assert worst.figure == "worst of 1 and 1 samples" and worst.signoff == pytest.approx(0.015702, rel=1e-3)


def test_a_run_the_narrowed_description_asked_for_and_cace_lacks_fails(tmp_path):
    out, signoff = copy_case(tmp_path, cace.Selection.parse("tt", 1))
    narrow_run(out)
    csv_path = run_of(out) / "parameters" / "power" / "simulation_summary.csv"
    csv_path.write_text(csv_path.read_text().splitlines()[0] + "\n")
    with pytest.raises(cace.CaceError, match="is empty"):
        result(out, signoff)
    out, signoff = copy_case(tmp_path / "b", cace.Selection.parse("tt", 1))
    narrow_run(out, corner="ss_hot", seed=2)
    bad = {(c.row, c.corner, c.sample) for c in result(out, signoff).comparisons if c.cace is None}
    assert ("current", "tt", 0) in bad and ("inl_mismatch", "tt", 1) in bad


def test_a_description_that_cannot_be_read_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    (out / "scdac9.yaml").unlink()
    with pytest.raises(cace.CaceError, match="corners CACE was given"):
        result(out, signoff)
