# The datasheet

The slice has two datasheets. CACE's is the one the specification asks for: CACE 2.13
(PyPI `cace`, installed into `.venv` by `make`) runs the project's own decks on the
extracted slice at every corner and writes its summary, plots and pin list. The Python
writer (`rimtile/datasheet.py`) writes `build/NAME/datasheet/datasheet.md` beside it, with
every row's sign-off figure, CACE's figure next to it, the figures that the views give
without a simulation run, the layout and the loop's spectrum.

`make` writes only the Python datasheet, because CACE's run takes minutes. `make datasheet`
runs CACE first, at every corner and on all 30 mismatch samples. `make test` runs it after
the sign-off run at the typical corner and on the first sample only
(`rimtile cace --corners tt --samples 1`, 42 s in the timed CI run of commit 7b325f2), because
the sign-off run has just simulated every corner and sample with the same decks, and
compares the two. Both datasheets are built, never committed.

## CACE

`python -m rimtile cace` (`rimtile/cace.py`) writes everything CACE reads into
`build/NAME/cace/`, from the description, the limits file and the sign-off configuration.
Nothing in it is typed by hand, and every `make datasheet` writes it again and removes the
previous run.

| file | what it holds |
|---|---|
| `NAME.yaml` | CACE's datasheet description (format 5.2): the pins, the corners as the condition `corner`, the kit's mismatch switch and the seed as conditions, and one CACE parameter for each deck, whose results carry the rows' limits |
| `templates/PARAMETER.sch` | an xschem testbench: a code block that sets `MC_MM_SWITCH` and the seed, includes the corner's header, the extracted slice and the deck, and echoes the figures into CACE's result file |
| `templates/decks/PARAMETER.spice` | the project's deck without its title line and `.end`, with `$ROOT` resolved |
| `templates/corners/CORNER.spice` | the kit's model files for the corner's process and passives (`weights.kit_header`), its temperature, VDD and parameters |
| `scripts/weights.py`, `scripts/inl.py` | two-line scripts that call `rimtile.cace.post_weights` and `post_inl` after each simulation |
| `netlist/pex/NAME.spice` | a copy of the netlist that `signoff extract` writes |

CACE is run as `cace NAME.yaml -s pex -j 2 --nofail --max-runs 1`. Because the copied pex
netlist is newer than the layout, CACE does not extract the slice again, so CACE and the
sign-off simulate one netlist. `rimtile cace` refuses a netlist older than any of the
views' `.mag` files. CACE still extracts its own LVS netlist with Magic and writes a GDS
of the `.mag` into `build/NAME/cace/layout/`; neither is used. `--nofail` lets CACE write
its documentation when a row fails. A parameter that CACE could not run shows as an error
in its summary, and the Python writer then stops with that error. CACE exits 0 on a
description it cannot read, which is why the previous run is removed first.

What each row runs under CACE:

| row | CACE parameter | deck | figure |
|---|---|---|---|
| `unit_weight_spread`, `sndr`, `spur` | `weights` | `benches/weights_onehot.sp` | the nine weights from one-hot transfers; the script takes the spread and runs the behavioural loop with them (`dsm.bench.figures`, the loop bench's own code) |
| `settling_error` | `settle` | `benches/settle.sp` | `error_pct_fs`, and `error_10ns_pct` without a limit |
| `inl` | `inl` | `benches/inl.sp` | the script reads `inl_charges.txt` from the run's folder (`inl.endpoint_inl`) |
| `inl_mismatch` | `inl_mismatch` | `benches/inl.sp` | the same, at tt with `MC_MM_SWITCH=1` and seeds 1 to 30, as the sign-off's samples |
| `current` | `power` | `benches/power.sp` | `i_total_ua` |
| `area` | `area` | CACE's `magic_area` tool | the top cell's bounding box in Magic |

The sign-off measures the weights with a Python command that sums the netlist's
capacitors, which CACE cannot run as a testbench. CACE takes the one-hot deck instead, the
second measurement of the weights that report *Unit weights of the extracted slice*
describes, so the weights, their spread and the loop's figures come from a transient on
the slice. The project's own row `input_common_mode` is not run by CACE: its deck
instantiates the array and switch cells, each extracted on its own, and CACE simulates
the slice's extracted netlist alone. CACE's description and the Python datasheet give
that reason, and the Python datasheet gives the row's sign-off figure. A design of another
name (a variant) gets only its area from CACE, because the decks still instantiate scdac9
by name.

CACE compares a limit after scaling it by its unit's prefix (20 uA becomes 2e-5), so the
template scales each figure the deck prints by the same factor before it echoes it, with
CACE's own conversion. Rows in percent are shown in ppm (a limit of 0.05 % reads 500 ppm),
because CACE's summary prints three decimals. The stretch row keeps its limit and reads
"spur (stretch)". Each template also echoes the supply and temperature that its corner's
header set, and the figures are read only where those are the corner's that the run's own
`conditions.yaml` names.

### One run beside the sign-off's

`make datasheet` under `taskset -c 0,1` in the working tree after commit 620f25f (the INL
bench of one-hot cycles with its two checked codes, read 0.5 ns before each ramp), CACE run
`RUN_2026-12-23_21-40-13` (4 min 9 s for the whole target while four other cores ran
simulations), against `signoff run signoff/scdac9.toml --only spec` of the same netlist
made just after it (`rimtile cace-compare` checks that its benches simulated the slice's
netlist line for line). All 87 comparisons agree. `tests/fixtures/cace` holds the tables
of both runs, which the tests of `rimtile/cace.py` read.

| row | figure | corner | CACE | sign-off |
|---|---|---|---|---|
| `unit_weight_spread` | spread (%) | tt, ss_hot, ff_cold | 0.01334, 0.01173, 0.01559 | 0.01377, 0.01197, 0.01597 |
| `settling_error` | error after 150 ns (% of full scale) | every corner | 0 | 0 |
| `settling_error` | error after 10 ns (%) | tt, ss_hot, ff_cold | 6.629e-05, 0.001153, 7.678e-05 | the same |
| `inl` | INL (% of full scale) | tt, ss_hot, ff_cold | 0.001628, 0.001413, 0.001883 | the same |
| `inl_mismatch` | INL, worst of 30 samples | tt | 0.0217 (seed 24) | 0.021704 (sample 24) |
| `inl_composition` | checked codes off the composed table (% of full scale) | tt, ss_hot, ff_cold | 6.563e-05, 4.658e-04, 1.557e-05 | the same |
| `sndr` | SNDR (dB) | tt, ss_hot, ff_cold | 80.0, 79.3, 80.1 | 79.4, 78.6, 79.4 |
| `spur` | worst spur (dBFS) | every corner | -127.5 | -127.5 |
| `current` | current (uA) | tt, ss_hot, ff_cold | 9.636, 10.91, 8.861 | 9.636, 10.91, 8.861 |
| `area` | area (um2) | the cell | 6172.27 | 6172.27 |

The first run of the datasheet (commit a7800ac, CACE run `RUN_2026-12-23_06-19-15`, 14 min
46 s for CACE) had the 83-cycle INL deck and agreed in the same way: INL 0.002246, 0.003381
and 0.002693 % at the three corners, the worst sample 0.02171 %.

The decks on one netlist give the same figures to CACE's four digits, sample by sample for
the INL under mismatch, since the seeds are the sign-off's. The spread from one-hot
transfers is 2 to 3% lower than the netlist sum, the size of the 1.1 aF by which the two
measurements differ on some elements (report *Unit weights of the extracted slice*). The
loop's SNDR with those weights is 0.6 to 0.7 dB higher, inside the 1.8 dB that the loop
moves under a change in the 13th digit of its weights (report *Reconstruction of the
paper's loop*). Two rows agree by construction and show little: the spur comes from 20
fixed weight sets that do not depend on the simulated weights, and the settling error is 0
in both runs, which is why its 10 ns error is compared as well.

`rimtile cace-compare` holds every CACE figure to the sign-off's in `make test`. It reads
which corners and samples CACE was given from the description `rimtile cace` wrote, and a
run it was given but did not make fails like a figure it lacks. The deck
figures must agree within 1%, the one-hot spread within 5% and the loop's figures within
2.5 dB, each tighter than a factor of 2 (3 dB on a power ratio) and than the figure's step
between corners, so a run of the wrong corner fails as well. A zero agrees only with a
zero, a figure that either run lacks fails, and a sign-off run of another netlist fails
the comparison as a whole. The tests in `tests/test_cace.py` run it on a copy of this run
and of the sign-off's table, with a figure doubled or 1% off, removed or unreadable, two
corners or two samples swapped, and a parameter marked as an error.

CACE's plot of the INL by seed takes the figure in percent from the script, because CACE
plots a figure in its base unit under the label of the shown unit.

## Rows of the specification

The rows and corners come from the limits file the design is held to
(`signoff/NAME.limits.toml`, or the file given with `--limits`). Their figures are the ones
in `build/signoff/NAME/spec/values.csv`, the table of the last `signoff run` in the tree,
and the datasheet names that file and its time. Without a sign-off run every row reads
"not measured", and the column "measured by" names the command and the bench or cell that
measures it (for scdac9, `signoff run signoff/scdac9.toml`). `make test` writes the
datasheet again after its sign-off run, so the datasheet of a CI run carries that run's
figures. A design whose limits file does not exist (a variant a user makes) still gets its
datasheet, with a sentence naming the file that was looked for and no corner or row tables.

## Figures from the views alone

These come from the GDS, the extracted netlist `build/extracted/NAME.spice` ("c"
extraction) and the switch cell's schematic netlist, with the kit's tt models at the tt
corner's temperature. They are not rows of the specification and no limit applies to them.

| figure | how it is made |
|---|---|
| slice area | bounding box of the top cell in `build/NAME/NAME.gds` (klayout.db); the row `area` keeps signoff's own figure `NAME.area_um2`, and the datasheet says whether the two agree |
| TOP, all capacitance | every capacitor on TOP in the extracted netlist, plus the MIM devices on TOP at tt (ngspice on the kit model, the weights bench's code) |
| TOP, outside the elements | TOP to every net but BOT0 .. BOTn-1, listed by net |
| feedback factor of the array | sum(w) / C_TOP, the fraction of TOP's capacitance that is the elements' |
| each BOTi outside its element | all of BOTi's capacitance except to TOP, split into VSS, the other plates and the rest |
| on-resistance of TGP and TGN | DC operating point at tt (`benches/switch_ron.sp`): the switch cell with its driver, TGP enabled by PH2 and D high with BOT 5 mV below VREFP, TGN enabled by PH1 high and D low with BOT 5 mV above VREFN, R = 5 mV / I |
| kT/C noise | hand figure, see below |

The feedback factor tells the integrator's designer what TOP's parasitic part costs. A
step on the plates reaches a floating TOP scaled by sum(w) / C_TOP, and with an integrating
capacitor C_I the amplifier's feedback factor in PH2 is C_I / (C_I + C_TOP + C_in) instead
of C_I / (C_I + sum(w) + C_in). BOTi's capacitance outside its element is charged from the
references every cycle, so it adds to the reference current but moves no charge into TOP.
The switches' junction and overlap capacitance is in the transistor models and is not in
these figures (the datasheet counts the transistor terminals on each net).

The kT/C figures are hand figures from the extracted weights. The full-scale code selects
C_sel = (levels - 1) mean(w), and each phase leaves a noise charge q = sqrt(k T C_sel) on
it. The datasheet gives q against the full-scale charge Q_FS = C_sel (VREFP - VREFN) as
20 log10(q / Q_FS), the same for a cycle (two phases, +3 dB) and in band (1/OSR of that),
and sqrt(k T / C_TOP), the noise voltage left on TOP when a switch on TOP opens. For
scdac9 at 27 C, C_sel = 8 x 209.07 fF = 1672.5 fF, q = 83.3 aC and Q_FS = 1.505 pC, so
the noise is -85.1 dB a phase, -82.1 dB a cycle and -100.2 dB in band at OSR 64, and
45.4 uV rms on TOP (`python -m rimtile datasheet designs/scdac9.py` on 2026-12-23, working
tree on commit 79ed107).

The on-resistance was compared once with a second simulation
(`test_on_resistance_matches_the_time_constant_of_a_known_capacitor`): the same switch cell
discharging 1 pF from 10 mV off its reference, tau taken between the e^-1 and e^-3
crossings. At tt, tau / C is 3.068 kohm for TGP and 1.329 kohm for TGN against 3.070 kohm
and 1.332 kohm from the operating point (`pytest tests/test_datasheet.py` on 2026-12-23,
working tree on commit 79ed107). The test allows 10%, and TGP's resistance is more than
twice TGN's, so a swapped pair would show. The capacitance sums are checked on the hand-written netlist
`tests/cases/datasheet/parasitics.spice`, whose values are known by construction.

## Pictures

The layout is drawn by KLayout's LayoutView from the GDS. KLayout's own scale bar carries
no length when it draws without a window, so the datasheet places a ruler annotation under
the slice with its length as text (10 um for scdac9, the largest 1, 2 or 5 times a power of
ten within a quarter of the slice's width). The loop's spectrum comes from
`rimtile.dsm.bench.spectrum_png`. A design whose level count the behavioural loop does not
serve gets a sentence with the loop's reason instead of a spectrum.
