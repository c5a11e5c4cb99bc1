# Switch cell at other sizes

The switch generator (`rimtile/magic/switch.py`) takes every size from the description.
CI signs off only the default design (`signoff run signoff/scdac9.toml`). This note records
one run of the same checks on a second set of sizes, outside CI, on 2026-12-22 on the
development machine (8 cores); it is not repeated in CI.

## What was run

In a copy of the project, `designs/scdac9.py` was edited to:

| device | default | second set |
|---|---|---|
| TGP nMOS | W 1.0, L 0.15, 1 finger | W 2.0, L 0.15, 2 fingers |
| TGP pMOS | W 2.0, L 0.15, 1 finger | W 4.0, L 0.15, 2 fingers |
| TGN nMOS | W 1.0, L 0.15, 1 finger | W 3.0, L 0.18, 3 fingers |
| TGN pMOS | W 2.0, L 0.15, 1 finger | W 2.0, L 0.15, 1 finger |
| driver inverter pMOS | W 0.84 | W 1.26 |

then, in that copy:

    PYTHONPATH=. .venv/bin/python -m rimtile build designs/scdac9.py --out build/scdac9
    signoff run signoff/scdac9.toml --only drc,lvs,pex

## Result

drc, lvs and pex PASS for `scdac9_switch` (and `scdac9_array`, unchanged). The cell grows
to 8.18 um x 7.375 um (area 60.3 um2, signoff's figure) because the drawing no longer fits
the 7.5 um array pitch; the default cell is 7.5 um x 7.375 um (55.3 um2).

The first attempt at the second set failed Magic's diff/tap.8 (n-well around p-diffusion)
at the cell's left and right edges, because a cell wider than the pitch had only 0.14 um
from its edge to the diffusion; the edge margin is now 0.18 um, and the run above is after
that change. The pytest `tests/test_switch_layout.py` draws the same kind of wider set
(without the driver change) in Magic on every run and checks its gate count; it does not
run DRC or LVS on it.
