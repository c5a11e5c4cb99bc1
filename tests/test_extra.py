import math
from pathlib import Path

import numpy as np
import pytest

from rimtile.design import load_design
from rimtile.dsm import extra, loop, spectrum

ROOT = Path(__file__).resolve().parent.parent
SCDAC9 = load_design(ROOT / "designs" / "scdac9.py")
NINE_OF_EIGHT = loop.Modulator(levels=9, units=8)


def test_kit_sigma_by_hand():
    """sw_mm_cmim 4.7e-3 over the model side 4.85 + 0.15 um: 0.094% a sub-unit, half that for four."""
    mm = extra.kit_mismatch()
    assert mm == 4.7e-3
    assert extra.device_sigma(SCDAC9, mm) == pytest.approx(0.0047 / 5.0, rel=1e-9)
    assert extra.element_sigma(SCDAC9, mm) == pytest.approx(0.0047 / 5.0 / 2, rel=1e-9)


def test_drawn_sets_have_the_hand_sigma():
    p, n = extra.kit_sets(np.ones(9), 0.00094, 4, seeds=range(1, 2001))
    for side in (p, n):
        assert np.std(side - 1) == pytest.approx(0.00047, rel=0.1)
        assert abs(np.mean(side - 1)) < 0.00047 / 10


def test_slices_are_drawn_apart_and_repeat_by_seed():
    p, n = extra.kit_sets(np.ones(9), 0.001, 4, seeds=range(1, 4))
    assert not np.allclose(p, n)
    again, _ = extra.kit_sets(np.ones(9), 0.001, 4, seeds=range(1, 4))
    assert np.array_equal(p, again)
    paper_p, paper_n = extra.paper_sets(0.005, seeds=range(1, 4))
    assert paper_p.min() >= 1 and paper_p.max() <= 1.005 and not np.allclose(paper_p, paper_n)


def test_eight_and_nine_elements_take_the_same_sets(monkeypatch):
    seen = {}

    def fake(s, amplitude, weights=None, weights_n=None, modulator=None):
        seen[modulator.units] = (weights, weights_n)
        raise extra.ExtraError("stop")

    monkeypatch.setattr(loop, "simulate", fake)
    p, n = extra.kit_sets(np.linspace(1, 1.008, 9), 0.001, 4, seeds=range(1, 4))
    for units in (8, 9):
        with pytest.raises(extra.ExtraError):
            extra.run_case("x", units, p, n)
    assert seen[8][0].shape == (3, 8) and seen[9][0].shape == (3, 9)
    assert np.array_equal(seen[8][0], seen[9][0][:, :8]) and np.array_equal(seen[8][1], seen[9][1][:, :8])


def record(tone_bin: int | None, tone_amplitude: float) -> np.ndarray:
    k = np.arange(spectrum.N)
    v = 4 * 10 ** (-45 / 20) * np.sin(2 * np.pi * spectrum.SIGNAL_BIN * k / spectrum.N)
    v = v + 1e-6 * np.random.default_rng(7).standard_normal(spectrum.N)
    if tone_bin is not None:
        v = v + tone_amplitude * np.sin(2 * np.pi * tone_bin * k / spectrum.N + 0.3)
    return v


def test_inbd_of_a_planted_tone():
    """A tone of amplitude A reads 20 log10(A / 4) dBFS; none reads -inf."""
    a = 4 * 10 ** (-120 / 20)
    inbd, peak = extra.inband_distortion(record(200, a), NINE_OF_EIGHT)
    assert inbd[0] == pytest.approx(-120, abs=0.3) and peak[0] > 40
    inbd, peak = extra.inband_distortion(record(None, 0), NINE_OF_EIGHT)
    assert inbd[0] == -math.inf and 5 < peak[0] < extra.TONE_DB


def test_inbd_beside_the_signal_leaves_the_signal_out():
    a = 4 * 10 ** (-130 / 20)
    assert extra.inband_distortion(record(40, a), NINE_OF_EIGHT)[0][0] == pytest.approx(-130, abs=0.5)


def test_inbd_out_of_band_is_not_counted():
    a = 4 * 10 ** (-100 / 20)
    assert extra.inband_distortion(record(2000, a), NINE_OF_EIGHT)[0][0] == -math.inf


@pytest.mark.parametrize("sndr, worst", [([70.0, 60.0, 65.0], 1), ([60.0, 70.0, 65.0], 0)])
def test_worst_sample_in_either_order(sndr, worst):
    case = extra.Case("x", np.array(sndr), np.zeros(3), np.zeros(3), np.zeros((3, 4)))
    assert case.worst == worst


def test_mean_power_skips_trials_without_a_tone():
    assert extra.mean_power_db(np.array([-100.0, -math.inf])) == pytest.approx(-100 - 10 * math.log10(2))
    assert extra.mean_power_db(np.array([-math.inf, -math.inf])) == -math.inf


def test_missing_netlist_fails(tmp_path, capsys):
    assert extra.main(SCDAC9, str(tmp_path / "none.spice"), str(tmp_path / "out")) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt scdac9 TOP\nC1 TOP BOT0 lots\n.ends\n")
    assert extra.main(SCDAC9, str(bad), str(tmp_path / "out")) == 1
    assert "extra-element" in capsys.readouterr().err


def test_kit_without_the_parameter_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text("* nothing here\n")
    with pytest.raises(extra.ExtraError, match="0 values of sw_mm_cmim"):
        extra.kit_mismatch(str(tmp_path))


def test_gains_say_when_nine_elements_show_no_tone():
    eight = extra.Case("8", np.array([70.0, 72.0]), np.zeros(2), np.array([-120.0, -math.inf]), np.zeros((2, 4)))
    nine = extra.Case("9", np.array([79.0, 78.0]), np.zeros(2), np.array([-math.inf, -math.inf]), np.zeros((2, 4)))
    text = extra.gains(eight, nine)
    assert "SNDR gain mean 7.5 dB, worst sample 8.0 dB" in text and "no tone in any sample with nine" in text
    both = extra.Case("9", np.array([79.0, 78.0]), np.zeros(2), np.array([-130.0, -math.inf]), np.zeros((2, 4)))
    assert "INBD gain 10.0 dB" in extra.gains(eight, both)
