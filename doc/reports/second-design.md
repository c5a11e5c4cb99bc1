# Two designs of one's own: 100 fF and 400 fF units

We made two variants of the default design the way a user would, as design files that
take `designs/scdac9.py` and change its name and unit capacitance, with the pitch left out
(`tests/cases/designs/c100.py` and `tests/cases/designs/c400.py`). Each was built by `make`
alone, checked by `make check-layout` and signed off by `make signoff` against the
configuration that `make` wrote for it (`build/NAME/NAME.toml`, with its own limits copied
from the locked nine-level specification's rows that the `weights` and `loop` benches and
the layout measure).

| figure | c100 | c400 |
|---|---|---|
| unit capacitance | 100 fF (4 x 3.39 um sub-units) | 400 fF (4 x 6.92 um sub-units) |
| pitch the description took | 6.2 um | 9.5 um |
| what sets that pitch | the switch row's drops (6.19 um leaves no row position clear of the channels) | the channel for a column's six BOT wires (9.49 um leaves too narrow a channel) |
| `make` from an empty build folder | 12.95 s wall, rc 0 | 11.40 s wall, rc 0 |
| `make check-layout` | PASS on all five invariants | PASS on all five invariants |
| drc, lvs, pex, lef | PASS (3 cells each) | PASS (3 cells each) |
| slice area | 4975.7 um2 | 9207.3 um2 |
| unit weight spread, tt / ss_hot / ff_cold | 0.0226 / 0.0194 / 0.0266 % | 0.0073 / 0.0064 / 0.0084 % |
| SNDR at -45 dBFS, tt / ss_hot / ff_cold | 79.4 / 79.7 / 79.0 dB | 79.4 / 80.0 / 80.0 dB |
| worst spur of the 20 sets | -127.5 dBFS | -127.5 dBFS |
| verdict | SIGNOFF PASS (6 checks; rebuilt, goals and faults not applicable) | SIGNOFF PASS (the same) |

Runs: `make DESIGN=tests/cases/designs/NAME.py`, then `make check-layout` and `make signoff`
with the same DESIGN, one after the other on this machine, working tree on commit 5a60a0d,
2026-12-23. The figures are from `build/signoff/NAME/spec/values.csv` of those runs.

The spread of the smaller unit is about 1.6 times the default design's 0.0138%, because
the weights differ between elements by about the same few hundredths of a femtofarad of
coupling (0.038 fF at 100 fF, 0.046 fF at 200 fF and 0.049 fF at 400 fF at tt, the range
of w0 .. w8 that `make` prints for the Verilog-A model) while the weight itself halves. The spur figure is the same for all three designs because the 20 weight sets are
synthetic and the loop is the same nine-level one. These limits are the variants' own. The
transistor-level decks still instantiate scdac9's cells by name, so neither variant has
a settling, INL or current figure.
