"""SNDR, signal level and largest in-band spur of the modulator output, one figure per trial."""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

N = 2 ** 16
SETTLE = 2 ** 12
SIGNAL_BIN = 32                   # fs/2048
SIGNAL_BINS = range(28, 37)
FIRST_BIN = 4                     # bins 0..3 hold DC and the window's DC lobe
OSR = 64
FULL_SCALE = 4.0                  # nine levels, -4..4 steps
EMPTY_DBFS = -200.0

BLACKMAN_HARRIS = (0.35875, -0.48829, 0.14128, -0.01168)

_SIGNAL = np.array(SIGNAL_BINS)


class SpectrumError(ValueError):
    pass


def band(osr) -> range:
    """Bins FIRST_BIN..N/(2 OSR); the edge must be a whole bin and lie at or above the last signal bin."""
    if isinstance(osr, bool) or not isinstance(osr, numbers.Integral) or osr < 1:
        raise SpectrumError(f"OSR must be a positive whole number, got {osr!r}")
    edge, rest = divmod(N, 2 * int(osr))
    if rest:
        raise SpectrumError(f"OSR {osr} puts the band edge at bin N/(2 OSR) = {N / (2 * osr):.3f}, "
                            f"not a whole bin of the {N}-sample record")
    if edge < SIGNAL_BINS[-1]:
        raise SpectrumError(f"OSR {osr} puts the band edge at bin {edge}, short of the signal bins "
                            f"{SIGNAL_BINS[0]}..{SIGNAL_BINS[-1]} (input at bin {SIGNAL_BIN})")
    return range(FIRST_BIN, edge + 1)


BAND = band(OSR)                  # 20 kHz at fs 2.56 MHz


def _full_scale(full_scale) -> float:
    if isinstance(full_scale, bool) or not isinstance(full_scale, numbers.Real) or not math.isfinite(full_scale) \
            or full_scale <= 0:
        raise SpectrumError(f"full scale must be a positive number of DAC steps, got {full_scale!r}")
    return float(full_scale)


@dataclass(frozen=True)
class Measurement:
    sndr_db: float | np.ndarray
    signal_dbfs: float | np.ndarray
    spur_dbfs: float | np.ndarray
    spur_bin: int | np.ndarray


def window(n: int) -> np.ndarray:
    """4-term Blackman-Harris, periodic form: a coherent tone spreads over exactly 7 bins."""
    if int(n) != n or n < 1:
        raise SpectrumError(f"window length must be a positive integer, got {n}")
    phase = 2 * np.pi * np.arange(int(n)) / n
    return sum(a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))


_WINDOW = window(N)


def _full_signal(full_scale: float) -> float:
    """Sum of |X|^2 over the signal bins of a full-scale sine."""
    return (full_scale / 2) ** 2 * N * np.sum(_WINDOW ** 2)


def _full_bin(full_scale: float) -> float:
    """The largest single |X|^2 of a full-scale sine."""
    return (full_scale / 2 * np.sum(_WINDOW)) ** 2


def _check(v) -> np.ndarray:
    try:
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise SpectrumError(f"record is not numeric: {e}") from None
    if v.ndim not in (1, 2):
        raise SpectrumError(f"record must be 1-D (samples) or 2-D (trials x samples), got shape {v.shape}")
    length = v.shape[-1]
    if length < N:
        raise SpectrumError(f"record too short: {length} samples, the measurement needs {N}")
    if length != N:
        hint = " (drop the settling samples first)" if length == N + SETTLE else ""
        raise SpectrumError(f"record has {length} samples, expected exactly {N}{hint}")
    bad = ~np.isfinite(v)
    if bad.any():
        where = np.flatnonzero(bad.any(axis=-1)) if v.ndim == 2 else []
        trials = f" in trials {where[:8].tolist()}{'..' if len(where) > 8 else ''}" if len(where) else ""
        raise SpectrumError(f"record holds {int(bad.sum())} non-finite samples{trials}")
    return v


def bins_dbfs(v, full_scale: float = FULL_SCALE) -> np.ndarray:
    """Every bin of the windowed record 0..N/2, in dBFS of a full-scale sine's largest bin."""
    full_scale = _full_scale(full_scale)
    v = _check(v)
    power = np.abs(np.fft.rfft(v * _WINDOW, axis=-1)) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / _full_bin(full_scale))


def measure(v, full_scale: float = FULL_SCALE, osr: int = OSR) -> Measurement:
    """Figures of one record (1-D, floats) or of one record per row (2-D, arrays), full scale
    in DAC steps (half the levels' span) and the band from the OSR.

    A trial whose in-band bins outside the signal hold less than EMPTY_DBFS in total carries
    nothing but round-off, so it has no SNDR or spur: sndr_db and spur_dbfs read nan and
    spur_bin -1. Every comparison with a limit then fails, where an infinite SNDR would pass.
    A quantised modulator output always lies far above that floor.
    """
    full_scale = _full_scale(full_scale)
    bins = band(osr)
    other_bins = np.array([k for k in bins if k not in SIGNAL_BINS])
    v = _check(v)
    power = np.abs(np.fft.rfft(v * _WINDOW, axis=-1)[..., :bins.stop]) ** 2

    # Sum the noise bins directly rather than band minus signal: the difference cancels to
    # zero or below for a clean tone.
    signal = power[..., _SIGNAL].sum(axis=-1)
    other = power[..., other_bins]
    noise = other.sum(axis=-1)
    largest = other.argmax(axis=-1)
    peak = np.take_along_axis(other, largest[..., None], axis=-1)[..., 0]

    empty = noise < _full_signal(full_scale) * 10 ** (EMPTY_DBFS / 10)
    with np.errstate(divide="ignore", invalid="ignore"):
        sndr = np.where(empty, np.nan, 10 * np.log10(signal / noise))
        signal_dbfs = 10 * np.log10(signal / _full_signal(full_scale))
        spur = np.where(empty, np.nan, 10 * np.log10(peak / _full_bin(full_scale)))
    spur_bin = np.where(empty, -1, other_bins[largest])

    if v.ndim == 1:
        return Measurement(float(sndr), float(signal_dbfs), float(spur), int(spur_bin))
    return Measurement(sndr, signal_dbfs, spur, spur_bin)
