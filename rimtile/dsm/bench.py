"""The loop bench and the loop's other printed figures (peak SNDR, the DR4 budget, throughput)."""
from __future__ import annotations

import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from .. import weights as weights_mod
from . import loop, study

AT = -45.0
SPUR_SEEDS = range(1, 21)
SPUR_SPREAD = 0.005


def kept() -> loop.Structure:
    return loop.structure(loop.KEPT)


def run_sets(sets: np.ndarray, amplitude: float = AT, s: loop.Structure | None = None,
             modulator: loop.Modulator = loop.NINE):
    """One weight set per trial, the same set on both slices."""
    run = loop.simulate(s or kept(), amplitude, weights=sets, modulator=modulator)
    if run.runaway.any():
        raise RuntimeError(f"the loop ran away in {int(run.runaway.sum())} of {len(sets)} trials")
    return modulator.measure(run.v)


def worst(spurs: np.ndarray) -> int:
    """The set with the highest spur; a set without noise (spur nan) counts as the worst."""
    return int(np.argmax(spurs))


def measure(modulator: loop.Modulator, w: list[float]):
    """The loop with the weights w, an ideal DAC and the 20 mismatch sets, in one pass."""
    extracted = np.array(w) / np.mean(w)
    sets = np.vstack([extracted, np.ones(len(w)), loop.mismatch_sets(SPUR_SEEDS, SPUR_SPREAD, len(w))])
    return run_sets(sets, modulator=modulator), extracted


def figures(d, w: list[float]) -> dict[str, float]:
    """The bench's two row figures for weights w, rounded as the bench prints them."""
    m, _ = measure(loop.Modulator.of(d), w)
    spurs = m.spur_dbfs[2:]
    return {"sndr_db": round(float(m.sndr_db[0]), 1), "spur_dbfs": round(float(spurs[worst(spurs)]), 1)}


def bench(d, netlist: str | None, header: str | None, workdir: str | None) -> int:
    """The signoff bench: SNDR at -45 dBFS with the extracted weights and with an ideal DAC,
    and the worst in-band spur over 20 fixed-seed weight sets of 0.5% largest mismatch. Each
    weight set serves both slices: the extracted one because both slices are one layout, the
    mismatch sets as the harsher reading of two arrays."""
    try:
        modulator = loop.Modulator.of(d)
    except loop.LoopError as e:
        print(f"loop: {getattr(d, 'name', 'design')}: {e}", file=sys.stderr)
        return 2
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("loop: give --netlist, or run under signoff ($SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    work = Path(workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="loop"))
    work.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    try:
        # the weights are normalised to their mean, so without a corner the typical one serves
        if header:
            w, _ = weights_mod.weights(Path(netlist), d.name, d.units, Path(header), work)
        else:
            w = weights_mod.typical(Path(netlist), d, work)
    except weights_mod.WeightsError as e:
        print(f"loop: {e}", file=sys.stderr)
        return 1
    try:
        m, extracted = measure(modulator, w)
    except RuntimeError as e:
        print(f"loop: {e}", file=sys.stderr)
        return 1
    spurs = m.spur_dbfs[2:]
    highest = worst(spurs)
    print(f"sndr_db = {m.sndr_db[0]:.1f}")
    print(f"sndr_ideal_db = {m.sndr_db[1]:.1f}")
    print(f"signal_dbfs = {m.signal_dbfs[0]:.3f}")
    # The loop is chaotic: a change in the 13th digit of the weights moves the worst spur
    # by up to 3 dB, so the spurs are printed to 0.1 dB.
    print(f"spur_extracted_dbfs = {m.spur_dbfs[0]:.1f}")
    print(f"spur_dbfs = {spurs[highest]:.1f}")
    print(f"spur_seed = {SPUR_SEEDS[highest]}")
    print(f"sndr_mismatch_min_db = {np.min(m.sndr_db[2:]):.1f}")
    print(f"# structure {loop.KEPT}, {modulator.levels} levels on {modulator.units} units, OSR {modulator.osr}; "
          f"extracted weights spread {100 * np.max(np.abs(extracted - 1)):.4f} %; "
          f"worst spur at bin {int(m.spur_bin[2 + highest])} (seed {SPUR_SEEDS[highest]})")
    return 0


def peak() -> int:
    row = study.evaluate(kept())
    print(f"peak SNDR {row.peak_sndr_db:.1f} dB at {row.peak_at_dbfs:g} dBFS, ideal nine-level DAC "
          f"(the paper, section III: 121 dB); maximum stable input {row.max_stable_dbfs:g} dBFS (the paper: -3 dB); "
          f"dynamic range {row.dynamic_range_db:.1f} dB (the paper: 123 dB); structure {loop.KEPT}")
    return 0


def budget() -> int:
    """DR4: synthetic weight sets of 0.2% and 0.05% spread, and the loop's throughput."""
    seeds = range(1, 21)
    for spread in (0.002, 0.0005):
        sets = np.vstack([np.ones(loop.LEVELS), loop.mismatch_sets(seeds, spread)])
        m = run_sets(sets)
        s = m.sndr_db[1:]
        print(f"spread {100 * spread:.2f} %: SNDR at -45 dBFS over seeds 1..20 min {s.min():.1f}, median "
              f"{np.median(s):.1f}, max {s.max():.1f} dB; worst spur {m.spur_dbfs[1:].max():.1f} dBFS; "
              f"ideal DAC {m.sndr_db[0]:.1f} dB")
    for trials in (1, 1000):
        sets = np.ones((trials, loop.LEVELS))
        start = time.perf_counter()
        loop.simulate(kept(), AT, weights=sets)
        took = time.perf_counter() - start
        samples = loop.N + loop.SETTLE
        print(f"throughput, {trials} trial{'s' if trials > 1 else ''} in one pass: {samples * trials / took:.3g} "
              f"samples/s ({took:.1f} s for {samples} samples each, one core of {os.cpu_count()})")
    return 0


def plot_spectrum(v: np.ndarray, modulator: loop.Modulator, title: str, png: Path) -> Path:
    """One output record's spectrum up to fs/2 with the band edge, as a picture."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    level = modulator.bins_dbfs(v)
    f = np.arange(len(level)) * loop.FS / len(v)
    fig, ax = plt.subplots(figsize=(8, 4.5))
    ax.semilogx(f[1:], np.maximum(level[1:], -300), lw=0.6)
    ax.axvline(loop.FS / (2 * modulator.osr), color="grey", ls="--", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (one bin)")
    ax.set_ylim(-200, 10)
    ax.set_title(title)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


def spectrum_png(d, w: list[float], png: Path) -> tuple[Path, float]:
    """The loop's output spectrum at -45 dBFS with one weight vector for both slices, as a picture."""
    modulator = loop.Modulator.of(d)
    run = loop.simulate(kept(), AT, weights=np.array(w) / np.mean(w), modulator=modulator)
    v = run.v[0]
    m = modulator.measure(v)
    plot_spectrum(v, modulator, f"loop output at -45 dBFS, fs/2048, {modulator.levels} levels, OSR {modulator.osr}, "
                                f"extracted weights: SNDR {m.sndr_db:.1f} dB", png)
    return png, float(m.sndr_db)
