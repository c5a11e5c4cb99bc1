"""A design of one's own: the name from the description, the refusal of another NAME, and the
sign-off configuration written for a design the project has none for."""
import dataclasses
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import needs

from rimtile import variant
from rimtile.design import load_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "designs"


def make(*args):
    return subprocess.run(["make", "-n", *args], cwd=ROOT, capture_output=True, text=True)


def test_make_takes_the_name_from_the_description():
    run = make("views", "DESIGN=tests/cases/designs/c100.py")
    assert run.returncode == 0, run.stderr
    assert "--out build/c100" in run.stdout
    assert "variant-config tests/cases/designs/c100.py --out build/c100" in run.stdout
    assert "extract build/c100/c100.toml c100" in run.stdout
    assert "scdac9" not in run.stdout


def test_default_design_keeps_its_own_configuration():
    run = make("test")
    assert run.returncode == 0, run.stderr
    assert "signoff run signoff/scdac9.toml" in run.stdout
    assert "variant-config" not in run.stdout
    assert "check-layout build/scdac9/scdac9.gds --design designs/scdac9.py" in run.stdout


def test_a_name_other_than_the_descriptions_is_refused():
    run = make("views", "DESIGN=tests/cases/designs/c100.py", "NAME=scdac9")
    assert run.returncode != 0
    assert "NAME=scdac9 is not the name of tests/cases/designs/c100.py, which is c100" in run.stderr
    assert "rimtile build" not in run.stdout


def test_a_garbled_or_missing_design_stops_make(tmp_path):
    bad = tmp_path / "bad.py"
    bad.write_text("from rimtile.description import Description\nDESIGN = Description(\n")
    run = make("views", f"DESIGN={bad}")
    assert run.returncode != 0 and "does not run (line 2)" in run.stderr
    run = make("views", f"DESIGN={tmp_path / 'none.py'}")
    assert run.returncode != 0 and "no design file" in run.stderr


def test_name_command():
    run = subprocess.run([sys.executable, "-m", "rimtile", "name", "tests/cases/designs/c400.py"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.strip() == "c400"


def _written(design, tmp_path, name=None):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for f in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(f, root / "signoff")
    shutil.copy(ROOT / "signoff" / "sc2to1.toml", root / "signoff")
    d = load_design(CASES / design)
    if name:
        d = dataclasses.replace(d, name=name)
    path = variant.write_config(d, f"tests/cases/designs/{design}", root, root / "build" / d.name)
    config = tomllib.loads(path.read_text())
    limits_path = root / config["include"]
    return d, config, tomllib.loads(limits_path.read_text()), root


def test_variant_configuration_lists_its_cells_and_benches(tmp_path):
    d, config, limits, _ = _written("c100.py", tmp_path)
    assert config["include"] == "build/c100/c100.limits.toml"
    assert [c["name"] for c in config["cell"]] == ["c100", "c100_array", "c100_switch"]
    assert all(c["layout"] == f"build/c100/{c['name']}.mag" for c in config["cell"])
    assert [b["name"] for b in config["bench"]] == ["weights", "loop"]
    assert "tests/cases/designs/c100.py" in config["bench"][0]["command"]
    rows = {r["name"]: r for r in limits["spec"]}
    locked = tomllib.loads((ROOT / "signoff" / "scdac9.limits.toml").read_text())
    assert sorted(rows) == sorted(r["name"] for r in locked["spec"])      # every row, measured or not
    assert rows["area"]["figure"] == "c100.area_um2" and rows["sndr"]["min"] == 72
    assert rows["current"]["max"] == 20 and rows["inl_mismatch"]["samples"] == 30
    assert all(r["cell"] == "c100" for r in rows.values())
    assert "9 units for 9 levels at OSR 64" in rows["unit_weight_spread"]["about"]
    assert [c["name"] for c in limits["corner"]] == ["tt", "ss_hot", "ff_cold"]


def test_eight_levels_take_the_eight_level_limits(tmp_path):
    d, _, limits, _ = _written("c100.py", tmp_path)
    eight = dataclasses.replace(d, name="e8", levels=8, osr=64)
    path = variant.write_config(eight, "x.py", tmp_path / "project", tmp_path / "project" / "build" / "e8")
    limits = tomllib.loads((path.parent / "e8.limits.toml").read_text())
    assert {r["name"]: r for r in limits["spec"]}["sndr"]["min"] == 70


def test_levels_the_loop_cannot_serve_get_no_loop_bench(tmp_path):
    d, _, _, root = _written("c100.py", tmp_path)
    five = dataclasses.replace(d, name="l5", levels=5, units=9, osr=64)
    path = variant.write_config(five, "x.py", root, root / "build" / "l5")
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads((path.parent / "l5.limits.toml").read_text())
    assert [b["name"] for b in config["bench"]] == ["weights"]
    assert "sndr" in {r["name"] for r in limits["spec"]}          # kept, and failing without its bench


def test_a_locked_name_is_held_to_the_locked_file(tmp_path):
    _, config, limits, _ = _written("c100.py", tmp_path, name="scdac8")
    assert config["include"] == "signoff/scdac8.limits.toml"
    assert "settling_error" in {r["name"] for r in limits["spec"]}


def test_missing_locked_limits_fail(tmp_path):
    d = load_design(CASES / "c100.py")
    with pytest.raises(OSError):
        variant.write_config(d, "x.py", tmp_path, tmp_path / "build" / "c100")


@pytest.mark.parametrize("design", ["c400.py", "cvt.py"])
def test_written_configuration_is_valid_for_signoff(tmp_path, design):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    d, _, _, root = _written(design, tmp_path)
    run = subprocess.run(["signoff", "validate", f"build/{d.name}/{d.name}.toml"], cwd=root, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_a_converter_takes_every_locked_converter_row(tmp_path):
    d, config, limits, _ = _written("cvt.py", tmp_path)
    assert (d.cfly, d.cout, d.rows) == (8, 16, 4)
    assert config["include"] == "build/cvt/cvt.limits.toml"
    assert [c["name"] for c in config["cell"]] == ["cvt"] and config["cell"][0]["parasitics"] == "c"
    assert config["cell"][0]["layout"] == "build/cvt/cvt.mag"
    locked = tomllib.loads((ROOT / "signoff" / "sc2to1.limits.toml").read_text())
    rows = {r["name"]: r for r in limits["spec"]}
    assert sorted(rows) == sorted(r["name"] for r in locked["spec"])
    assert [c["name"] for c in limits["corner"]] == [c["name"] for c in locked["corner"]]
    assert rows["area"]["figure"] == "cvt.area_um2" and rows["area"]["max"] == 25000
    assert rows["efficiency"]["min"] == 55 and rows["vmid_droop"]["figure"] == "load.droop_mv"
    assert all(r["cell"] == "cvt" for r in rows.values())
    assert "(sc2to1's wording; this converter has Cfly of 8 and Cout of 16 units of 1 pF on 4 rows)" \
        in rows["ripple"]["about"]


def test_a_converters_benches_move_to_its_cell_and_design(tmp_path):
    d, _, _, root = _written("cvt.py", tmp_path)
    (root / "signoff" / "sc2to1.toml").write_text(
        (ROOT / "signoff" / "sc2to1.toml").read_text()
        + '\n[[bench]]\nname = "load"\ndeck = "benches/load.sp"\n'
        + '\n[[bench]]\nname = "startup"\ncommand = "python3 benches/x.py designs/sc2to1.py"\ncell = "sc2to1"\n')
    (root / "benches").mkdir()
    (root / "benches" / "load.sp").write_text("* sc2to1 load bench\n.include benches/sc2to1_load.sp\n"
                                              "XDUT vdd 0 ph1 ph2 vmid sc2to1\n.end\n")
    path = variant.write_config(d, "tests/cases/designs/cvt.py", root, root / "build" / "cvt")
    benches = tomllib.loads(path.read_text())["bench"]
    assert benches == [{"name": "load", "deck": "build/cvt/cvt_load.sp"},
                       {"name": "startup", "command": "python3 benches/x.py tests/cases/designs/cvt.py", "cell": "cvt"}]
    assert (root / "build" / "cvt" / "cvt_load.sp").read_text() == \
        "* cvt load bench\n.include benches/sc2to1_load.sp\nXDUT vdd 0 ph1 ph2 vmid cvt\n.end\n"


def test_make_builds_a_converter_of_ones_own_to_its_picture():
    run = make("DESIGN=tests/cases/designs/cvt.py")
    assert run.returncode == 0, run.stderr
    for step in ("rimtile build tests/cases/designs/cvt.py --out build/cvt",
                 "rimtile variant-config tests/cases/designs/cvt.py --out build/cvt",
                 "extract build/cvt/cvt.toml cvt", "picture build/cvt/cvt.gds --out build/cvt/cvt.png"):
        assert step in run.stdout
    assert "veriloga" not in run.stdout and "datasheet" not in run.stdout
    run = make("signoff", "DESIGN=tests/cases/designs/cvt.py")
    assert run.returncode == 0 and "signoff run build/cvt/cvt.toml" in run.stdout


def test_make_all_after_clean_keeps_the_name():
    run = make("clean", "all")
    assert run.returncode == 0, run.stderr
    assert "rm -rf build" in run.stdout and "--out build/scdac9" in run.stdout


def test_a_name_from_the_environment_is_ignored():
    run = subprocess.run(["make", "-n", "views"], cwd=ROOT, capture_output=True, text=True,
                         env={**__import__("os").environ, "NAME": "bob"})
    assert run.returncode == 0, run.stderr
    assert "--out build/scdac9" in run.stdout


def test_a_design_that_prints_keeps_its_name(tmp_path):
    chatty = tmp_path / "chatty.py"
    chatty.write_text(f"""print("chatty: building a variant")
import dataclasses
from rimtile.design import load_design
DESIGN = dataclasses.replace(load_design("{ROOT}/designs/scdac9.py"), name="chatty")
""")
    run = make("views", f"DESIGN={chatty}")
    assert run.returncode == 0, run.stderr
    assert "--out build/chatty" in run.stdout and "building" not in run.stdout


def test_a_copy_that_keeps_the_projects_name_is_refused(tmp_path):
    forgot = tmp_path / "forgot.py"
    forgot.write_text(f"""import dataclasses
from rimtile.design import load_design
DESIGN = dataclasses.replace(load_design("{ROOT}/designs/scdac9.py"), unit_cap=100.0, pitch=None)
""")
    run = make("views", f"DESIGN={forgot}")
    assert run.returncode != 0
    assert "is named scdac9, the name of the project's design designs/scdac9.py" in run.stderr


@needs("magic", "netgen", "xschem", "signoff")
def test_a_converter_of_ones_own_reaches_its_verdict():
    # The route a user takes with a copy of the converter, built into build/cvt by make itself
    design = "DESIGN=tests/cases/designs/cvt.py"
    run = subprocess.run(["make", design], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert (ROOT / "build" / "extracted" / "cvt.spice").is_file() and (ROOT / "build" / "cvt" / "cvt.png").is_file()
    run = subprocess.run(["make", "signoff", design], cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.strip().splitlines()
    verdicts = [line for line in lines if line.startswith("SIGNOFF ")]
    assert run.returncode != 0 and verdicts == [verdicts[-1]] and verdicts[-1].startswith("SIGNOFF FAIL cvt"), \
        run.stdout[-3000:]
    for check in ("drc", "lvs", "pex", "lef"):
        assert any(line.startswith(f"PASS  {check}") for line in lines), check
    bench = {"vmid_offset": "dc", "quiescent": "dc", "vmid_droop": "load", "ripple": "load", "efficiency": "load",
             "startup": "startup"}
    failed = {line.split()[1].rstrip(":") for line in lines if line.strip().startswith("fail ")}
    assert failed == set(bench)
    for row, name in bench.items():
        assert f"fail {row}: there is no [[bench]] named {name} yet" in run.stdout
    assert "figures: cvt.area_um2=" in run.stdout


@pytest.mark.parametrize("design, name", [("cvt.py", "scdac8"), ("cvt.py", "dwa_logic"), ("c100.py", "sc2to1"),
                                          ("c100.py", "dwa_logic")])
def test_a_locked_name_of_another_kind_is_refused(tmp_path, design, name):
    with pytest.raises(ValueError, match=f"^{name} is the name of the locked specification signoff/{name}"):
        _written(design, tmp_path, name=name)
