"""The behavioural third-order modulator of the reference paper, with the slice pair as its DAC.

The paper gives the coefficients but not the drawing of its loop, so each candidate
structure is a step function over the three integrator states; the linear analysis (NTF
poles and gain) probes the same function, so the two can never disagree. The quantiser
has nine levels, -4..4 DAC steps. The DAC is the differential pair of section 2.1: the P
slice takes code k = v + 4 and the N slice 8 - k, each through its own DWA pointer, and the
output is half their difference in units of the mean element weight.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from ..dwa import Dwa
from .spectrum import FULL_SCALE, N, SETTLE, SIGNAL_BIN

COEFFICIENTS = {"a1": 0.64935, "a2": 0.41667, "a3": 0.62176,
                "g1": 2.93018, "g2": 1.19595, "g3": 0.19686, "b1": 0.00767}
LEVELS = 9
HALF = (LEVELS - 1) // 2          # quantiser levels -HALF..HALF, FULL_SCALE = HALF steps
FS = 2.56e6
OSR = 64
BOUND = 1e6                       # a state beyond this counts as a runaway loop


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
    """The P/N slice pair on one weight vector per trial, each slice with its own DWA pointer."""

    def __init__(self, weights: np.ndarray):
        w = np.atleast_2d(np.asarray(weights, float))
        if w.shape[1] < LEVELS - 1 or not np.all(np.isfinite(w)) or np.any(w <= 0):
            raise ValueError(f"weights must be positive, at least {LEVELS - 1} per trial")
        self.w = w / w.mean(axis=1, keepdims=True)
        m = w.shape[1]
        self.p = Dwa(m, streams=len(w))
        self.n = Dwa(m, streams=len(w))

    def __call__(self, v: np.ndarray) -> np.ndarray:
        k = (v + HALF).astype(np.int64)
        sp = self.p.step(k)
        sn = self.n.step(LEVELS - 1 - k)
        return 0.5 * np.einsum("tm,tm->t", sp - sn.astype(float), self.w)


# ---- time domain ------------------------------------------------------------------------

@dataclass
class Run:
    v: np.ndarray              # quantiser output after the settling samples, (trials, N)
    y_max: np.ndarray          # largest |quantiser input| over the run, per trial
    x_max: np.ndarray          # largest |state|, per trial
    runaway: np.ndarray        # a state passed BOUND


def dbfs_to_amplitude(dbfs) -> np.ndarray:
    return FULL_SCALE * 10.0 ** (np.asarray(dbfs, float) / 20.0)


def simulate(s: Structure, amplitude_dbfs, weights: np.ndarray | None = None, n: int = N,
             settle: int = SETTLE, signal_bin: int = SIGNAL_BIN) -> Run:
    """One pass over many trials: amplitude_dbfs and weights (trials, M) broadcast per trial;
    weights None is the ideal DAC."""
    amp = np.atleast_1d(dbfs_to_amplitude(amplitude_dbfs))
    trials = len(amp) if weights is None else max(len(amp), len(np.atleast_2d(weights)))
    amp = np.broadcast_to(amp, (trials,))
    dac = None
    if weights is not None:
        w = np.atleast_2d(weights)
        dac = PairDac(np.broadcast_to(w, (trials, w.shape[1])))
    c = s.coefficients()
    x = (np.zeros(trials), np.zeros(trials), np.zeros(trials))
    total = settle + n
    phase = 2 * np.pi * signal_bin / n
    v_out = np.empty((trials, n))
    y_max = np.zeros(trials)
    x_max = np.zeros(trials)
    for i in range(total):
        y = s.output(x, c)
        v = np.clip(np.floor(y + 0.5), -HALF, HALF)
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
