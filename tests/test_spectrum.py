import math

import numpy as np
import pytest

from rimtile.dsm.spectrum import (BAND, EMPTY_DBFS, FULL_SCALE, N, SETTLE, SIGNAL_BIN, SIGNAL_BINS,
                                  SpectrumError, band, bins_dbfs, measure, window)

T = np.arange(N)
NOISE_BINS = len(BAND) - len(SIGNAL_BINS)


def tone(dbfs, k=SIGNAL_BIN, phase=0.3):
    return FULL_SCALE * 10 ** (dbfs / 20) * np.sin(2 * np.pi * k * T / N + phase)


def noise(sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(N)


def sndr_by_hand(amplitude, sigma):
    """White noise of variance s^2 puts s^2 * 2 / N into every one-sided bin; the signal
    bins carry the sine's A^2 / 2 plus their own share of the noise."""
    per_bin = sigma ** 2 * 2 / N
    return 10 * math.log10((amplitude ** 2 / 2 + len(SIGNAL_BINS) * per_bin) / (NOISE_BINS * per_bin))


# signal level

def test_full_scale_sine_reads_0_dbfs():
    assert measure(tone(0.0)).signal_dbfs == pytest.approx(0.0, abs=0.01)


def test_minus_45_dbfs_sine_reads_minus_45():
    assert measure(tone(-45.0, phase=1.1)).signal_dbfs == pytest.approx(-45.0, abs=0.01)


def test_full_scale_follows_the_levels():
    """Eight levels span -3.5..3.5 steps: a sine of amplitude 3.5 is full scale there and
    20 log10(3.5/4) = -1.16 dBFS against nine levels."""
    x = 3.5 * np.sin(2 * np.pi * SIGNAL_BIN * T / N + 0.4)
    assert measure(x, full_scale=3.5).signal_dbfs == pytest.approx(0.0, abs=0.01)
    assert measure(x).signal_dbfs == pytest.approx(20 * math.log10(3.5 / 4), abs=0.01)
    assert bins_dbfs(x, 3.5)[SIGNAL_BIN] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("full_scale", [0, -4.0, math.nan, math.inf, "4", True, None])
def test_garbled_full_scale_fails(full_scale):
    with pytest.raises(SpectrumError, match="full scale"):
        measure(tone(-45.0), full_scale=full_scale)
    with pytest.raises(SpectrumError, match="full scale"):
        bins_dbfs(tone(-45.0), full_scale)


def test_window_is_the_periodic_form():
    w = window(N)
    assert w[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert w[N // 2] == pytest.approx(1.0)
    assert np.sum(w) == pytest.approx(0.35875 * N)


# SNDR

@pytest.mark.parametrize("dbfs, sigma, seed", [(-45.0, 1e-3, 1), (-6.0, 3e-2, 2), (-45.0, 3e-5, 3)])
def test_sndr_of_sine_plus_white_noise(dbfs, sigma, seed):
    """One record's SNDR scatters by about 0.3 dB (500 noise bins, two per window width), so
    we average 16 records to keep the check well inside 0.5 dB."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    records = np.stack([tone(dbfs) + noise(sigma, seed * 100 + i) for i in range(16)])
    m = measure(records)
    assert np.mean(m.sndr_db) == pytest.approx(sndr_by_hand(amplitude, sigma), abs=0.5)


def test_sndr_against_rectangular_window():
    """A coherent sine needs no window: with a rectangular one it sits in bin 32 alone. One
    record scatters by about 0.25 dB between the two windows, so the noise powers of 16
    fixed-seed records are averaged first."""
    windowed, plain = [], []
    for seed in range(40, 56):
        x = tone(-45.0) + noise(1e-3, seed)
        power = np.abs(np.fft.rfft(x)) ** 2
        signal = sum(power[k] for k in SIGNAL_BINS)
        plain.append(sum(power[k] for k in BAND if k not in SIGNAL_BINS) / signal)
        windowed.append(10 ** (-measure(x).sndr_db / 10))
    assert 10 * math.log10(np.mean(windowed)) == pytest.approx(10 * math.log10(np.mean(plain)), abs=0.5)


def test_dc_falls_outside_signal_and_noise():
    x = tone(-45.0) + noise(1e-4, 5)
    clean, offset = measure(x), measure(x + 0.18)      # about -27 dBFS of DC
    assert offset.sndr_db == pytest.approx(clean.sndr_db, abs=0.01)
    assert offset.spur_dbfs == pytest.approx(clean.spur_dbfs, abs=0.01)


# spur

def test_planted_tone_found_at_bin_and_level():
    m = measure(tone(-45.0) + tone(-100.0, k=150, phase=0.7) + noise(1e-5, 6))
    assert m.spur_bin == 150
    assert m.spur_dbfs == pytest.approx(-100.0, abs=0.5)


@pytest.mark.parametrize("loud, quiet", [(100, 300), (300, 100)])
def test_two_tones_ranked(loud, quiet):
    x = tone(-45.0) + tone(-100.0, k=loud, phase=0.2) + tone(-106.0, k=quiet, phase=2.0) + noise(1e-5, 7)
    m = measure(x)
    assert m.spur_bin == loud
    assert m.spur_dbfs == pytest.approx(-100.0, abs=0.5)


def test_spur_of_tone_planted_at_band_edge():
    m = measure(tone(-45.0) + tone(-90.0, k=BAND.stop - 1) + noise(1e-5, 8))
    assert m.spur_bin == BAND.stop - 1
    assert m.spur_dbfs == pytest.approx(-90.0, abs=0.5)


# band from the OSR

def test_band_edges():
    assert BAND == band(64) == range(4, 513)
    assert band(512) == range(4, 65)
    assert band(1) == range(4, N // 2 + 1)


@pytest.mark.parametrize("osr, match", [
    (1024, "short of the signal bins"),
    (96, "not a whole bin"),
    (65, "not a whole bin"),
    (0, "positive whole number"),
    (-64, "positive whole number"),
    (64.0, "positive whole number"),
    ("64", "positive whole number"),
    (True, "positive whole number"),
    (None, "positive whole number"),
])
def test_band_refused(osr, match):
    with pytest.raises(SpectrumError, match=match):
        band(osr)
    with pytest.raises(SpectrumError, match=match):
        measure(tone(-45.0), osr=osr)


@pytest.mark.parametrize("loud, quiet, found", [(256, 200, 256), (260, 200, 200), (200, 260, 200), (200, 256, 200)])
def test_spur_within_the_band_of_osr_128(loud, quiet, found):
    """OSR 128 ends the band at bin 256; a tone at 260 leaves it with its whole window lobe."""
    x = tone(-45.0) + tone(-100.0, k=loud, phase=0.2) + tone(-106.0, k=quiet, phase=2.0) + noise(1e-5, 13)
    m = measure(x, osr=128)
    assert m.spur_bin == found
    assert m.spur_dbfs == pytest.approx(-100.0 if found == loud else -106.0, abs=0.5)


def test_tone_one_bin_past_the_edge_shows_by_its_lobe():
    """Bin 257 is outside the band; the band's last bin holds the window's first neighbour,
    a1 / (2 a0) of the peak, -3.34 dB."""
    m = measure(tone(-45.0) + tone(-100.0, k=257) + noise(1e-5, 14), osr=128)
    assert m.spur_bin == 256
    assert m.spur_dbfs == pytest.approx(-100.0 + 20 * math.log10(0.48829 / 2 / 0.35875), abs=0.1)


# records without noise

def test_clean_sine_has_no_sndr_or_spur():
    """A coherent sine leaves only round-off outside bins 32 +- 3, far below EMPTY_DBFS."""
    m = measure(tone(0.0))
    assert math.isnan(m.sndr_db) and math.isnan(m.spur_dbfs) and m.spur_bin == -1
    assert not m.sndr_db >= 72.0 and not m.spur_dbfs <= -110.0


def test_silent_record():
    m = measure(np.zeros(N))
    assert m.signal_dbfs == -math.inf
    assert math.isnan(m.sndr_db) and m.spur_bin == -1


def test_noise_just_above_floor_is_measured():
    sigma = math.sqrt(10 ** ((EMPTY_DBFS + 20) / 10) * FULL_SCALE ** 2 / 2 * N / (2 * NOISE_BINS))
    m = measure(tone(-45.0) + noise(sigma, 9))
    assert np.isfinite(m.sndr_db) and m.spur_bin >= 0


# bad records

@pytest.mark.parametrize("record", [
    np.zeros(N - 1),
    np.zeros(16),
    np.zeros(N + 1),
    np.zeros(N + SETTLE),
    np.zeros((3, N - 1)),
    np.zeros((3, N + 1)),
    np.zeros((2, 3, N)),
    np.float64(1.0),
], ids=["short", "tiny", "long", "with_settling", "2d_short", "2d_long", "3d", "scalar"])
def test_wrong_shape_fails(record):
    with pytest.raises(SpectrumError):
        measure(record)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_fails(value):
    x = tone(-45.0)
    x[1000] = value
    with pytest.raises(SpectrumError, match="non-finite"):
        measure(x)
    trials = np.stack([tone(-45.0), x])
    with pytest.raises(SpectrumError, match=r"trials \[1\]"):
        measure(trials)


def test_spectrum_error_is_value_error():
    with pytest.raises(ValueError):
        measure(np.zeros(N - 1))


# trials

def test_trials_match_single_records():
    rows = [
        tone(-45.0) + noise(1e-3, 10),
        tone(-45.0) + tone(-100.0, k=300) + noise(1e-5, 11),
        tone(-3.0) + noise(1e-2, 12),
        tone(0.0),
    ]
    batch = measure(np.stack(rows))
    assert batch.sndr_db.shape == (len(rows),)
    for i, row in enumerate(rows):
        one = measure(row)
        np.testing.assert_allclose(batch.sndr_db[i], one.sndr_db, rtol=1e-9, equal_nan=True)
        np.testing.assert_allclose(batch.signal_dbfs[i], one.signal_dbfs, rtol=1e-9)
        np.testing.assert_allclose(batch.spur_dbfs[i], one.spur_dbfs, rtol=1e-9, equal_nan=True)
        assert batch.spur_bin[i] == one.spur_bin
