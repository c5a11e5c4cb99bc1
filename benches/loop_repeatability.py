"""Repeatability of the loop bench's figures under a change in the 13th digit of the weights (a study; not in CI).

Run from the project's root after `make`: .venv/bin/python benches/loop_repeatability.py [DESIGN.py]. It also
prints the spur row's reading (one set for both slices) beside independent sets for the two slices.
"""
import sys
import tempfile
from pathlib import Path

import numpy as np

from rimtile import weights as weights_mod
from rimtile.design import load_design
from rimtile.dsm import bench, loop

RELATIVE = 1e-13
SEEDS = range(1, 21)

d = load_design(sys.argv[1] if len(sys.argv) > 1 else "designs/scdac9.py")
with tempfile.TemporaryDirectory() as work:
    w = weights_mod.typical(Path(f"build/extracted/{d.name}.spice"), d, Path(work))
extracted = np.array(w) / np.mean(w)
base = np.vstack([extracted, loop.mismatch_sets(bench.SPUR_SEEDS, bench.SPUR_SPREAD, d.units)])

# every weight times (1 + 1e-13 u), u uniform in [-1, 1], one fixed seed a run; all runs in one pass
sets = [base] + [base * (1 + RELATIVE * np.random.default_rng(s).uniform(-1, 1, base.shape)) for s in SEEDS]
m = bench.run_sets(np.vstack(sets), modulator=loop.Modulator.of(d))
spur = m.spur_dbfs.reshape(len(sets), len(base))
sndr = m.sndr_db.reshape(len(sets), len(base))
worst = spur[:, 1:].max(axis=1)
at = spur[:, 1:].argmax(axis=1)

for i, tag in enumerate(["unperturbed"] + [f"seed {s}" for s in SEEDS]):
    print(f"{tag:12s} worst spur {worst[i]:8.2f} dBFS (set seed {bench.SPUR_SEEDS[at[i]]}), "
          f"least SNDR of the sets {sndr[i, 1:].min():.2f} dB, extracted SNDR {sndr[i, 0]:.2f} dB")
print(f"worst spur over {len(sets)} runs: {worst.min():.1f} to {worst.max():.1f} dBFS")
print(f"least SNDR of the sets: {sndr[:, 1:].min(axis=1).min():.1f} to {sndr[:, 1:].min(axis=1).max():.1f} dB")
print(f"extracted SNDR: {sndr[:, 0].min():.1f} to {sndr[:, 0].max():.1f} dB")

# the spur row's reading (one set for both slices) against independent sets, N on seeds 101..120
modulator = loop.Modulator.of(d)
p = loop.mismatch_sets(bench.SPUR_SEEDS, bench.SPUR_SPREAD, d.units)
n = loop.mismatch_sets(range(101, 121), bench.SPUR_SPREAD, d.units)
for name, sets_n in (("one set for both slices", None), ("independent sets", n)):
    run = loop.simulate(bench.kept(), bench.AT, weights=p, weights_n=sets_n, modulator=modulator)
    m = modulator.measure(run.v)
    print(f"{name}: worst spur {m.spur_dbfs.max():.1f} dBFS, least SNDR {m.sndr_db.min():.1f} dB")
