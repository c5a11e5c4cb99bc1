import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rimtile import cace
from rimtile.description import load_design

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "cace"
SCDAC9 = load_design(ROOT / "designs" / "scdac9.py")
LIMITS = ROOT / "signoff" / "scdac9.limits.toml"
CONFIG = ROOT / "signoff" / "scdac9.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def scdac9_plan():
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    return cace.plan(SCDAC9, ROOT, limits, benches, rows)


def rows_of(params):
    return {r.name: (p.name, r) for p in params for r in p.rows}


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


def test_a_unit_cace_cannot_read_is_a_reason():
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    rows = [dict(r, unit="furlongs") if r["name"] == "current" else r for r in rows]
    parameter, row = rows_of(cace.plan(SCDAC9, ROOT, limits, benches, rows))["current"]
    assert parameter == "" and "furlongs" in row.reason


def test_a_row_without_its_bench_is_a_reason():
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    benches = [b for b in benches if b["name"] != "power"]
    parameter, row = rows_of(cace.plan(SCDAC9, ROOT, limits, benches, rows))["current"]
    assert parameter == "" and "no bench power" in row.reason


def test_mismatch_rows_run_their_samples_at_the_typical_corner():
    params = {p.name: p for p in scdac9_plan()}
    assert params["inl_mismatch"].samples == 30 and params["inl"].samples == 0
    sheet = cace.datasheet(SCDAC9, list(params.values()), tomllib.loads(LIMITS.read_text()), "..", "netlist")
    conditions = sheet["parameters"]["inl_mismatch"]["conditions"]
    assert conditions["corner"]["enumerate"] == ["tt"] and conditions["mismatch"]["enumerate"] == [1]
    assert conditions["seed"]["enumerate"] == list(range(1, 31))


def test_stretch_rows_do_not_fail_in_cace():
    params = scdac9_plan()
    sheet = cace.datasheet(SCDAC9, params, tomllib.loads(LIMITS.read_text()), "..", "netlist")
    spec = sheet["parameters"]["weights"]["spec"]
    assert spec["spur"]["maximum"] == {"value": -110, "fail": False}
    assert spec["sndr"]["minimum"] == {"value": 72}


def test_limits_and_figures_use_one_unit():
    """CACE scales a limit by its unit's prefix, so the echoed figure is scaled the same way."""
    params = {p.name: p for p in scdac9_plan()}
    assert params["power"].echo["i_total_ua"] == ("i_total_ua", 1e-6)
    assert params["settle"].echo["error_pct_fs"] == ("error_pct_fs", 0.01)
    from cace.common.spiceunits import spice_unit_convert
    for printed, (unit, scale) in cace.UNITS.items():
        assert float(spice_unit_convert((unit, "3"))) == pytest.approx(3 * scale), printed


# the files CACE reads

def test_deck_body_drops_title_and_end():
    body = cace.deck_body("title line\nv1 a 0 1\n.include $ROOT/x.sp\n.end\n\n", Path("/p"))
    assert body == "v1 a 0 1\n.include /p/x.sp\n"


def test_deck_without_end_is_refused():
    with pytest.raises(cace.CaceError, match=".end"):
        cace.deck_body("title\nv1 a 0 1\n", Path("/p"))


def test_deck_cells():
    assert cace.deck_cells("t\nxdut a b scdac9\nXa 1 2 cell w=1\nvx x 0 1\n") == {"scdac9", "cell"}


def test_corner_header_pairs_the_passives():
    ss = next(c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == "ss_hot")
    text = cace.corner_header(ss, None)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".param vdd=1.62" in text and ".temp 125" in text and "MC_MM_SWITCH" not in text
    with pytest.raises(cace.CaceError, match="pairs res and cap"):
        cace.corner_header(dict(ss, cap="low"), None)
    with pytest.raises(cace.CaceError, match="unknown corner"):
        cace.corner_header(dict(ss, process="nokit"), None)


def test_template_includes_the_deck_and_echoes_scaled_figures():
    params = {p.name: p for p in scdac9_plan()}
    text = cace.template(params["power"], SCDAC9)
    assert "CACE\\{templates\\}/decks/power.spice" in text and "CACE\\{corner\\}" in text
    assert "let cace_0 = i_total_ua * 1e-06" in text
    assert "> CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data" in text


def test_cace_reads_the_written_datasheet(tmp_path):
    from cace.parameter.parameter_manager import ParameterManager   # CACE's own import order
    from cace.common.cace_read import cace_read_yaml
    build = ROOT / "build" / "scdac9"
    netlist = ROOT / "build" / "extracted" / "scdac9.spice"
    if not netlist.is_file():
        pytest.fail("build/extracted/scdac9.spice is missing: run make first")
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


# reading CACE's run back

def test_agreement_is_within_a_factor_of_one_and_a_half_either_way():
    for a, b in ((1.5, 1.0), (1.0, 1.5)):
        assert cace.agree(a, b, "uA")
    for a, b in ((1.51, 1.0), (1.0, 1.51), (2.0, 1.0), (1.0, 2.0)):
        assert not cace.agree(a, b, "uA")


def test_agreement_in_decibels_is_within_four():
    for a, b in ((80.0, 76.0), (76.0, 80.0)):
        assert cace.agree(a, b, "dB")
    for a, b in ((80.0, 75.9), (75.9, 80.0), (-120.0, -126.1)):
        assert not cace.agree(a, b, "dBFS" if a < 0 else "dB")


def test_zero_agrees_only_with_zero():
    assert cace.agree(0.0, 0.0, "%")
    assert not cace.agree(0.0, 1e-9, "%") and not cace.agree(1e-9, 0.0, "%")
    assert not cace.agree(-1.0, 1.0, "%")


@pytest.mark.parametrize("values, limit, expect", [([1.0, 3.0], {"max": 5}, 3.0), ([3.0, 1.0], {"max": 5}, 3.0),
                                                   ([1.0, 3.0], {"min": 0}, 1.0), ([3.0, 1.0], {"min": 0}, 1.0)])
def test_worst_in_either_order(values, limit, expect):
    row = cace.Row("r", "b.f", "%", limit)
    assert cace.worst([cace.Figure("r", "tt", v) for v in values], row).value == expect


def copy_case(tmp_path) -> tuple[Path, Path]:
    out = tmp_path / "cace"
    shutil.copytree(FIXTURES / "cace", out)
    signoff = tmp_path / "signoff"
    shutil.copytree(FIXTURES / "signoff", signoff)
    return out, signoff


def result(out, signoff):
    return cace.read_result(SCDAC9, ROOT, out, LIMITS, CONFIG, signoff)


def test_the_recorded_run_agrees_with_the_signoff_run(tmp_path):
    out, signoff = copy_case(tmp_path)
    r = result(out, signoff)
    assert r.comparisons and all(c.agrees for c in r.comparisons)
    figures = {(c.row, c.figure, c.corner, c.sample) for c in r.comparisons}
    assert ("settling_error", "error_10ns_pct", "ss_hot", 0) in figures
    assert ("inl_mismatch", "inl_pct_fs", "tt", 30) in figures
    assert ("area", "area", "", 0) in figures


def replace_in(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_a_doubled_figure_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    csv_path = next(out.glob("runs/RUN_*/parameters/power/simulation_summary.csv"))
    replace_in(csv_path, "9.636e-06", "1.927e-05")
    bad = [c for c in result(out, signoff).comparisons if not c.agrees]
    assert [(c.row, c.corner) for c in bad] == [("current", "tt")]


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
    bad = [c for c in result(out, signoff).comparisons if not c.agrees]
    assert [(c.figure, c.corner) for c in bad] == [("error_10ns_pct", "tt")]


def test_a_parameter_cace_could_not_run_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    summary = next(out.glob("runs/RUN_*/summary.md"))
    replace_in(summary, "Pass ✅", "Error ❗")
    with pytest.raises(cace.CaceError, match="Error"):
        result(out, signoff)


def test_an_unknown_status_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(next(out.glob("runs/RUN_*/summary.md")), "Pass ✅", "Maybe")
    with pytest.raises(cace.CaceError, match="unknown status"):
        result(out, signoff)


def test_a_garbled_summary_line_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(next(out.glob("runs/RUN_*/summary.md")), "| ngspice ", "")
    with pytest.raises(cace.CaceError, match="cells under a header"):
        result(out, signoff)


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    out, signoff = copy_case(tmp_path)
    replace_in(next(out.glob("runs/RUN_*/parameters/inl/simulation_summary.csv")), "2.246e-05", "n/a")
    with pytest.raises(cace.CaceError, match="not a number"):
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
    replace_in(next(out.glob("runs/RUN_*/parameters/weights/simulation_summary.csv")), "80.000", "74.000")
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


def test_inl_script_reads_the_run_folder(tmp_path):
    q = np.outer(np.ones(9), np.arange(9.0)) * 1e-13
    q[3, 4] += 1e-16                               # 0.0125 % of the 0.8 pC full scale
    lines = ["Index   charge", "-" * 20] + [f"{i}\t{v:.12e}" for i, v in enumerate(q.ravel())]
    (tmp_path / "inl_charges.txt").write_text("\n".join(lines) + "\n")
    out = cace.post_inl(str(ROOT / "designs" / "scdac9.py"), {}, {"simpath": str(tmp_path)})
    assert out["inl_pct_fs"][0] == pytest.approx(0.0125 * 0.01, rel=1e-6)
    with pytest.raises(cace.CaceError, match="folder"):
        cace.post_inl(str(ROOT / "designs" / "scdac9.py"), {}, {})


def test_a_variant_runs_only_its_area(tmp_path):
    """The decks instantiate scdac9 by name, so a design of another name gets the area alone."""
    import dataclasses
    mine = dataclasses.replace(SCDAC9, name="mine")
    limits, benches, rows = cace.read_config(CONFIG, LIMITS)
    rows = [dict(r, figure="mine.area_um2") if r["name"] == "area" else r for r in rows]
    params = cace.plan(mine, ROOT, limits, benches, rows)
    assert [p.name for p in params if p.name] == ["area"]
    reasons = rows_of(params)
    assert "instantiates scdac9, not mine" in reasons["sndr"][1].reason
    assert "instantiates scdac9" in reasons["settling_error"][1].reason
