# Design review findings and what covers them

The plan's design review (document *Design review of the scdac9 plan*) lists ten findings,
DR1 to DR10. This table names, for each, the test or run in this project that covers it,
or says plainly that none does yet and which issue will bring it. "Covered" here means the
named test or run exists in the project and passes in CI; a drawing that follows a fix is
named as such, and is not a test of it.

| id | finding (short) | covered by in the project | state |
|---|---|---|---|
| DR1 | a P/N pair with exchanged references has a full-scale offset | none yet: the loop test (ideal weights give levels -4..4, mean zero at code 4) comes with the behavioural loop, issue 7 | not yet |
| DR2 | the settling sample falls on PH2's falling edge | none yet: the settle bench (PH2 held 5 us) and the ideal-RC tolerance test come with issue 8 | not yet |
| DR3 | DC leakage counted as noise; the step undefined | none yet: the SNDR and spur tests (synthetic sine, planted -100 dBFS tone, 4% gain error) come with issue 7 | not yet |
| DR4 | the sndr row has no DAC noise budget | none yet: the loop bench printing ideal-DAC and extracted SNDR side by side comes with issue 7 | not yet |
| DR5 | position-dependent coupling spends the spread budget | drawn: every unit cell carries its own met4 VSS shield around its top plate, and every BOT wire lies under that shield or under a bottom plate (`rimtile/magic/array.py`); the weights by element come with the weights bench, issue 4, and the equal-overlap check with issue 5 | drawing only; no test yet |
| DR6 | check 5 cannot find "the trunk"; met3 cannot route between plates | drawn: BOTi on met2 stubs and trunks and met1 tracks under the array, via2 outside capm (`rimtile/magic/array.py`); signoff's drc passes on the array; the GDS-based route check comes with issue 5 | drawing only; check not yet |
| DR7 | the switch-width fault cannot fail settling for a switch sized on its merits | none yet: the ss_hot settle run of the cut switch comes with issue 8 | not yet |
| DR8 | D timing breaks break-before-make | drawn: the switch cell's driver is ENP = PH2 & D, ENN = PH1 \| !D (`rimtile/circuit.py`, LVS-matched by signoff); the `cm` bench moves D at both ends of PH1's window but measures only the input common mode, not switch overlap; benches that judge break-before-make come with issues 8 and 9 | drawing only; no bench yet |
| DR9 | element counts below levels - 1 accepted | none yet: the description's element-count and OSR-bound tests come with issue 6 | not yet |
| DR10 | `make test` may not fit 60 min on 2 cores | partly: the README's figure table gives the measured time of `make` and of the signoff run (with the core count); the INL bench's timed run comes with issue 9 | partly |

## Second review of the plan (cases read from the plan, none simulated by the reviewer)

| case | finding | state in the project |
|---|---|---|
| 1 | A P/N slice pair delivers levels-1 units in all every cycle, so each side's integrator input takes a constant common-mode charge that output common-mode feedback cannot remove; with TOP reset to vcm the input common mode climbs to vcm + (4/9)(VREFP - VREFN) = 1.3 V | fixed: the rule is in the description, `Description.top_reset_level` = vcm - (levels-1)/(2 units)(VREFP - VREFN) = 0.5 V (test `test_top_reset_level_cancels_the_pairs_common_mode_charge`); the `cm` bench (two slices of the real cells on an ideal fully differential integrator with a free input common mode) and the project's row `input_common_mode` (max 50 mV) run in every `signoff run`: 29.06 mV worst (ff_cold, extracted) in the run of 2026-12-22; with TOP reset to vcm the same bench gives 400 mV (schematic runs at tt and ss_hot), which reproduces the case. The residual comes from TOP's extracted 127 fF, which the rule leaves out. Report *Common-mode case of the slice pair* |
