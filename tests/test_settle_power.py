"""The settle and power benches: the settling arithmetic on an ideal RC, the current against
the hand figure on the extracted slice, and runs that give no figure."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rimtile import weights

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "settle_measure.sp"
INTEGRATOR = ROOT / "benches" / "charge_integrator.sp"
RC = ROOT / "tests" / "cases" / "settle_rc.sp"
LIMIT_PCT = 0.01


def ngspice(deck: Path) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                         timeout=900)
    (deck.parent / "run.log").write_text(run.stdout + run.stderr)
    return {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", run.stdout, re.M)}


def rc_deck(tmp_path, **params) -> Path:
    text = RC.read_text().replace("MEASURE", str(MEASURE)).replace("INTEGRATOR", str(INTEGRATOR))
    for name, value in params.items():
        text, n = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert n == 1, name
    deck = tmp_path / "rc.sp"
    deck.write_text(text)
    return deck


def tau_for(error_pct: float) -> float:
    """Time constant (ns) whose error at 150 ns is error_pct % of the step."""
    return 150 / math.log(100 / error_pct)


@pytest.mark.parametrize("error_pct", [1.1 * LIMIT_PCT, 0.9 * LIMIT_PCT, 0.3 * LIMIT_PCT])
def test_rc_error_equals_the_hand_figure_to_a_tenth_of_the_limit(tmp_path, error_pct):
    tau = tau_for(error_pct)
    fig = ngspice(rc_deck(tmp_path, tau=f"{tau:.6f}n"))
    assert fig["error_pct_fs"] == pytest.approx(error_pct, abs=0.1 * LIMIT_PCT / 10)
    assert (fig["error_pct_fs"] > LIMIT_PCT) is (error_pct > LIMIT_PCT)
    assert fig["q_fs_fc"] == pytest.approx(200 * 0.9, rel=1e-6)
    assert fig["tau_ns"] == pytest.approx(tau, rel=1e-3)


def test_fast_rc_reads_at_the_floor(tmp_path):
    fig = ngspice(rc_deck(tmp_path, tau="1n"))
    assert 0 <= fig["error_pct_fs"] < 0.1 * LIMIT_PCT / 10


def test_failed_measure_gives_no_figure(tmp_path):
    # the settled instant before the 150 ns one: the simulation ends before 150 ns
    fig = ngspice(rc_deck(tmp_path, hold="100n"))
    assert "error_pct_fs" not in fig
    assert "error" in (tmp_path / "run.log").read_text().lower()


def test_missing_virtual_ground_is_an_error(tmp_path):
    deck = rc_deck(tmp_path)
    deck.write_text(deck.read_text().replace("vtop top 0 {vcm}", ""))
    fig = ngspice(deck)
    assert "error_pct_fs" not in fig


def kit_deck(tmp_path, bench: str) -> Path:
    """The bench as signoff would run it at tt: header, extracted slice, parameters."""
    netlist = ROOT / "build" / "extracted" / "scdac9.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    (tmp_path / "header.spice").write_text(weights.kit_header("tt", "nom", 27))
    params = ".param vdd=1.8 vrefp=1.35 vrefn=0.45 vcm=0.9 fs=2.56e6 tphase=150e-9"
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, f".include {tmp_path / 'header.spice'}", f".include {netlist}", params, rest]))
    return deck


@pytest.fixture(scope="module")
def power_run(tmp_path_factory):
    """One run of the power bench at tt, and the hand figure 2 fs 8 mean(w) (VREFP - VREFN):
    VREFP charges eight elements by 0.9 V every cycle and VREFN takes the charge back."""
    tmp_path = tmp_path_factory.mktemp("power")
    w, _ = weights.weights(ROOT / "build" / "extracted" / "scdac9.spice", "scdac9", 9,
                           _header(tmp_path), tmp_path / "w")
    hand_ua = 2 * 2.56e6 * 8 * (sum(w) / len(w)) * 0.9 * 1e6
    return ngspice(kit_deck(tmp_path, "power")), hand_ua


def test_reference_current_against_the_hand_figure(power_run):
    fig, hand_ua = power_run
    assert fig["i_vrefp_ua"] + fig["i_vrefn_ua"] == pytest.approx(hand_ua, rel=0.25)
    assert fig["i_vrefp_ua"] == pytest.approx(fig["i_vrefn_ua"], rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the total adds the drivers' VDD current (0.93 uA at tt) and "
                   "the BOT nets' other capacitance to the hand figure's references, 25.4% above it (doc/misses.md)")
def test_total_current_against_the_hand_figure(power_run):
    fig, hand_ua = power_run
    assert fig["i_total_ua"] == pytest.approx(hand_ua, rel=0.25)


def _header(tmp_path) -> Path:
    path = tmp_path / "header_w.spice"
    path.write_text(weights.kit_header("tt", "nom", 27))
    return path
