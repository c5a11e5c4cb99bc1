# The datasheet

`make datasheet` (and `make`) writes `build/NAME/datasheet/datasheet.md` with
`rimtile/datasheet.py`. It holds the slice's pins, its operating conditions and corners,
every row of the specification with its limit and the figure of each corner, the figures
that the built views give without a sign-off run, the extracted unit weights, a picture of
the layout and the spectrum of the behavioural loop at -45 dBFS with the extracted weights.
The datasheet is built, never committed.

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

## Why not CACE

CACE (PyPI `cace`) was not installed and not tried. By its own description (its PyPI page,
read on 2026-12-22) it takes a datasheet description in its own format together with
CACE-compatible testbenches and analysis scripts, runs the characterization itself and
then writes the datasheet from those runs. Here every figure must come from the
project's own benches under `signoff`, on the extracted netlists and with signoff's
corners and mismatch samples, and name the run that made it. Using CACE would mean
writing each bench a second time as a CACE testbench and simulating the slice again,
with figures that are CACE's rather than the sign-off's. The Python writer reads the
sign-off's own table instead.
