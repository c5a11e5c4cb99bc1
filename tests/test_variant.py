"""A design of one's own: the name from the description, the refusal of another NAME, and the
sign-off configuration written for a design the project has none for."""
import dataclasses
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rimtile import variant
from rimtile.description import load_design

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


def test_written_configuration_is_valid_for_signoff(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    _, _, _, root = _written("c400.py", tmp_path)
    run = subprocess.run(["signoff", "validate", "build/c400/c400.toml"], cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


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
from rimtile.description import load_design
DESIGN = dataclasses.replace(load_design("{ROOT}/designs/scdac9.py"), name="chatty")
""")
    run = make("views", f"DESIGN={chatty}")
    assert run.returncode == 0, run.stderr
    assert "--out build/chatty" in run.stdout and "building" not in run.stdout


def test_a_copy_that_keeps_the_projects_name_is_refused(tmp_path):
    forgot = tmp_path / "forgot.py"
    forgot.write_text(f"""import dataclasses
from rimtile.description import load_design
DESIGN = dataclasses.replace(load_design("{ROOT}/designs/scdac9.py"), unit_cap=100.0, pitch=None)
""")
    run = make("views", f"DESIGN={forgot}")
    assert run.returncode != 0
    assert "is named scdac9, the name of the project's design designs/scdac9.py" in run.stderr
