"""What the extra unit element buys: the loop at -45 dBFS with eight and with nine elements under
the kit's MIM mismatch, P and N slices drawn apart, beside the reference paper's section V case."""
from __future__ import annotations

import math
import os
import re
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech, weights as weights_mod
from . import loop, spectrum
from .bench import AT, kept, plot_spectrum

SEEDS = range(1, 31)
PAPER_SPREADS = (0.005, 0.02)
PAPER_GAINS = {"sndr_db": 12.0, "inbd_db": 20.0}

# A tone is a local peak at least this far above the in-band noise level around it. At 10 dB
# about one bin in a thousand of plain noise passed, which made tones of noise alone.
TONE_DB = 15.0
FLOOR_BINS = 31                   # span of the running median that gives the noise level
LOBE = 3                          # bins each side of a peak in the window's main lobe


class ExtraError(Exception):
    pass


def kit_mismatch(pdk_root: str | None = None) -> float:
    """sw_mm_cmim, the kit's MIM area mismatch: sigma(C)/C = sw_mm_cmim / sqrt(wc lc) per device."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous" \
        / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise ExtraError(f"cannot read the kit's mismatch parameter: {e}") from None
    found = re.findall(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise ExtraError(f"{path}: {len(found)} values of sw_mm_cmim")
    return float(found[0])


def device_sigma(d, mm: float) -> float:
    """Relative sigma of one sub-unit: the kit takes the model's area (w + dw)(l + dw)."""
    side = d.cap_side_nm / 1000 + tech.MIM_DW_UM
    return mm / side


def element_sigma(d, mm: float) -> float:
    """Relative sigma of an element of d.split equal sub-units drawn independently."""
    return device_sigma(d, mm) / math.sqrt(d.split)


def kit_sets(w: np.ndarray, sigma_device: float, split: int, seeds=SEEDS) -> tuple[np.ndarray, np.ndarray]:
    """(P, N) weight sets, one row a seed: each sub-unit of element i takes w_i / split (1 + e),
    e ~ N(0, sigma_device), P and N from streams of their own. The first eight columns serve M = 8."""
    w = np.asarray(w, float)
    sides = []
    for side in (0, 1):
        rows = []
        for seed in seeds:
            e = np.random.default_rng([seed, side]).standard_normal((len(w), split)) * sigma_device
            rows.append(w * (1 + e.mean(axis=1)))
        sides.append(np.array(rows))
    return sides[0], sides[1]


def paper_sets(spread: float, m: int = 9, seeds=SEEDS) -> tuple[np.ndarray, np.ndarray]:
    """The paper's section V case: each element's error drawn between 0 and spread."""
    sides = []
    for side in (0, 1):
        sides.append(np.array([1 + np.random.default_rng([seed, side, 5]).uniform(0, spread, m) for seed in seeds]))
    return sides[0], sides[1]


def inband_distortion(v: np.ndarray, modulator: loop.Modulator) -> tuple[np.ndarray, np.ndarray]:
    """(INBD in dBFS, highest peak above its noise level in dB) per trial. INBD is the reference
    paper's "total power of in-band tones above the noise level" (section IV.A): each in-band
    local peak outside the signal bins at least TONE_DB above the running median of the bins
    around it, its main lobe's power above that median summed. A trial without such a tone
    reads -inf."""
    v = np.atleast_2d(v)
    band = modulator.band
    power = np.abs(np.fft.rfft(v * spectrum._WINDOW, axis=-1)[:, :band.stop + LOBE + 1]) ** 2
    bins = np.array([k for k in band if k not in spectrum.SIGNAL_BINS])
    half = FLOOR_BINS // 2
    total = np.zeros(len(v))
    highest = np.zeros(len(v))
    full = spectrum._full_signal(modulator.full_scale)
    for t in range(len(v)):
        p = power[t]
        floor = np.array([np.median(p[bins[max(0, i - half):i + half + 1]]) for i in range(len(bins))])
        for i, k in enumerate(bins):
            if p[k] < p[k - 1] or p[k] < p[k + 1]:
                continue
            highest[t] = max(highest[t], p[k] / floor[i])
            if p[k] < floor[i] * 10 ** (TONE_DB / 10):
                continue
            lobe = [j for j in range(k - LOBE, k + LOBE + 1)
                    if j >= spectrum.FIRST_BIN and j not in spectrum.SIGNAL_BINS]
            total[t] += np.sum(np.maximum(p[lobe] - floor[i], 0))
    with np.errstate(divide="ignore"):
        return 10 * np.log10(total / full), 10 * np.log10(highest)


@dataclass
class Case:
    label: str
    sndr_db: np.ndarray
    spur_dbfs: np.ndarray
    inbd_dbfs: np.ndarray
    v: np.ndarray
    peak_db: np.ndarray | None = None

    @property
    def worst(self) -> int:
        return int(np.nanargmin(self.sndr_db))


def run_case(label: str, units: int, p: np.ndarray, n: np.ndarray) -> Case:
    modulator = loop.Modulator(levels=9, units=units)
    run = loop.simulate(kept(), AT, weights=p[:, :units], weights_n=n[:, :units], modulator=modulator)
    if run.runaway.any():
        raise ExtraError(f"{label}: the loop ran away in {int(run.runaway.sum())} trials")
    m = modulator.measure(run.v)
    inbd, peak = inband_distortion(run.v, modulator)
    return Case(label, m.sndr_db, m.spur_dbfs, inbd, run.v, peak)


def mean_power_db(dbfs: np.ndarray) -> float:
    """10 log10 of the mean power; a trial at -inf adds nothing."""
    linear = np.mean(10 ** (np.asarray(dbfs) / 10))
    return 10 * math.log10(linear) if linear > 0 else -math.inf


def row(case: Case) -> str:
    inbd = mean_power_db(case.inbd_dbfs)
    tones = int(np.sum(np.isfinite(case.inbd_dbfs)))
    shown = "none" if math.isinf(inbd) else f"{inbd:.1f}"
    peak = "" if case.peak_db is None else f" {np.median(case.peak_db):.1f} / {np.max(case.peak_db):.1f} |"
    return (f"| {case.label} | {np.mean(case.sndr_db):.1f} | {np.min(case.sndr_db):.1f} | {np.max(case.spur_dbfs):.1f} | "
            f"{shown} | {tones} of {len(case.sndr_db)} |{peak}")


def gains(eight: Case, nine: Case) -> str:
    d = nine.sndr_db - eight.sndr_db
    before, after = mean_power_db(eight.inbd_dbfs), mean_power_db(nine.inbd_dbfs)
    if math.isinf(after) and not math.isinf(before):
        inbd = f"INBD {before:.1f} dBFS with eight elements, no tone in any sample with nine"
    elif math.isinf(before):
        inbd = "no tone in any sample with eight elements"
    else:
        inbd = f"INBD gain {before - after:.1f} dB"
    return (f"SNDR gain mean {np.mean(d):.1f} dB, worst sample {np.min(nine.sndr_db) - np.min(eight.sndr_db):.1f} dB; "
            f"{inbd}")


def table(groups: list[tuple[str, Case, Case]]) -> str:
    lines = ["| case | SNDR mean (dB) | SNDR worst (dB) | worst spur (dBFS) | INBD, mean power (dBFS) | "
             "samples with a tone | highest peak above its noise level, median / largest (dB) |",
             "|---|---|---|---|---|---|---|"]
    lines += [row(case) for _, eight, nine in groups for case in (eight, nine)]
    lines += [""] + [f"{label}: {gains(eight, nine)}" for label, eight, nine in groups]
    return "\n".join(lines)


def spectrum_png(case: Case, modulator: loop.Modulator, png: Path) -> None:
    plot_spectrum(case.v[case.worst], modulator, f"{case.label}, worst sample (seed {SEEDS[case.worst]}): "
                                                 f"SNDR {case.sndr_db[case.worst]:.1f} dB", png)


def main(d, netlist: str | None, out: str) -> int:
    """The study's two tables and the worst samples' spectra, printed and written under out."""
    import sys
    start = time.perf_counter()
    try:
        if not netlist or not Path(netlist).is_file():
            raise ExtraError(f"no extracted netlist at {netlist}")
        work = Path(tempfile.mkdtemp(prefix="extra"))
        w = np.array(weights_mod.typical(Path(netlist), d, work))
        mm = kit_mismatch()
        sigma_d, sigma_e = device_sigma(d, mm), element_sigma(d, mm)
        cases = []
        for scale in (1, 2):
            p, n = kit_sets(w, scale * sigma_d, d.split)
            label = "kit sigma" if scale == 1 else "twice the kit sigma"
            cases.append((label, run_case(f"M = 8, {label}", 8, p, n), run_case(f"M = 9, {label}", 9, p, n)))
        paper = []
        for spread in PAPER_SPREADS:
            p, n = paper_sets(spread)
            label = f"errors 0 to {100 * spread:g}%"
            paper.append((label, run_case(f"M = 8, {label}", 8, p, n), run_case(f"M = 9, {label}", 9, p, n)))
    except (ExtraError, weights_mod.WeightsError, ValueError) as e:
        print(f"extra-element: {e}", file=sys.stderr)
        return 1
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for case, units in ((cases[0][1], 8), (cases[0][2], 9)):
        spectrum_png(case, loop.Modulator(levels=9, units=units), folder / f"worst_m{units}.png")
    print(f"kit: sw_mm_cmim {mm:g}; sub-unit {d.cap_side_nm / 1000:g} um drawn, model area "
          f"{(d.cap_side_nm / 1000 + tech.MIM_DW_UM) ** 2:.2f} um2: sigma {100 * sigma_d:.4f}% a sub-unit, "
          f"{100 * sigma_e:.4f}% an element of {d.split}")
    print(f"extracted weights at tt from {netlist}: {', '.join(f'{x * 1e15:.3f}' for x in w)} fF")
    print(f"-45 dBFS at fs/2048, 2^16 samples, seeds {SEEDS[0]}..{SEEDS[-1]}, P and N drawn apart\n")
    print(table(cases))
    print(f"\nthe reference paper's section V case (1000 trials there, {len(SEEDS)} here); the paper: SNDR gain up to "
          f"{PAPER_GAINS['sndr_db']:g} dB and INBD gain up to {PAPER_GAINS['inbd_db']:g} dB on average\n")
    print(table(paper))
    print(f"\nspectra of the worst samples at the kit sigma: {folder / 'worst_m8.png'}, {folder / 'worst_m9.png'} "
          f"({time.perf_counter() - start:.0f} s)")
    return 0
