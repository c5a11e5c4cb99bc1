"""DAC noise tones of DWA for DC and alternating codes: the five cases of the reference paper.

The DAC noise of cycle n is the sum of the mismatch errors e_i of the elements that DWA
selects. With a periodic code sequence the noise is periodic with some period P, so its
spectrum over a whole number of periods has lines only at multiples of fs/P.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .dwa import select

# The paper's section III: the nine-level example (e0..e6 printed, the text is cut there)
# and the eight-level example (e0..e6).
NINE_LEVEL_PRINTED = (-0.00501779, 0.0019979, -0.0011094, 0.0043524, 0.0010560, -0.00137916, -0.00491779)
EIGHT_LEVEL = (-0.00434686, -0.00124855, -0.00126477, -0.00015978, 0.0039048, 0.0046946, -0.00157939)
# e7 of the nine-level vector is not in the text: chosen here so that e0..e7 sum to zero
NINE_LEVEL = NINE_LEVEL_PRINTED + (-sum(NINE_LEVEL_PRINTED),)


def mismatch(vector: tuple[float, ...], m: int) -> np.ndarray:
    """The vector's first m errors, padded with zeros (e7 = 0 for M = 8, e8 = 0 for M = 9)."""
    e = np.zeros(m)
    e[:min(m, len(vector))] = vector[:m]
    return e


@dataclass(frozen=True)
class Case:
    name: str
    m: int
    codes: tuple[int, ...]     # one period of the code sequence
    vector: tuple[float, ...]
    period: int                # the paper's period P of the DAC noise

    def errors(self) -> np.ndarray:
        return mismatch(self.vector, self.m)


CASES = (
    Case("dc2_m8", 8, (2,), NINE_LEVEL, 4),
    Case("dc4_m8", 8, (4,), NINE_LEVEL, 2),
    Case("dc4_m9", 9, (4,), NINE_LEVEL, 9),
    Case("alt34_m7", 7, (3, 4), EIGHT_LEVEL, 2),
    Case("alt34_m8", 8, (3, 4), EIGHT_LEVEL, 16),
)


def dac_noise(case: Case, cycles: int) -> np.ndarray:
    codes = np.resize(np.array(case.codes), cycles)
    return select(codes, case.m).astype(float) @ case.errors()


def noise_period(n: np.ndarray, tol: float = 1e-15) -> int:
    """The smallest P for which n[t + P] = n[t] over the whole record (within tol)."""
    for p in range(1, len(n) // 2 + 1):
        if np.all(np.abs(n[p:] - n[:-p]) <= tol):
            return p
    raise ValueError(f"no period within half of the {len(n)}-sample record")


@dataclass
class Tones:
    period: int
    record: int
    lines: dict[int, float]       # bin -> |X| / record, lines above the floor
    off_grid: float               # largest |X| / record at a bin that is not a multiple of record / period
    fundamental: int | None       # the lowest nonzero-frequency line, as fs / fundamental

    def quiet_off_grid(self, rel: float = 1e-12) -> bool:
        """Every line off the multiples of fs/P is zero to numerical precision."""
        return self.off_grid <= rel * max(self.lines.values(), default=0.0)

    def text(self) -> str:
        return f"fs/{self.fundamental}" if self.fundamental else "none"


def analyse(n: np.ndarray, floor: float = 1e-12) -> Tones:
    """Lines of a periodic record. The record is trimmed to a whole number of periods."""
    p = noise_period(n)
    count = len(n) // p
    if count < 2:
        raise ValueError("the record holds fewer than two periods")
    x = n[: count * p]
    spectrum = np.abs(np.fft.fft(x)) / len(x)
    on_grid = np.arange(len(x)) % count == 0
    lines = {int(b): float(v) for b, v in enumerate(spectrum) if on_grid[b] and v > floor}
    off = float(spectrum[~on_grid].max()) if (~on_grid).any() else 0.0
    nonzero = [b for b in lines if 0 < b <= len(x) // 2]
    fundamental = None
    if nonzero:
        b = min(nonzero)
        fundamental = len(x) // b if len(x) % b == 0 else None
    return Tones(p, len(x), lines, off, fundamental)


def check(cycles_per_period: int = 64) -> list[tuple[Case, Tones]]:
    found = []
    for case in CASES:
        cycles = cycles_per_period * math.lcm(case.period, len(case.codes), case.m)
        found.append((case, analyse(dac_noise(case, cycles))))
    return found


def main() -> int:
    failed = 0
    for case, tones in check():
        ok = tones.period == case.period and tones.fundamental == case.period and tones.quiet_off_grid()
        failed += not ok
        codes = ", ".join(map(str, case.codes))
        print(f"{case.name}: M {case.m}, codes {codes}, ..: expected fs/{case.period}, found {tones.text()} "
              f"(period {tones.period}, largest line off the multiples of fs/{tones.period} "
              f"{tones.off_grid:.1e}) {'PASS' if ok else 'FAIL'}")
    return 1 if failed else 0
