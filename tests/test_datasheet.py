import shutil
from pathlib import Path

import pytest

from rimtile import datasheet
from rimtile.description import load_design

ROOT = Path(__file__).resolve().parent.parent


def tree(tmp_path, with_values: bool) -> Path:
    """A project tree with the built views linked in and, if asked, a sign-off's values."""
    for part in ("build/extracted", "build/scdac9"):
        if not (ROOT / part).is_dir():
            pytest.fail(f"{ROOT / part} is missing: run make first")
    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "scdac9.limits.toml", root / "signoff")
    for part in ("extracted", "scdac9"):
        (root / "build" / part).symlink_to(ROOT / "build" / part)
    if with_values:
        spec = root / "build" / "signoff" / "scdac9" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(ROOT / "tests" / "cases" / "datasheet" / "values.csv", spec)
    return root


def rows(md: Path) -> dict[str, list[str]]:
    out = {}
    for line in md.read_text().splitlines():
        if line.startswith("| `"):
            cells = [c.strip() for c in line.strip("|").split(" | ")]
            out[cells[0].strip("`")] = cells
    return out


def test_rows_take_the_sign_off_figures(tmp_path):
    root = tree(tmp_path, True)
    md = datasheet.write(load_design(ROOT / "designs" / "scdac9.py"), root, tmp_path / "out")
    table = rows(md)
    assert set(table) == {"unit_weight_spread", "settling_error", "inl", "inl_mismatch", "sndr", "current", "area",
                          "spur"}
    assert table["unit_weight_spread"][2:5] == ["0.01377", "0.01197", "not measured"]
    assert table["inl_mismatch"][2] == "0.02171 (worst of 2)"
    assert table["area"][2] == "6172"
    assert table["sndr"][2] == "not measured"
    assert (tmp_path / "out" / "layout.png").stat().st_size > 10_000
    assert (tmp_path / "out" / "spectrum.png").stat().st_size > 10_000
    text = md.read_text()
    assert "values.csv" in text and "| TOP | inout |" in text and "| D8 | in |" in text


def test_without_a_sign_off_run_every_figure_says_so(tmp_path):
    md = datasheet.write(load_design(ROOT / "designs" / "scdac9.py"), tree(tmp_path, False), tmp_path / "out")
    assert "no sign-off run in this tree yet" in md.read_text()
    assert all(r[2] == "not measured" for r in rows(md).values())
