import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimtile import weights

CASES = Path(__file__).parent / "cases" / "weights"
MODEL = CASES / "mim_model.spice"
ROOT = Path(__file__).parent.parent

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
pytestmark = needs_ngspice

PORTS = "TOP VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 PH1 PH2 VDD VSS"


def slice_netlist(coupling_ff: list[float], drop: str | None = None) -> str:
    """A "c" netlist of nine elements: one 50 fF MIM device each (test model) and the given
    TOP-BOT coupling; `drop` leaves every device on that net out."""
    lines = [f".subckt scdac9 {PORTS}"]
    for i, c in enumerate(coupling_ff):
        lines.append(f"X{i} TOP bot{i} sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85")
        lines.append(f"C{i} TOP bot{i} {c}f")
    lines.append("C99 TOP VSS 120f")
    if drop:
        lines = lines[:1] + [ln for ln in lines[1:] if f" {drop} " not in ln + " "]
    return "\n".join(lines + [".ends scdac9", ""])


def run_bench(tmp_path, text=None, netlist=None, header=MODEL):
    if netlist is None:
        netlist = tmp_path / "cells.spice"
        netlist.write_text(text)
    cmd = [sys.executable, "-m", "rimtile", "weights", str(ROOT / "designs/scdac9.py"),
           "--netlist", str(netlist), "--header", str(header), "--workdir", str(tmp_path / "work")]
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    return run, figures


def test_pieces_and_both_node_orders(tmp_path):
    w, pairs = weights.weights(CASES / "rc_pieces.spice", "scdac9", 9, MODEL, tmp_path)
    expected = [51.0] * 9
    expected[4] = 51.5
    assert [round(x * 1e15, 9) for x in w] == expected
    assert [len(g) for g in pairs.mims] == [1] * 9
    mean = sum(expected) / 9
    assert weights.spread_pct(w) == pytest.approx(100 * (51.5 / mean - 1), rel=1e-9)


@pytest.mark.parametrize("low, high, worst", [(0.3, 0.2, 0), (0.2, 0.3, 8)])
def test_largest_deviation_below_or_above_the_mean(tmp_path, low, high, worst):
    coupling = [1.0] * 9
    coupling[0] -= low
    coupling[8] += high
    run, fig = run_bench(tmp_path, slice_netlist(coupling))
    assert run.returncode == 0, run.stderr
    w = [50.0 + c for c in coupling]
    mean = sum(w) / 9
    assert fig["spread_pct"] == pytest.approx(100 * max(abs(x / mean - 1) for x in w), abs=2e-6)
    assert fig[f"w{worst}_ff"] == pytest.approx(w[worst], abs=1e-6)
    assert f"largest deviation on element {worst}" in run.stdout


@pytest.mark.parametrize("target, over", [(0.2010, True), (0.1990, False)])
def test_spread_either_side_of_the_limit(tmp_path, target, over):
    # element 4 alone off: s = (8x/9) / (1 + x/9) for w4 = W (1 + x)
    s = target / 100
    x = 9 * s / (8 - s)
    coupling = [1.0] * 9
    coupling[4] = 51.0 * (1 + x) - 50.0
    run, fig = run_bench(tmp_path, slice_netlist(coupling))
    assert run.returncode == 0, run.stderr
    assert fig["spread_pct"] == pytest.approx(target, abs=2e-6)
    assert (fig["spread_pct"] > 0.2) is over


@pytest.mark.parametrize("drop, says", [("TOP", "no net top"), ("bot8", "no net bot8")])
def test_missing_net_fails(tmp_path, drop, says):
    run, fig = run_bench(tmp_path, slice_netlist([1.0] * 9, drop=drop))
    assert run.returncode != 0
    assert says in run.stderr
    assert "spread_pct" not in fig


@pytest.mark.parametrize("case, says", [("garbled.spice", "cannot parse"), ("truncated.spice", "has no .ends")])
def test_unreadable_netlist_fails(tmp_path, case, says):
    run, fig = run_bench(tmp_path, netlist=CASES / case)
    assert run.returncode != 0
    assert says in run.stderr
    assert not fig


def test_missing_file_and_cell_fail(tmp_path):
    run, _ = run_bench(tmp_path, netlist=tmp_path / "none.spice")
    assert run.returncode != 0 and "cannot read the netlist" in run.stderr
    run, _ = run_bench(tmp_path, slice_netlist([1.0] * 9).replace("scdac9", "other"))
    assert run.returncode != 0 and "no subcircuit scdac9" in run.stderr


def test_failed_model_run_fails(tmp_path):
    run, fig = run_bench(tmp_path, slice_netlist([1.0] * 9), header=tmp_path / "no_header.spice")
    assert run.returncode != 0 and "ngspice failed" in run.stderr
    assert not fig


def test_no_netlist_given_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "rimtile", "weights", "designs/scdac9.py"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert run.returncode != 0 and "--netlist" in run.stderr


def test_spread_rejects_bad_weights():
    with pytest.raises(weights.WeightsError):
        weights.spread_pct([])
    with pytest.raises(weights.WeightsError):
        weights.spread_pct([2e-13, float("nan")])


def test_spice_numbers():
    assert weights.spice_number("2.27039e-15") == pytest.approx(2.27039e-15)
    assert weights.spice_number("0.4f") == pytest.approx(4e-16)
    assert weights.spice_number("1.5MEG") == pytest.approx(1.5e6)
    for bad in ("1..5f", "abc", "1e", "2fx"):
        with pytest.raises(ValueError):
            weights.spice_number(bad)


# Hand figures of the kit model, C = ca (w + dw)(l + dw), parameters sw_cap_mim_ca and
# sw_cap_mim_dw of parameters_cap_{nom,high,low}.spice: ca 2.0, 2.23, 1.78 fF/um2 and dw 0.15,
# 0.245, 0.055 um.
@pytest.mark.skipif(not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A").is_dir(),
                    reason="no sky130A kit")
@pytest.mark.parametrize("process, rescap, temp, hand_ff", [
    ("tt", "nom", 27, 2.0 * 5.0 ** 2),
    ("ss", "high", 125, 2.23 * 5.095 ** 2),
    ("ff", "low", -40, 1.78 * 4.905 ** 2),
])
def test_kit_model_against_hand_figure(tmp_path, process, rescap, temp, hand_ff):
    header = tmp_path / "header.spice"
    header.write_text(weights.kit_header(process, rescap, temp))
    dev = weights.Device("X1", ["TOP", "bot0"], model="sky130_fd_pr__cap_mim_m3_1",
                         params={"l": "4.85", "w": "4.85"})
    (cap,) = weights.model_capacitance([dev], header, tmp_path)
    assert cap * 1e15 == pytest.approx(hand_ff, rel=1e-6)


def test_unknown_kit_corner():
    with pytest.raises(weights.WeightsError):
        weights.kit_header("nokit", "nom", 27)


def test_header_given_by_a_relative_path(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text(MODEL.read_text())
    monkeypatch.chdir(tmp_path)
    w, _ = weights.weights(CASES / "rc_pieces.spice", "scdac9", 9, Path("h.spice"), Path("work"))
    assert round(w[4] * 1e15, 9) == 51.5
