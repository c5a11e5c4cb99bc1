import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimtile import datasheet, weights
from rimtile.design import load_design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
FIXTURE = CASES / "parasitics.spice"
SCDAC9 = load_design(ROOT / "designs" / "scdac9.py")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def built(*parts: str) -> Path:
    path = ROOT.joinpath(*parts)
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    return path


def tree(tmp_path, with_values: bool) -> Path:
    """A project tree with the built views linked in and, if asked, a sign-off's values."""
    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "scdac9.limits.toml", root / "signoff")
    for part in ("extracted", "scdac9"):
        (root / "build" / part).symlink_to(built("build", part))
    if with_values:
        spec = root / "build" / "signoff" / "scdac9" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / "values.csv", spec)
    return root


def rows(md: Path) -> dict[str, list[str]]:
    out = {}
    for line in md.read_text().splitlines():
        if line.startswith("| `"):
            cells = [c.strip() for c in line.strip("|").split(" | ")]
            out[cells[0].strip("`")] = cells
    return out


def four_units(name: str = "x"):
    """A design of another name and element count: five levels on four units."""
    return dataclasses.replace(SCDAC9, name=name, levels=5, units=4, placement=((0, 1), (2, 3)), pitch=None)


def variant_tree(tmp_path, netlist_text: str) -> Path:
    """The views of design x: the fixture as its extracted slice, a 30 um x 40 um GDS and the
    built switch cell renamed."""
    import klayout.db as kdb
    root = tmp_path / "variant"
    (root / "build" / "x").mkdir(parents=True)
    (root / "build" / "extracted").mkdir()
    (root / "build" / "extracted" / "x.spice").write_text(netlist_text)
    switch = built("build", "scdac9", "scdac9_switch.spice").read_text()
    (root / "build" / "x" / "x_switch.spice").write_text(switch.replace("scdac9_switch", "x_switch"))
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("x")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 30000, 40000))
    layout.write(str(root / "build" / "x" / "x.gds"))
    return root


# specification rows

def test_rows_take_the_sign_off_figures(tmp_path):
    root = tree(tmp_path, True)
    md = datasheet.write(SCDAC9, root, tmp_path / "out")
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
    assert "`scdac9.area_um2`, 6172.3 um2 in the last run, the same" in text


def test_without_a_sign_off_run_rows_name_their_command_and_the_views_give_their_figures(tmp_path):
    md = datasheet.write(SCDAC9, tree(tmp_path, False), tmp_path / "out")
    text = md.read_text()
    assert "no sign-off run in this tree yet" in text
    table = rows(md)
    assert all(r[2:5] == ["not measured"] * 3 for r in table.values())
    assert table["settling_error"][5] == "`signoff run signoff/scdac9.toml`, bench `settle`"
    assert table["area"][5] == "`signoff run signoff/scdac9.toml`, cell `scdac9`"
    assert "| slice area | 71.875 um x 85.875 um = 6172.3 um2 |" in text
    assert "TOP, outside the elements | 127.11 fF (VSS 127.11)" in text
    assert "The ruler under the slice is 10 um long." in text
    assert "`benches/switch_ron.sp`" in text and "hand figure, sqrt(k T C_TOP)" in text


# capacitance outside the elements

def cell_of(text: str, name: str = "x") -> weights.Subckt:
    return weights.parse(text, "case")[name]


def test_outside_sums_of_the_hand_netlist():
    found = datasheet.outside(cell_of(FIXTURE.read_text()), 4)
    assert found.top == pytest.approx({"VSS": 100e-15, "VDD": 5e-15}, abs=1e-21)
    assert [(net, dev.name) for net, dev in found.top_mims] == [("VSS", "X4")]
    totals = [sum(caps.values()) for caps in found.bots]
    assert totals == pytest.approx([13e-15, 22e-15, 6e-15, 7e-15], abs=1e-21)
    assert found.bots[0] == pytest.approx({"VSS": 10e-15, "bot1": 2e-15, "VREFN": 1e-15}, abs=1e-21)
    assert found.bot_terminals == [2, 1, 1, 1] and found.top_terminals == 0


@needs_ngspice
def test_extraction_adds_the_mim_devices_at_tt(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(weights.kit_header("tt", "nom", 27))
    x = datasheet.extraction(FIXTURE, four_units(), header, tmp_path / "work")
    assert x.w == pytest.approx([51e-15, 52e-15, 53e-15, 54e-15], rel=1e-6)
    assert x.top["VSS"] == pytest.approx(108e-15, rel=1e-6)
    assert x.top_total == pytest.approx(323e-15, rel=1e-6)
    assert x.share == pytest.approx(210 / 323, rel=1e-6)


@needs_ngspice
@pytest.mark.parametrize("swap, largest, least", [(False, 1, 2), (True, 2, 1)])
def test_another_design_gets_its_datasheet_without_limits(tmp_path, swap, largest, least):
    text = FIXTURE.read_text()
    if swap:
        text = text.replace("bot1", "tmp").replace("bot2", "bot1").replace("tmp", "bot2")
    md = datasheet.write(four_units(), variant_tree(tmp_path, text), tmp_path / "out")
    doc = md.read_text()
    assert "This design has no limits: `signoff/x.limits.toml` does not exist" in doc
    assert rows(md) == {}
    assert f"Largest on BOT{largest} (22.00 fF), least on BOT{least} (6.00 fF)." in doc
    assert "| TOP, all capacitance | 323.00 fF |" in doc
    assert "TOP, outside the elements | 113.00 fF (VSS 108.00, VDD 5.00)" in doc
    assert "| feedback factor of the array | 0.6502 |" in doc
    assert "| slice area | 30.000 um x 40.000 um = 1200.0 um2 |" in doc
    assert "The ruler under the slice is 5 um long." in doc
    assert "reaches 1 to 2 transistor terminals" in doc
    assert "No spectrum: the behavioural loop cannot serve this design (levels:" in doc
    assert (tmp_path / "out" / "layout.png").is_file()


@needs_ngspice
def test_another_design_is_held_to_the_limits_it_is_given(tmp_path):
    root = variant_tree(tmp_path, FIXTURE.read_text())
    limits = root / "build" / "x" / "x.limits.toml"
    shutil.copy(ROOT / "signoff" / "scdac9.limits.toml", limits)
    md = datasheet.write(four_units(), root, tmp_path / "out", limits="build/x/x.limits.toml")
    table = rows(md)
    assert table["inl"][2:5] == ["not measured"] * 3
    assert table["inl"][5] == "`signoff run build/x/x.toml`, bench `inl`"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("C12 bot3 VSS 7f", "C12 bot3 VSS"), "cannot parse"),
    (lambda t: t.replace("TOP", "TIP"), "no net top"),
])
def test_a_garbled_netlist_or_one_without_top_fails(tmp_path, capsys, edit, message):
    root = variant_tree(tmp_path, edit(FIXTURE.read_text()))
    assert datasheet.main(four_units(), str(root), str(tmp_path / "out")) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()
    with pytest.raises(weights.WeightsError, match=message):
        datasheet.outside(cell_of(edit(FIXTURE.read_text())), 4)


# switch on-resistance

def tt_header(tmp_path) -> Path:
    header = tmp_path / "tt.spice"
    header.write_text(weights.kit_header("tt", "nom", 27))
    return header


@needs_ngspice
def test_on_resistance_matches_the_time_constant_of_a_known_capacitor(tmp_path):
    """tau / C of the switch on 1 pF against the DC figure; TGP and TGN differ by more than 2x,
    so a swapped pair or a factor of 2 shows."""
    netlist = built("build", "scdac9", "scdac9_switch.spice")
    header = tt_header(tmp_path)
    conditions = dict(datasheet.NOMINAL)
    ron = datasheet.on_resistance(SCDAC9, netlist, header, conditions, tmp_path / "op")
    work = tmp_path / "tran"
    datasheet.write_switch_dut(SCDAC9, netlist, header, conditions, work)
    # the step starts 10 mV off the reference; tau from the e^-1 and e^-3 crossings
    deck = work / "tau.sp"
    deck.write_text("\n".join([
        "* switch time constant on a known capacitor",
        ".include switch_ron_dut.spice",
        ".param cload=1p v0=10m",
        "vdd vdd 0 {vdd}", "vrefp vrefp 0 {vrefp}", "vrefn vrefn 0 {vrefn}",
        "xtgp botp vrefp vrefn vdd 0 vdd vdd 0 dut", "cp botp 0 {cload}",
        "xtgn botn vrefp vrefn 0 vdd 0 vdd 0 dut", "cn botn 0 {cload}",
        ".ic v(botp)={vrefp - v0} v(botn)={vrefn + v0}",
        ".control", "set num_threads=1", "tran 5p 30n",
        "let dp = v(vrefp) - v(botp)", "let dn = v(botn) - v(vrefn)",
        f"meas tran tp1 when dp={10e-3 * math.exp(-1)} fall=1",
        f"meas tran tp3 when dp={10e-3 * math.exp(-3)} fall=1",
        f"meas tran tn1 when dn={10e-3 * math.exp(-1)} fall=1",
        f"meas tran tn3 when dn={10e-3 * math.exp(-3)} fall=1",
        "let tau_tgp = (tp3 - tp1) / 2", "let tau_tgn = (tn3 - tn1) / 2",
        "print tau_tgp tau_tgn", ".endc", ".end", ""]))
    tau = datasheet.run_ngspice(deck, ["tau_tgp", "tau_tgn"])
    assert tau["tau_tgp"] / 1e-12 == pytest.approx(ron["tgp"], rel=0.1)
    assert tau["tau_tgn"] / 1e-12 == pytest.approx(ron["tgn"], rel=0.1)
    assert ron["tgp"] > 2 * ron["tgn"]


@needs_ngspice
@pytest.mark.parametrize("printed, message", [("let ron_tgp = -1200", "not a positive number"),
                                              ("let other = 1", "missing")])
def test_a_wrong_sense_or_missing_figure_fails(tmp_path, printed, message):
    deck = tmp_path / "bad.sp"
    deck.write_text(f"* bad figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{printed}\nprint {printed.split()[1]}\n"
                    ".endc\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.run_ngspice(deck, ["ron_tgp"])


def test_a_missing_or_foreign_switch_netlist_fails(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text("* header\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.write_switch_dut(SCDAC9, tmp_path / "none.spice", header, datasheet.NOMINAL, tmp_path / "w")
    text = built("build", "scdac9", "scdac9_switch.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("BOT VREFP VREFN D PH1", "BOT VREFP VREFN DATA PH1", 1))
    with pytest.raises(datasheet.DatasheetError, match="has ports"):
        datasheet.write_switch_dut(SCDAC9, bad, header, datasheet.NOMINAL, tmp_path / "w")


# hand figures and the picture

def test_ktc_noise_against_the_hand_sum():
    # 3 levels on 1 pF elements, C_TOP 4 pF; kT at 300.15 K is 4.14402e-21 J, so q = 128.75 aC
    # against Q_FS = 2 pF x 0.9 V = 1.8 pC, -82.91 dB (-79.90 dB against a full-scale sine's rms);
    # a cycle +3.01 dB; OSR 64 takes 18.06 dB
    noise = datasheet.ktc_noise([1e-12] * 3, 3, 1.35, 0.45, 27, 4e-12, 64)
    assert noise["charge"] == pytest.approx(128.75e-18, rel=1e-3)
    assert noise["phase_db"] == pytest.approx(-82.91, abs=0.01)
    assert noise["sine_db"] == pytest.approx(-79.90, abs=0.01)
    assert noise["cycle_db"] == pytest.approx(-79.90, abs=0.01)
    assert noise["band_db"] == pytest.approx(-97.96, abs=0.01)
    assert noise["top_volts"] == pytest.approx(32.19e-6, rel=1e-3)


@pytest.mark.parametrize("width, bar", [(71.875, 10), (30, 5), (9.9, 2), (400, 100), (0.5, 0.1), (80, 20)])
def test_scale_bar_length(width, bar):
    assert datasheet.scale_bar_um(width) == pytest.approx(bar)


def test_scale_bar_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.scale_bar_um(0)


def test_the_picture_carries_its_ruler(tmp_path):
    import matplotlib.image
    png = tmp_path / "layout.png"
    assert datasheet.layout_png(built("build", "scdac9", "scdac9.gds"), png, "scdac9") == 10
    image = matplotlib.image.imread(png)
    # the ruler and its label are the only thing drawn in the band below the slice
    band = image[-65:, :, :3].max(axis=2)
    assert (band > 0.5).sum() > 100


def cace_tree(tmp_path) -> Path:
    """A tree with the recorded CACE run and the sign-off table it was compared with."""
    fixtures = ROOT / "tests" / "fixtures" / "cace"
    root = tmp_path / "root"
    shutil.copytree(fixtures / "cace", root / "build" / "scdac9" / "cace")
    shutil.copytree(fixtures / "signoff", root / "build" / "signoff" / "scdac9")
    (root / "benches").symlink_to(ROOT / "benches")
    from test_cace import put_description, put_slice
    put_slice(root / "build" / "scdac9" / "cace", root / "build" / "signoff" / "scdac9")
    put_description(root / "build" / "scdac9" / "cace")
    return root


def test_cace_section_puts_each_figure_beside_the_signoff_one(tmp_path):
    root = cace_tree(tmp_path)
    values = datasheet.read_values(root / "build" / "signoff" / "scdac9" / "spec" / "values.csv")
    lines = datasheet.cace_lines(SCDAC9, root, ROOT / "signoff" / "scdac9.limits.toml",
                                 ROOT / "signoff" / "scdac9.toml", values)
    text = "\n".join(lines)
    assert "RUN_2026-12-23_21-40-13" in text
    assert "| `current` | i_total_ua | ss_hot | 10.91 | 10.91 | uA | 1 % | yes |" in lines
    assert "Mismatch samples compared one by one: 60 of 60 agree." in lines
    assert any(l.startswith("The run covers the corners ff_cold, ss_hot, tt and mismatch samples 1 to 30.") for l in lines)
    assert any(l.startswith("| `input_common_mode` | its deck instantiates scdac9_array") and "25.38 mV" in l
               for l in lines)


def test_cace_section_stops_on_a_parameter_that_did_not_run(tmp_path):
    root = cace_tree(tmp_path)
    summary = next((root / "build" / "scdac9" / "cace").glob("runs/RUN_*/summary.md"))
    summary.write_text(summary.read_text().replace("Pass ✅", "Error ❗", 1))
    with pytest.raises(datasheet.DatasheetError, match="Error"):
        datasheet.cace_lines(SCDAC9, root, ROOT / "signoff" / "scdac9.limits.toml", ROOT / "signoff" / "scdac9.toml",
                             {})


def test_a_limits_file_that_does_not_exist_fails_with_its_path(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rimtile", "datasheet", "designs/scdac9.py", "--limits",
                          "signoff/absent.limits.toml", "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"no limits file {ROOT / 'signoff' / 'absent.limits.toml'}" in run.stderr
    assert not (tmp_path / "out" / "datasheet.md").exists()
