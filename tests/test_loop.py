import dataclasses
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rimtile.dsm import bench, loop
from rimtile.dsm.spectrum import measure
from rimtile.dwa import select

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "weights"
EIGHT = loop.Modulator(8, 8, 64)
# One record of the chaotic loop: the last digits hold only for this code and numpy.
EIGHT_IDEAL_DB = 77.816


# what the loop serves

@pytest.mark.parametrize("levels, units, osr", [(8, 7, 64), (8, 9, 64), (9, 8, 64), (9, 9, 64), (9, 9, 512),
                                                (9, 9, 1), (9, 12, 64)])
def test_served(levels, units, osr):
    m = loop.Modulator(levels, units, osr)
    assert m.full_scale == (levels - 1) / 2
    assert m.band == range(4, 65536 // (2 * osr) + 1)


@pytest.mark.parametrize("levels, units, osr, field", [
    (7, 9, 64, "levels"),
    (10, 9, 64, "levels"),
    (2, 9, 64, "levels"),
    (8, 6, 64, "units"),
    (9, 7, 64, "units"),
    (9, 9, 1024, "osr"),          # band edge at bin 32, inside the signal bins 28..36
    (9, 9, 96, "osr"),            # band edge at bin 341.3
    (9, 9, 65, "osr"),
    (9, 9, 0, "osr"),
    (9, 9, -64, "osr"),
    ("nine", 9, 64, "levels"),
    (9.0, 9, 64, "levels"),
    (True, 9, 64, "levels"),
    (9, None, 64, "units"),
    (9, 9, 64.0, "osr"),
    (9, 9, "64", "osr"),
])
def test_refused_with_the_field_named(levels, units, osr, field):
    with pytest.raises(loop.LoopError, match=rf"^{field}: ") as e:
        loop.Modulator(levels, units, osr)
    assert e.value.field == field


def test_modulator_of_a_description(design):
    assert loop.Modulator.of(design) == loop.NINE
    assert loop.Modulator.of(dataclasses.replace(design, levels=8)) == loop.Modulator(8, 9, 64)
    with pytest.raises(loop.LoopError, match="^osr: is missing"):
        loop.Modulator.of(SimpleNamespace(levels=9, units=9))
    with pytest.raises(loop.LoopError, match="^levels: "):
        loop.Modulator.of(dataclasses.replace(design, levels=10))


def test_quantiser_just_either_side_of_each_threshold():
    tiny = 1e-12
    y = np.array([-tiny, 0.0, 1 - tiny, 1.0, 3 - tiny, 3.0, 100.0, -3.0, -3 - tiny, -100.0])
    assert np.array_equal(EIGHT.quantise(y), [-0.5, 0.5, 0.5, 1.5, 2.5, 3.5, 3.5, -2.5, -3.5, -3.5])
    y = np.array([0.5 - tiny, 0.5, -0.5, -0.5 - tiny, 3.5 - tiny, 3.5, 100.0, -3.5, -3.5 - tiny, -100.0])
    assert np.array_equal(loop.NINE.quantise(y), [0, 1, 0, -1, 3, 4, 4, -3, -4, -4])


# the pair


def test_ideal_pair_gives_nine_levels_and_zero_at_code_4():
    dac = loop.PairDac(np.ones((9, 9)))
    v = np.arange(-4, 5, dtype=float)
    assert np.array_equal(dac(v), v)
    # any pointer positions: an ideal pair still gives exactly the level
    for _ in range(20):
        assert np.array_equal(dac(v[::-1]), v[::-1])


@pytest.mark.parametrize("units", [8, 9])
def test_ideal_pair_gives_eight_levels(units):
    dac = loop.PairDac(np.ones((8, units)), levels=8)
    v = np.arange(-3.5, 4.0)
    assert np.array_equal(dac(v), v)
    for _ in range(20):
        assert np.array_equal(dac(v[::-1]), v[::-1])


def test_pair_takes_k_on_p_and_7_minus_k_on_n():
    w = np.array([[1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.08]])          # mean 1.01
    dac = loop.PairDac(w, levels=8)
    # code 7 (v = 3.5): P selects elements 0..6, N none
    assert dac(np.array([3.5]))[0] == pytest.approx(0.5 * 7 / 1.01)
    # then code 0 (v = -3.5): P none, N elements 0..6
    assert dac(np.array([-3.5]))[0] == pytest.approx(-0.5 * 7 / 1.01)


def test_pair_takes_k_on_p_and_8_minus_k_on_n():
    w = np.array([[1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.09]])     # mean 1.01
    dac = loop.PairDac(w)
    # code 8 (v = 4): P selects elements 0..7, N none; half the difference in mean units
    assert dac(np.array([4.0]))[0] == pytest.approx(0.5 * 8 / 1.01)


@pytest.mark.parametrize("levels", [8, 9])
@pytest.mark.parametrize("heavy, sign", [("P", 1), ("N", -1)])
def test_one_slice_heavier_is_an_offset(levels, heavy, sign):
    """One step for the pair: P at 1.04 against N at 1 gives the step 1.02 and the levels
    v + (L - 1)/2 (1 - 1/1.02), the N side heavier the same below; no gain error."""
    half = (levels - 1) / 2
    v = np.arange(-half, half + 1)
    scaled, plain = 1.04 * np.ones((levels, 9)), np.ones((levels, 9))
    dac = loop.PairDac(scaled, plain, levels=levels) if heavy == "P" else loop.PairDac(plain, scaled, levels=levels)
    for _ in range(3):
        assert np.allclose(dac(v), v + sign * half * (1 - 1 / 1.02), rtol=0, atol=1e-12)
    alike = loop.PairDac(scaled, scaled.copy(), levels=levels)
    assert np.allclose(alike(v), v, rtol=0, atol=1e-12)


def test_independent_slices_against_the_selections():
    """Second calculation: the DWA selections of both code streams, weighted by hand."""
    rng = np.random.default_rng(11)
    wp, wn = 1 + 0.003 * rng.standard_normal(9), 1 + 0.003 * rng.standard_normal(9)
    codes = rng.integers(0, 9, 200)
    dac = loop.PairDac(wp, wn)
    got = np.array([dac(np.array([k - 4.0]))[0] for k in codes])
    step = np.mean(np.concatenate([wp, wn]))
    want = 0.5 * (select(codes, 9) @ wp - select(8 - codes, 9) @ wn) / step
    assert np.allclose(got, want, rtol=0, atol=1e-13)
    same, one = loop.PairDac(wp, wp.copy()), loop.PairDac(wp)
    for k in codes:
        assert np.array_equal(same(np.array([k - 4.0])), one(np.array([k - 4.0])))


@pytest.mark.parametrize("p, n, match", [
    (np.ones(9), np.ones(8), "differ in shape"),
    (np.ones(9), np.r_[np.ones(8), 0.0], "N slice"),
    (np.r_[np.ones(8), np.nan], np.ones(9), "P slice"),
    (np.ones(7), None, "P slice"),
    (np.ones((2, 9)), np.ones((3, 9)), "differ in shape"),
])
def test_garbled_weights_fail(p, n, match):
    with pytest.raises(ValueError, match=match):
        loop.PairDac(p, n)


def test_simulate_refuses_weights_it_cannot_place():
    s = loop.structure(loop.KEPT)
    with pytest.raises(ValueError, match="N slice alone"):
        loop.simulate(s, -45.0, weights_n=np.ones(9))
    with pytest.raises(ValueError, match="8 weights per trial for a DAC of 9 units"):
        loop.simulate(s, -45.0, weights=np.ones(8))


def test_gain_errors_change_nothing_and_slice_differences_show():
    ideal, mismatch = np.ones(9), loop.mismatch_sets([3], 0.002)[0]
    p = np.vstack([ideal, 1.04 * ideal, mismatch, 1.04 * mismatch, 1.04 * ideal, ideal])
    n = np.vstack([ideal, 1.04 * ideal, mismatch, 1.04 * mismatch, ideal, 1.04 * ideal])
    run = loop.simulate(loop.structure(loop.KEPT), -45.0, weights=p, weights_n=n)
    m = measure(run.v)
    assert m.sndr_db[1] == m.sndr_db[0]
    # normalising 1.04 w leaves differences of one ulp, which the loop turns into a
    # different but equally good noise record
    assert m.sndr_db[3] == pytest.approx(m.sndr_db[2], abs=0.5)
    # the loop holds the DAC's mean at the input's, so the quantiser output carries the
    # pair's offset with its sign
    offset = 4 * (1 - 1 / 1.02)
    assert run.v[:4].mean(axis=1) == pytest.approx(np.zeros(4), abs=1e-5)
    assert run.v[4:].mean(axis=1) == pytest.approx([-offset, offset], abs=1e-5)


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


def test_eight_levels_against_the_planning_probe():
    """The planning probe of the eight-level loop (a second model): 78.4 dB at -45 dBFS with
    an ideal DAC, codes 2..5 at 3.9/46/46/3.9 %. One record scatters by 0.6 dB rms when the
    input moves by 0.001 dB, so the SNDR is held to 1.5 dB. At zero input the mid-rise
    quantiser's two middle codes share the time and the output's mean is zero."""
    run = loop.simulate(loop.structure(loop.KEPT), [-45.0, -np.inf], modulator=EIGHT)
    m = EIGHT.measure(run.v)
    assert m.sndr_db[0] == pytest.approx(78.4, abs=1.5)
    assert round(m.sndr_db[0], 3) == EIGHT_IDEAL_DB
    assert m.signal_dbfs[0] == pytest.approx(-45.0, abs=0.01)
    share = np.bincount((run.v[0] + 3.5).astype(int), minlength=8) / run.v.shape[1] * 100
    assert share == pytest.approx([0, 0, 3.9, 46, 46, 3.9, 0, 0], abs=0.5)
    assert set(run.v[1]) <= {-1.5, -0.5, 0.5, 1.5}
    assert abs(run.v[1].mean()) < 1e-3


def test_kept_structure_is_stable_and_near_the_papers_figures():
    s = loop.structure(loop.KEPT)
    assert np.max(np.abs(loop.ntf_poles(s))) < 0.7
    assert 2.5 < loop.out_of_band_gain(s) < 3.0
    m = measure(loop.simulate(s, [-45.0, -6.0]).v)
    assert 78 < m.sndr_db[0] < 83 and 115 < m.sndr_db[1] < 125


@pytest.mark.parametrize("spurs, at", [([-130.0, -120.0], 1), ([-120.0, -130.0], 0), ([-130.0, np.nan, -120.0], 1)])
def test_worst_spur_in_either_order(spurs, at):
    assert bench.worst(np.array(spurs)) == at


def run_bench(tmp_path, netlist):
    cmd = [sys.executable, "-m", "rimtile", "loop", "designs/scdac9.py", "--netlist", str(netlist),
           "--header", str(CASES / "mim_model.spice"), "--workdir", str(tmp_path)]
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    return run, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_bench_prints_its_figures(tmp_path):
    """The ideal DAC and the 20 sets do not depend on the netlist: their figures are the
    nine-level loop's as they were before the loop took its levels from the description."""
    run, fig = run_bench(tmp_path, CASES / "rc_pieces.spice")
    assert run.returncode == 0, run.stderr
    assert set(fig) >= {"sndr_db", "sndr_ideal_db", "spur_dbfs", "spur_seed", "spur_extracted_dbfs"}
    assert fig["signal_dbfs"] == pytest.approx(-45.0, abs=0.01)
    assert fig["sndr_ideal_db"] > fig["sndr_db"]          # the fixture's element 4 is 1% heavy
    assert (fig["sndr_ideal_db"], fig["spur_dbfs"], fig["spur_seed"], fig["sndr_mismatch_min_db"]) == \
        (80.3, -127.5, 15, 70.3)
    for name in ("spur_dbfs", "sndr_db", "sndr_ideal_db", "sndr_mismatch_min_db"):
        assert re.search(rf"^{name} = -?\d+\.\d$", run.stdout, re.M), name


def test_bench_follows_the_description(design, tmp_path, capsys):
    eight = dataclasses.replace(design, levels=8)
    assert bench.bench(eight, str(CASES / "rc_pieces.spice"), str(CASES / "mim_model.spice"), str(tmp_path)) == 0
    fig = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    assert fig["sndr_ideal_db"] == round(EIGHT_IDEAL_DB, 1)
    assert fig["signal_dbfs"] == pytest.approx(-45.0, abs=0.01)


@pytest.mark.parametrize("field, value", [("levels", 10), ("osr", 1024)])
def test_bench_refuses_what_the_loop_cannot_serve(design, tmp_path, capsys, field, value):
    d = dataclasses.replace(design, **{field: value})
    assert bench.bench(d, str(CASES / "rc_pieces.spice"), str(CASES / "mim_model.spice"), str(tmp_path)) != 0
    out = capsys.readouterr()
    assert not out.out and f"{field}: " in out.err


def test_spectrum_picture_follows_the_description(design, tmp_path):
    _, sndr = bench.spectrum_png(dataclasses.replace(design, levels=8), [1.0] * 9, tmp_path / "s.png")
    assert round(sndr, 3) == EIGHT_IDEAL_DB and (tmp_path / "s.png").stat().st_size > 10_000
    with pytest.raises(ValueError, match="^levels: "):
        bench.spectrum_png(dataclasses.replace(design, levels=10), [1.0] * 9, tmp_path / "t.png")


def test_bench_fails_without_a_readable_netlist(tmp_path):
    run, fig = run_bench(tmp_path, CASES / "garbled.spice")
    assert run.returncode != 0 and "cannot parse" in run.stderr and not fig
    run, fig = run_bench(tmp_path, tmp_path / "none.spice")
    assert run.returncode != 0 and not fig
