# Two designs of one's own: 100 fF and 400 fF units

We made two variants of the default design the way a user would, as design files that
take `designs/scdac9.py` and change its name and unit capacitance, with the pitch left out
(`tests/cases/designs/c100.py` and `tests/cases/designs/c400.py`). Each was built by `make`
alone, checked by `make check-layout` and run through `make signoff` against the
configuration that `make` wrote for it (`build/NAME/NAME.toml`, with its own limits: every
row of the locked nine-level specification, renamed to its cells).

| figure | c100 | c400 |
|---|---|---|
| unit capacitance | 100 fF (4 x 3.39 um sub-units) | 400 fF (4 x 6.92 um sub-units) |
| pitch the description took | 6.2 um | 9.5 um |
| what sets that pitch | the switch row's drops (6.19 um leaves no row position clear of the channels) | the channel for a column's six BOT wires (9.49 um leaves too narrow a channel) |
| `make` from an empty build folder | 19.4 s wall, rc 0 | 19.3 s wall, rc 0 |
| `make check-layout` | PASS on all six invariants | PASS on all six invariants |
| drc, lvs, pex, lef | PASS (3 cells each) | PASS (3 cells each) |
| slice area | 4975.7 um2 | 9207.3 um2 |
| unit weight spread, tt / ss_hot / ff_cold | 0.0226 / 0.0194 / 0.0266 % | 0.0073 / 0.0064 / 0.0084 % |
| SNDR at -45 dBFS, tt / ss_hot / ff_cold | 79.4 / 79.7 / 79.0 dB | 79.4 / 80.0 / 80.0 dB |
| worst spur of the 20 sets | -127.5 dBFS | -127.5 dBFS |
| settling_error, inl, inl_mismatch, current | not measured: no bench (the decks name scdac9's cells) | the same |
| verdict | SIGNOFF FAIL on those four rows alone (lock, lef, pex, lvs, drc pass) | the same |

Runs: `make DESIGN=tests/cases/designs/NAME.py`, then `make check-layout` and `make signoff`
with the same DESIGN, one after the other on this machine, commit 59f6846, 2026-12-23. The figures are from `build/signoff/NAME/spec/values.csv` of those runs.

The spread of the smaller unit is about 1.6 times the default design's 0.0138%, because
the weights differ between elements by about the same few hundredths of a femtofarad of
coupling (0.038 fF at 100 fF, 0.046 fF at 200 fF and 0.049 fF at 400 fF at tt, the range
of w0 .. w8 that `make` prints for the Verilog-A model) while the weight itself halves. The spur figure is the same for all three designs because the 20 weight sets are
synthetic and the loop is the same nine-level one. These limits are the variants' own.
The transistor-level decks still instantiate scdac9's cells by name, so neither variant has
a settling, INL or current figure, and neither is signed off. At 400 fF the hand figure of
the reference current, 2 fs 8 mean(w) 0.9 V with the 417.5 fF weight, is 15.4 uA before the
drivers and the plates' other capacitance (which add about 25% on scdac9), close to the
20 uA row.
