# Common-mode case of the slice pair

A differential DAC is two slices on the same references, P at code k and N at code
8 - k. Together they select 8 units every cycle, whatever the code, so each side of the
integrator receives 4 units of (VREFP - VREFN) Cu of common-mode charge per cycle on
average. Output common-mode feedback cannot remove it. With TOP reset to vcm in PH1 the
integrator's input common mode Vx climbs to vcm + (4/9)(VREFP - VREFN) = 1.3 V (second
review of the plan, case 1).

We reset TOP in PH1 to vcm - (levels - 1)/(2 units)(VREFP - VREFN) = 0.5 V instead
(`Description.top_reset_level`). At that level the units' common-mode charge is zero
when Vx = vcm. The `cm` bench checks it on the real cells, and the project's row
`input_common_mode` (at most 50 mV) judges it in every `signoff run`.

## The bench

The `cm` deck (`benches/cm_pair.sp`) builds two slices from the project's cells, one
`scdac9_array` and nine `scdac9_switch` each, with the kit's MIM and MOS models at the
corner. The slices feed an ideal fully differential integrator: two controlled sources
of gain 5e4 with ideal output common-mode feedback, two ideal 2.4 pF integrating
capacitors (12 x 200 fF), and nothing that holds the input common mode. The four
top-plate switches are ngspice `sw` elements (10 ohm on, 1e13 ohm off), closed from the
start of their phase's rising ramp to the start of its falling ramp. Supplies,
references, clocks and the reset level come from ideal sources. None of this model is
part of the block.

P runs the codes 0, 8, 1, 7, 2, 6, 3, 5, 4 over and over and N takes 8 - k, each through
its own DWA pointer from 0. D moves at both ends of PH1's window on alternate cycles.
INP and INN start 0.2 V below vcm, because a start at vcm would meet the row even if no
charge moved. The figure `cm.vx_cm_dev_mv` is |(V(INP) + V(INN))/2 - vcm|, read 1 ns
before the last transfer switch opens. The log also prints the common mode and the
differential half-output at the end of every PH2.

## Hand calculation

Per side and cycle, charge on TOP and the integrator input gives

    (Cint + 9 Cu + Cp) Vx[n+1] = Cint Vx[n] + (9 Cu + Cp) V0 + 4 Cu (VREFP - VREFN)

where Cp is TOP's capacitance to fixed nodes. Vx therefore approaches
V0 + 4 Cu dV / (9 Cu + Cp) with dV = 0.9 V, and its distance to that end value shrinks by
r = Cint / (Cint + 9 Cu + Cp) each cycle. At V0 = 0.5 V the end value sits
(4/9) dV Cp / (9 Cu + Cp) below vcm.

The numbers we use:

| quantity | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| Cu of the MIM model, four 4.85 um sub-units | 200.0 fF | 231.6 fF | 171.3 fF | ngspice AC run of one sub-unit |
| Cu with the extracted TOP-BOTi coupling (9.05 fF) | 209.05 fF | 240.6 fF | 180.35 fF | Magic extraction of `scdac9_array` |
| Cp, extracted TOP to VSS | 127.15 fF | 127.15 fF | 127.15 fF | same extraction |
| r, schematic (Cp = 0) | 0.5714 | 0.5352 | 0.6089 | hand |
| r, extracted | 0.5444 | 0.5114 | 0.5783 | hand |

The schematic netlists have Cp = 0, because the kit's MIM model has no plate parasitic.

## Figures

The first runs (2026-12-22, 45 cycles, cells extracted with "rc", one ngspice thread
each, `signoff sim signoff/scdac9.toml cm -j 1 --corner C`, with `--schematic` and
`--at` where the table says so) gave the end values below. "dev" is Vx - vcm.

| netlist | corner | V0 (V) | Cp (fF) | hand end (V) | simulated end (V) | hand dev (mV) | simulated dev (mV) |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.9 | 0 | 1.300000 | 1.299997 | +400.000 | +399.997 |
| schematic | ss_hot | 0.9 | 0 | 1.300000 | 1.299998 | +400.000 | +399.998 |
| schematic | tt | 0.5 | 0 | 0.900000 | 0.899998 | 0.000 | -0.0025 |
| schematic | ss_hot | 0.5 | 0 | 0.900000 | 0.899998 | 0.000 | -0.0022 |
| schematic | ff_cold | 0.5 | 0 | 0.900000 | 0.899997 | 0.000 | -0.0034 |
| schematic, `--at cptop=1.27e-13` | tt | 0.5 | 127 | 0.873638 | 0.873636 | -26.362 | -26.364 |
| schematic, `--at cptop=1.27e-13` | ss_hot | 0.5 | 127 | 0.877024 | 0.877023 | -22.976 | -22.977 |
| extracted | tt | 0.5 | 127.15 | 0.874679 | 0.874681 | -25.321 | -25.319 |
| extracted | ss_hot | 0.5 | 127.15 | 0.877816 | 0.877817 | -22.184 | -22.183 |
| extracted | ff_cold | 0.5 | 127.15 | 0.870943 | 0.870943 | -29.057 | -29.057 |

Every end value agrees with its hand figure within 3.4 uV. With TOP reset to vcm the
bench reproduces the case (1.3 V, 400 mV against the row's 50 mV). With Cp = 0 the end
value still sits 2 to 3 uV below vcm, which is the simulator's floor and not a circuit
effect, because TOP's charge is fixed while it floats. The ratio of successive distances
to the end value matched the hand r to four digits in the tt, ss_hot and ff_cold
schematic runs and the ss_hot extracted run.

## Cycle count and extraction

The first bench ran 45 cycles on cells extracted with "rc", which cost 5.5 to 7.5 min a
corner on one core. We now run 13 cycles on cells extracted with "c".

The count comes from the hand bound. The slowest approach is ff_cold with Cp = 0
(r = 0.6089). The start lies 0.2 V below vcm, and any end value that meets the row lies
within 50 mV of vcm, so the starting distance is under 0.25 V. After n cycles the start's
share is at most 0.25 V x 0.6089^n, which is 0.40 mV at n = 13 and 0.65 mV at n = 12.
Thirteen cycles are the least that keep it under 0.5 mV, 1% of the row's limit.
`benches/gen_cm_pair.py` holds the bound and a test checks that 13 is the least count
that meets it.

Runs of 2026-12-22, both cells extracted with "c", one ngspice thread each
(`signoff sim CONFIG cm --corner C -j 1`, the 45-cycle runs on a copy of the deck that
includes a 45-cycle stimulus):

| corner | 45 cycles (mV) | 13 cycles (mV) | change (mV) | hand share of the start after 13 cycles (mV) |
|---|---|---|---|---|
| tt | 25.3192 | 25.3895 | 0.0703 | 0.064 |
| ss_hot | 22.1822 | 22.2187 | 0.0365 | 0.029 |
| ff_cold | 29.0557 | 29.2011 | 0.1454 | 0.138 |

Every change is under the 0.5 mV bound, and each is within 7 uV of the hand share of
the start with the extracted r. The 45-cycle figures with "c" equal the earlier "rc"
ones within 2 uV.

R does not enter this figure. Every transfer settles within a few nanoseconds of a
150 ns phase, and the figure is a settled charge. At tt over 6 cycles the figure read
29.865 mV with both cells extracted "c", with the array "rc", and with the switch "rc"
(runs of 2026-12-22 on the same deck cut to 6 cycles). The runs took 8 s, 14 s and
37 s of wall time, because each of the 18 switch instances brings 265 resistors.

## What the rule leaves

The rule cancels the common-mode charge of the units alone. TOP's other capacitance Cp,
reset to 0.5 V, leaves Vx below vcm by (4/9) dV Cp / (9 Cu + Cp). The array's extracted
127 fF gives 22 to 29 mV, worst at ff_cold where Cu is smallest.

The row's 50 mV allows Cp up to 9 Cu x 0.05/0.35, which is 232 fF at ff_cold, 269 fF at
tt and 309 fF at ss_hot. About 105 fF is therefore left at ff_cold for what the whole
slice adds on TOP (the integrator's top-plate switches and TOP's wiring to them).
Capacitance at the integrator's input changes only r, not the end value, because that
node is never reset.

A level that counts Cp would be V0 = vcm - 4 Cu dV / (9 Cu + Cp), 0.525 V with the
extracted numbers at tt. It would leave +3.1 mV at ss_hot and -3.7 mV at ff_cold, because
Cp (wiring) does not track the MIM corner. The description keeps its rule.

## Not run

- Mismatch samples. The row has no `samples`.
- Extracted runs with TOP reset to vcm. The hand figure is 1.271 to 1.278 V.
- The whole slice `scdac9`, which is not laid out yet. The extracted runs have neither
  the slice's routing nor a real top-plate switch on TOP.
- A real amplifier, its input common-mode range, or a real common-mode feedback loop.
- Other code sequences, or pointers that do not start at 0.
