import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rimtile.dsm import loop
from rimtile.dsm.spectrum import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "weights"


def test_ideal_pair_gives_nine_levels_and_zero_at_code_4():
    dac = loop.PairDac(np.ones((9, 9)))
    v = np.arange(-4, 5, dtype=float)
    assert np.array_equal(dac(v), v)
    # any pointer positions: an ideal pair still gives exactly the level
    for _ in range(20):
        assert np.array_equal(dac(v[::-1]), v[::-1])


def test_pair_takes_k_on_p_and_8_minus_k_on_n():
    w = np.array([[1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.09]])     # mean 1.01
    dac = loop.PairDac(w)
    # code 8 (v = 4): P selects elements 0..7, N none; half the difference in mean units
    assert dac(np.array([4.0]))[0] == pytest.approx(0.5 * 8 / 1.01)


def test_a_gain_error_changes_nothing():
    ideal = np.ones(9)
    sets = np.vstack([ideal, 1.04 * ideal, loop.mismatch_sets([3], 0.002)[0], 1.04 * loop.mismatch_sets([3], 0.002)[0]])
    m = measure(loop.simulate(loop.structure(loop.KEPT), -45.0, weights=sets).v)
    assert m.sndr_db[1] == m.sndr_db[0]
    # normalising 1.04 w leaves differences of one ulp, which the loop turns into a
    # different but equally good noise record
    assert m.sndr_db[3] == pytest.approx(m.sndr_db[2], abs=0.5)


def test_mismatch_sets_are_mean_free_and_scaled():
    sets = loop.mismatch_sets(range(1, 21), 0.005)
    assert sets.shape == (20, 9)
    assert np.allclose(sets.mean(axis=1), 1.0, atol=1e-15)
    assert np.allclose(np.abs(sets - 1).max(axis=1), 0.005, atol=1e-15)
    assert np.array_equal(sets, loop.mismatch_sets(range(1, 21), 0.005))


@pytest.mark.parametrize("name", [s.name for s in loop.STRUCTURES])
def test_ntf_against_an_impulse_response(name):
    """Second calculation of the NTF: the loop with the quantiser replaced by v = y + e,
    stepped in time from an impulse in e, against the state-space formula."""
    s = loop.structure(name)
    c = s.coefficients()
    n = 600
    x = (0.0, 0.0, 0.0)
    h = []
    for i in range(n):
        e = 1.0 if i == 0 else 0.0
        v = s.output(x, c) + e
        h.append(v)
        x = s.step(x, 0.0, v, c)
    if np.max(np.abs(loop.ntf_poles(s))) >= 1:
        assert abs(h[-1]) > 1e-3                  # it rings on or grows
        return
    w = np.array([0.3, 1.0, 2.0, np.pi])
    direct = np.array([np.sum(np.array(h) * np.exp(-1j * wk * np.arange(n))) for wk in w])
    assert np.allclose(direct, loop.ntf(s, np.exp(1j * w)), atol=1e-6)


def test_kept_structure_is_stable_and_near_the_papers_figures():
    s = loop.structure(loop.KEPT)
    assert np.max(np.abs(loop.ntf_poles(s))) < 0.7
    assert 2.5 < loop.out_of_band_gain(s) < 3.0
    m = measure(loop.simulate(s, [-45.0, -6.0]).v)
    assert 78 < m.sndr_db[0] < 83 and 115 < m.sndr_db[1] < 125


def run_bench(tmp_path, netlist):
    cmd = [sys.executable, "-m", "rimtile", "loop", "designs/scdac9.py", "--netlist", str(netlist),
           "--header", str(CASES / "mim_model.spice"), "--workdir", str(tmp_path)]
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    return run, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_bench_prints_its_figures(tmp_path):
    run, fig = run_bench(tmp_path, CASES / "rc_pieces.spice")
    assert run.returncode == 0, run.stderr
    assert set(fig) >= {"sndr_db", "sndr_ideal_db", "spur_dbfs", "spur_seed", "spur_extracted_dbfs"}
    assert fig["signal_dbfs"] == pytest.approx(-45.0, abs=0.01)
    assert fig["sndr_ideal_db"] > fig["sndr_db"]          # the fixture's element 4 is 1% heavy
    assert 1 <= fig["spur_seed"] <= 20


def test_bench_fails_without_a_readable_netlist(tmp_path):
    run, fig = run_bench(tmp_path, CASES / "garbled.spice")
    assert run.returncode != 0 and "cannot parse" in run.stderr and not fig
    run, fig = run_bench(tmp_path, tmp_path / "none.spice")
    assert run.returncode != 0 and not fig
