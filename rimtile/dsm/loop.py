"""The behavioural third-order modulator of the reference paper, with the slice pair as its DAC.

The paper gives the coefficients but not the drawing of its loop, so each candidate
structure is a step function over the three integrator states; the linear analysis (NTF
poles and gain) probes the same function, so the two can never disagree. Levels, units and
OSR come from the design's description: an odd count of levels is quantised mid-tread
(-4..4 DAC steps for nine), an even count mid-rise (-3.5..3.5 for eight). The DAC is the
differential pair of section 2.1: the P slice takes code k and the N slice levels - 1 - k,
each through its own DWA pointer, and the output is half their difference in units of the
pair's mean element weight.
"""
from __future__ import annotations

import numbers
from dataclasses import dataclass
from typing import Callable

import numpy as np

from ..dwa import Dwa
from . import spectrum
from .spectrum import N, SETTLE, SIGNAL_BIN, SpectrumError

COEFFICIENTS = {"a1": 0.64935, "a2": 0.41667, "a3": 0.62176,
                "g1": 2.93018, "g2": 1.19595, "g3": 0.19686, "b1": 0.00767}
SERVED_LEVELS = (8, 9)            # the paper gives its coefficients for these two
LEVELS = 9
OSR = spectrum.OSR
FS = 2.56e6
BOUND = 1e6                       # a state beyond this counts as a runaway loop


class LoopError(ValueError):
    """A description the loop cannot serve; the message starts with the field's name."""

    def __init__(self, field_name: str, reason: str):
        super().__init__(f"{field_name}: {reason}")
        self.field = field_name


def _whole(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise LoopError(name, f"must be a whole number, got {value!r}")
    return int(value)


@dataclass(frozen=True)
class Modulator:
    """What the loop takes from a description: quantiser levels, DAC unit elements per slice, OSR."""
    levels: int = LEVELS
    units: int = LEVELS
    osr: int = OSR

    def __post_init__(self):
        levels, units = _whole("levels", self.levels), _whole("units", self.units)
        _whole("osr", self.osr)
        if levels not in SERVED_LEVELS:
            raise LoopError("levels", f"the loop serves {SERVED_LEVELS[0]} or {SERVED_LEVELS[1]} levels, for which "
                                      f"the reference paper gives its coefficients; got {levels}")
        if units < levels - 1:
            raise LoopError("units", f"{units} units cannot make {levels} levels (at least {levels - 1})")
        try:
            spectrum.band(self.osr)
        except SpectrumError as e:
            raise LoopError("osr", str(e)) from None

    @classmethod
    def of(cls, d) -> "Modulator":
        """The modulator of a design description (anything with levels, units and osr)."""
        values = {}
        for name in ("levels", "units", "osr"):
            if not hasattr(d, name):
                raise LoopError(name, "is missing from the description")
            values[name] = getattr(d, name)
        return cls(**values)

    @property
    def half(self) -> float:
        """Largest quantiser output, and the full scale, in DAC steps."""
        return (self.levels - 1) / 2

    @property
    def full_scale(self) -> float:
        return self.half

    @property
    def band(self) -> range:
        return spectrum.band(self.osr)

    def quantise(self, y: np.ndarray) -> np.ndarray:
        if self.levels % 2:
            return np.clip(np.floor(y + 0.5), -self.half, self.half)
        return np.clip(np.floor(y) + 0.5, -self.half, self.half)

    def measure(self, v) -> spectrum.Measurement:
        return spectrum.measure(v, self.full_scale, self.osr)

    def bins_dbfs(self, v) -> np.ndarray:
        return spectrum.bins_dbfs(v, self.full_scale)


NINE = Modulator()
FULL_SCALE = NINE.full_scale


@dataclass(frozen=True)
class Structure:
    """One reading of the paper's Fig. 1(b): step(x, u, d, c) -> new states, y(x, c) -> quantiser input."""
    name: str
    about: str
    step: Callable
    output: Callable
    swapped: bool = False

    def coefficients(self) -> dict[str, float]:
        c = dict(COEFFICIENTS)
        if self.swapped:
            c.update(a1=COEFFICIENTS["g1"], a2=COEFFICIENTS["g2"], a3=COEFFICIENTS["g3"],
                     g1=COEFFICIENTS["a1"], g2=COEFFICIENTS["a2"], g3=COEFFICIENTS["a3"])
        return c


# ---- candidate structures ---------------------------------------------------------------
# x1, x2, x3 are the integrator outputs, u the input, d the DAC output, all in DAC steps.

def _ciff_out(x, c):
    return c["a1"] * x[0] + c["a2"] * x[1] + c["a3"] * x[2]


def _ciff_delaying(resonator):
    def step(x, u, d, c):
        x1, x2, x3 = x
        r = c["b1"] * x3
        n1 = x1 + c["g1"] * (u - d)
        if resonator == "after":
            n2 = x2 + c["g2"] * x1 - r
        elif resonator == "inside":
            n2 = x2 + c["g2"] * (x1 - r)
        else:                       # around integrators 1 and 2 instead
            n1 = n1 - c["b1"] * x2
            n2 = x2 + c["g2"] * x1
        n3 = x3 + c["g3"] * x2
        return n1, n2, n3
    return step


def _ciff_nondelaying(x, u, d, c):
    x1, x2, x3 = x
    n1 = x1 + c["g1"] * (u - d)
    n2 = x2 + c["g2"] * n1 - c["b1"] * x3
    n3 = x3 + c["g3"] * n2
    return n1, n2, n3


def _cifb(delaying: bool):
    def step(x, u, d, c):
        x1, x2, x3 = x
        n1 = x1 + c["g1"] * (u - c["a1"] * d)
        n2 = x2 + c["g2"] * ((x1 if delaying else n1) - c["a2"] * d) - c["b1"] * x3
        n3 = x3 + c["g3"] * ((x2 if delaying else n2) - c["a3"] * d)
        return n1, n2, n3
    return step


def _last(x, c):
    return x[2]


STRUCTURES = (
    Structure("ciff_delay_b1_after_g2", "feed-forward, delaying integrators, b1 from x3 into integrator 2 after g2",
              _ciff_delaying("after"), _ciff_out),
    Structure("ciff_delay_b1_inside_g2", "feed-forward, delaying integrators, b1 from x3 into integrator 2 inside g2",
              _ciff_delaying("inside"), _ciff_out),
    Structure("ciff_delay_b1_x2_to_1", "feed-forward, delaying integrators, b1 from x2 into integrator 1",
              _ciff_delaying("first"), _ciff_out),
    Structure("ciff_nondelay", "feed-forward, non-delaying integrators 2 and 3, b1 from x3 into integrator 2",
              _ciff_nondelaying, _ciff_out),
    Structure("cifb_delay", "distributed feedback (a1..a3 from the DAC), delaying integrators, b1 from x3 into 2",
              _cifb(True), _last),
    Structure("cifb_nondelay", "distributed feedback, non-delaying integrators 2 and 3, b1 from x3 into 2",
              _cifb(False), _last),
    Structure("ciff_delay_swapped", "feed-forward, delaying, a and g read the other way round (a gains, g weights)",
              _ciff_delaying("after"), _ciff_out, swapped=True),
    Structure("cifb_delay_swapped", "distributed feedback, delaying, a and g read the other way round",
              _cifb(True), _last, swapped=True),
)
KEPT = "ciff_delay_b1_inside_g2"   # closest to the paper (report "Reconstruction of the paper's loop")


def structure(name: str) -> Structure:
    for s in STRUCTURES:
        if s.name == name:
            return s
    raise KeyError(f"no loop structure {name!r}")


# ---- linear analysis --------------------------------------------------------------------

def state_space(s: Structure):
    """A, B_u, B_v and C of the loop with the quantiser taken out (v = y + e)."""
    c = s.coefficients()
    zero = (0.0, 0.0, 0.0)
    a = np.column_stack([s.step(tuple(np.eye(3)[j]), 0.0, 0.0, c) for j in range(3)])
    bu = np.array(s.step(zero, 1.0, 0.0, c))
    bv = np.array(s.step(zero, 0.0, 1.0, c))
    cy = np.array([s.output(tuple(np.eye(3)[j]), c) for j in range(3)])
    return a, bu, bv, cy


def ntf(s: Structure, z: np.ndarray) -> np.ndarray:
    """NTF(z) = 1 / (1 - C (zI - A)^-1 B_v)."""
    a, _, bv, cy = state_space(s)
    out = []
    for zi in np.atleast_1d(z):
        out.append(1.0 / (1.0 - cy @ np.linalg.solve(zi * np.eye(3) - a, bv)))
    return np.array(out)


def ntf_poles(s: Structure) -> np.ndarray:
    a, _, bv, cy = state_space(s)
    return np.linalg.eigvals(a + np.outer(bv, cy))


def out_of_band_gain(s: Structure, points: int = 4096) -> float:
    w = np.linspace(np.pi / OSR, np.pi, points)
    return float(np.max(np.abs(ntf(s, np.exp(1j * w)))))


# ---- the DAC ----------------------------------------------------------------------------

class PairDac:
    """The P/N slice pair, one weight vector per slice and trial, each slice with its own DWA pointer.

    weights_n None gives the N slice the P slice's vector (one layout for both).
    """

    def __init__(self, weights_p: np.ndarray, weights_n: np.ndarray | None = None, levels: int = LEVELS):
        wp = self._checked(weights_p, levels, "P")
        wn = wp if weights_n is None else self._checked(weights_n, levels, "N")
        if wn.shape != wp.shape:
            raise ValueError(f"the slices' weights differ in shape: P {wp.shape}, N {wn.shape}")
        # One step for the pair, the mean over both slices: a step of each slice's own mean
        # would hide a gain difference between the two arrays, which shows as an offset.
        step = 0.5 * (wp.mean(axis=1, keepdims=True) + wn.mean(axis=1, keepdims=True))
        self.levels = levels
        self.wp = wp / step
        self.wn = wn / step
        self.difference = None if weights_n is None else self.wp - self.wn
        self.p = Dwa(wp.shape[1], streams=len(wp))
        self.n = Dwa(wp.shape[1], streams=len(wp))

    @staticmethod
    def _checked(weights, levels: int, side: str) -> np.ndarray:
        w = np.atleast_2d(np.asarray(weights, float))
        if w.ndim != 2 or w.shape[1] < levels - 1 or not np.all(np.isfinite(w)) or np.any(w <= 0):
            raise ValueError(f"{side} slice: weights must be positive, at least {levels - 1} per trial, "
                             f"got shape {w.shape}")
        return w

    def __call__(self, v: np.ndarray) -> np.ndarray:
        k = (v + (self.levels - 1) / 2).astype(np.int64)
        sp = self.p.step(k)
        sn = self.n.step(self.levels - 1 - k)
        # sp.wp - sn.wn, written so that one vector for both slices keeps the exact sums
        d = np.einsum("tm,tm->t", sp - sn.astype(float), self.wp)
        if self.difference is not None:
            d = d + np.einsum("tm,tm->t", sn.astype(float), self.difference)
        return 0.5 * d


# ---- time domain ------------------------------------------------------------------------

@dataclass
class Run:
    v: np.ndarray              # quantiser output after the settling samples, (trials, N)
    y_max: np.ndarray          # largest |quantiser input| over the run, per trial
    x_max: np.ndarray          # largest |state|, per trial
    runaway: np.ndarray        # a state passed BOUND


def dbfs_to_amplitude(dbfs, full_scale: float = FULL_SCALE) -> np.ndarray:
    return full_scale * 10.0 ** (np.asarray(dbfs, float) / 20.0)


def simulate(s: Structure, amplitude_dbfs, weights: np.ndarray | None = None, weights_n: np.ndarray | None = None,
             n: int = N, settle: int = SETTLE, signal_bin: int = SIGNAL_BIN, modulator: Modulator = NINE) -> Run:
    """One pass over many trials: amplitude_dbfs and the weights (trials, units) broadcast per
    trial. weights None is the ideal DAC; weights_n None puts the P slice's weights on the N slice."""
    amp = np.atleast_1d(dbfs_to_amplitude(amplitude_dbfs, modulator.full_scale))
    if weights is None and weights_n is not None:
        raise ValueError("weights for the N slice alone: give the P slice's as well")
    rows = [len(amp)] + [len(np.atleast_2d(w)) for w in (weights, weights_n) if w is not None]
    trials = max(rows)
    amp = np.broadcast_to(amp, (trials,))
    dac = None
    if weights is not None:
        sides = []
        for w in (weights, weights_n):
            if w is None:
                sides.append(None)
                continue
            w = np.atleast_2d(w)
            if w.shape[-1] != modulator.units:
                raise ValueError(f"{w.shape[-1]} weights per trial for a DAC of {modulator.units} units")
            sides.append(np.broadcast_to(w, (trials, w.shape[1])))
        dac = PairDac(*sides, levels=modulator.levels)
    c = s.coefficients()
    x = (np.zeros(trials), np.zeros(trials), np.zeros(trials))
    total = settle + n
    phase = 2 * np.pi * signal_bin / n
    v_out = np.empty((trials, n))
    y_max = np.zeros(trials)
    x_max = np.zeros(trials)
    for i in range(total):
        y = s.output(x, c)
        v = modulator.quantise(y)
        d = v if dac is None else dac(v)
        u = amp * np.sin(phase * i)
        x = s.step(x, u, d, c)
        np.maximum(y_max, np.abs(y), out=y_max)
        if i >= settle:
            v_out[:, i - settle] = v
        if i % 256 == 0:
            big = np.max(np.abs(np.stack(x)), axis=0)
            np.maximum(x_max, np.where(np.isfinite(big), big, np.inf), out=x_max)
            if np.all(x_max > BOUND):
                break
    return Run(v_out, y_max, x_max, x_max > BOUND)


def mismatch_sets(seeds, spread: float, m: int = LEVELS) -> np.ndarray:
    """Weight sets 1 + e, e mean-free from a fixed seed and scaled so that max |e_i| = spread."""
    sets = []
    for seed in seeds:
        e = np.random.default_rng(seed).standard_normal(m)
        e -= e.mean()
        sets.append(1.0 + spread * e / np.max(np.abs(e)))
    return np.array(sets)
