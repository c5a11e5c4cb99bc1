"""Which loop did the paper draw? Every candidate structure with an ideal nine-level DAC,
against the paper's 121 dB peak SNDR, -3 dB maximum stable input and 123 dB dynamic range."""
from __future__ import annotations

import time
from dataclasses import dataclass

import numpy as np

from . import loop
from .spectrum import measure

PAPER = {"peak_sndr_db": 121.0, "max_stable_dbfs": -3.0, "dynamic_range_db": 123.0}
PEAK_GRID = np.arange(-12.0, 0.01, 0.5)
LOW = -60.0                       # dynamic range: SNDR at LOW dBFS plus |LOW|
AT = -45.0


@dataclass
class Row:
    structure: loop.Structure
    pole_radius: float
    oob_gain: float
    peak_sndr_db: float
    peak_at_dbfs: float
    max_stable_dbfs: float | None
    dynamic_range_db: float
    sndr_45_db: float

    @property
    def stable(self) -> bool:
        return self.pole_radius < 1.0

    def distance(self) -> float:
        """How far from the paper: dB of peak SNDR and dynamic range, plus dB of maximum input."""
        if self.max_stable_dbfs is None:
            return float("inf")
        return (abs(self.peak_sndr_db - PAPER["peak_sndr_db"]) + abs(self.dynamic_range_db - PAPER["dynamic_range_db"])
                + abs(self.max_stable_dbfs - PAPER["max_stable_dbfs"]))


def stable_runs(run: loop.Run, sndr: np.ndarray) -> np.ndarray:
    """A run counts as stable when no state ran away, the quantiser input stayed within two
    full scales and the SNDR is positive."""
    return ~run.runaway & (run.y_max < 2 * loop.NINE.full_scale) & (sndr > 0)


def evaluate(s: loop.Structure) -> Row:
    amps = np.concatenate([PEAK_GRID, [AT, LOW]])
    run = loop.simulate(s, amps)
    with np.errstate(all="ignore"):
        sndr = np.where(np.isfinite(run.v).all(axis=1), measure(np.nan_to_num(run.v)).sndr_db, -np.inf)
    ok = stable_runs(run, sndr)
    grid = slice(0, len(PEAK_GRID))
    peak_sndr, peak_at, max_stable = -np.inf, float("nan"), None
    for a, x, good in zip(PEAK_GRID, sndr[grid], ok[grid]):
        if good:
            max_stable = float(a)
            if x > peak_sndr:
                peak_sndr, peak_at = float(x), float(a)
    return Row(s, float(np.max(np.abs(loop.ntf_poles(s)))), loop.out_of_band_gain(s), peak_sndr, peak_at,
               max_stable, float(sndr[-1] - LOW if ok[-1] else -np.inf), float(sndr[-2] if ok[-2] else -np.inf))


def table(rows: list[Row]) -> str:
    def f(v, fmt="{:.1f}"):
        return "-" if v is None or not np.isfinite(v) else fmt.format(v)
    out = ["| structure | NTF pole radius | out-of-band NTF gain | peak SNDR (dB) | at (dBFS) | max stable input "
           "(dBFS) | dynamic range (dB) | SNDR at -45 dBFS (dB) |",
           "|---|---|---|---|---|---|---|---|",
           f"| the paper (section III) | | | {PAPER['peak_sndr_db']:.0f} | | {PAPER['max_stable_dbfs']:.0f} | "
           f"{PAPER['dynamic_range_db']:.0f} | |"]
    for r in rows:
        if r.max_stable_dbfs is None:
            out.append(f"| `{r.structure.name}` | {r.pole_radius:.3f} | {r.oob_gain:.2f} | unstable at every input | | | | |")
            continue
        out.append(f"| `{r.structure.name}` | {r.pole_radius:.3f} | {r.oob_gain:.2f} | {f(r.peak_sndr_db)} | "
                   f"{f(r.peak_at_dbfs)} | {f(r.max_stable_dbfs)} | {f(r.dynamic_range_db)} | {f(r.sndr_45_db)} |")
    return "\n".join(out)


def main() -> int:
    start = time.monotonic()
    rows = [evaluate(s) for s in loop.STRUCTURES]
    print(table(rows))
    print()
    for r in rows:
        print(f"- `{r.structure.name}`: {r.structure.about}")
    best = min(rows, key=Row.distance)
    print()
    print(f"Closest to the paper: `{best.structure.name}` ({best.distance():.1f} dB off in peak SNDR, dynamic "
          f"range and maximum stable input together). Ideal nine-level DAC, {loop.N} samples after {loop.SETTLE}, "
          f"input at fs/2048; peak searched over {PEAK_GRID[0]:g} to {PEAK_GRID[-1]:g} dBFS in 0.5 dB steps; "
          f"dynamic range = SNDR at {LOW:g} dBFS + {-LOW:g} dB. {time.monotonic() - start:.0f} s.")
    return 0
