# Common-mode case of the slice pair

The case comes from *Second review of the plan*, case 1. Two slices, P at code k and N at
code 8 - k, deliver 8 units of (VREFP - VREFN) Cu of common-mode charge every cycle.
Output common-mode feedback cannot remove that charge. With TOP reset to vcm in PH1, the
integrator's input common mode Vx climbs to vcm + (4/9)(VREFP - VREFN) = 1.3 V. The
project's rule is `Description.top_reset_level`. It resets TOP in PH1 to
vcm - (levels - 1)/(2 units)(VREFP - VREFN) = 0.5 V. This report gives the runs of the
rule and the hand calculation beside them. It does not sign the block off: the whole
slice is not laid out yet.

## The bench and its ideal model

The bench is the `cm` deck (benches/cm_pair.sp), with its stimulus written by
benches/gen_cm_pair.py. It holds two slices, each made of one `scdac9_array` and nine
`scdac9_switch`. These are the project's real cells: kit MIM and MOS models at the
corner, from the schematic netlists or from Magic's rc extraction.

**Everything else is the bench's ideal model, and none of it is part of the block:**

- **Integrator.** Two voltage-controlled sources with gain 5e4, referenced to vcm. This
  is ideal output common-mode feedback: the output common mode is exactly vcm.
- **Integrating capacitors.** Two ideal Cint = 2.4 pF (12 x 200 fF).
- **Integrator inputs.** No input capacitance. No path holds the input common mode, so
  INP and INN are free.
- **Top-plate switches.** Four ngspice `sw` switches, 10 ohm on and 1e13 ohm off. Each
  closes at the start of its phase's rising ramp and opens at the start of the falling
  ramp, as in *Rimtile architecture*, sections 2.4 and 2.5.
- **Sources.** The reset level, VREFP, VREFN, VDD, PH1 and PH2 come from ideal sources.
  The clocks are those of *Rimtile architecture*, section 2.4.
- **Selection bits.** D comes from PWL sources.

**Stimulus.**

- **Codes.** P runs the codes 0, 8, 1, 7, 2, 6, 3, 5, 4 over and over. N takes 8 - k.
  Each slice has its own DWA pointer, starting at 0 (*Rimtile architecture*, section
  5.1).
- **Length.** 45 cycles.
- **D timing.** D edges fall at both ends of PH1's window (*Rimtile architecture*,
  sections 2.2 and 2.4).
- **Start.** INP and INN start at vcm - 0.2 V = 0.7 V, not at vcm. At the rule's level
  the common-mode charge of each cycle is zero, so a run started at vcm would meet the
  row even if no transfer happened.
- **Figure.** `cm.vx_cm_dev_mv` = |(V(INP) + V(INN))/2 - vcm|, read 1 ns before TOP's
  transfer switch opens at the end of the 45th PH2.
- **Also printed.** The log also prints, for every cycle, the common mode and the
  differential half-output (V(OUTP) - V(OUTM))/2. The half-output shows that the codes
  delivered 4, 0, 3, 0, 2, 0, 1, 0, 0 units per side.

## What was run

The runs were made on 2026-12-22 with ngspice-45, signoff 1.6c and sky130A under
PDK_ROOT=/opt/pdk. They ran in a copy of the project tree, with one ngspice thread per
run and the runs one after another.

The views were built with:

```
PYTHONPATH=. .venv/bin/python -m rimtile build designs/scdac9.py --out build/scdac9
```

The configuration was `signoff/scdac9.toml` with the two entries below added:

```toml
[[bench]]
name = "cm"
deck = "benches/cm_pair.sp"
minutes = 15

[[spec]]
name = "input_common_mode"
figure = "cm.vx_cm_dev_mv"
max = 50
unit = "mV"
about = "|input common mode - vcm| of an ideal fully differential integrator fed by a P/N slice pair at codes k and 8 - k, TOP reset in PH1 to the description's level, at the end of 45 cycles started 0.2 V below vcm"
```

Each run below also had `--out build/signoff/<tag>`.

```
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner ss_hot
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner tt
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner ff_cold
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner ss_hot --at vtop=0.9
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner tt --at vtop=0.9
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner ss_hot --at cptop=1.27e-13
signoff sim signoff/scdac9.toml cm -j 1 --schematic --corner tt --at cptop=1.27e-13
signoff sim signoff/scdac9.toml cm -j 1 --corner ss_hot
signoff sim signoff/scdac9.toml cm -j 1 --corner tt
signoff sim signoff/scdac9.toml cm -j 1 --corner ff_cold
```

**Reset level.** For the runs with TOP reset to vcm, `--at vtop=0.9` has signoff write
`.param vtop=0.9` into the run's deck, after the bench's own `.param vtop`. ngspice keeps
the last definition. Each log's line `reset_level_v 0.9` confirms that the override took.

**cptop.** `cptop` is a bench-only capacitor from each TOP to VSS, 0 by default. The
`--at cptop=1.27e-13` runs add the array's extracted TOP-to-VSS capacitance to the
schematic netlists, as a what-if.

**Run times.** A schematic run takes about 30 s. An extracted run takes 5.5 to 7.5 min,
almost all of it ngspice on the rc netlist.

## Hand calculation

For each side and each cycle, the common-mode charge on TOP and the integrator input
gives:

    (Cint + 9 Cu + Cp) Vx[n+1] = Cint Vx[n] + (9 Cu + Cp) V0 + 4 Cu (VREFP - VREFN)

From this:

- **End value.** Vx approaches V0 + 4 Cu dV / (9 Cu + Cp), with dV = VREFP - VREFN =
  0.9 V.
- **Rate.** The distance to the end value shrinks by r = Cint / (Cint + 9 Cu + Cp) each
  cycle.
- **Residual at the rule's level.** At V0 = 0.5 V the end value sits below vcm by
  (4/9) dV Cp / (9 Cu + Cp).

The numbers used:

- **Cint.** 2400 fF.
- **Cu.** The kit's MIM model of four 4.85 um sub-units at each corner's model set, from
  an ngspice AC run of one sub-unit: 200.0 fF at tt, 231.6 fF at ss_hot (cap high) and
  171.3 fF at ff_cold (cap low). The differential step of cycle 0, 4 Cu dV / Cint, gives
  the same values to 0.01%.
- **Cp, schematic netlists.** 0. The MIM model has no plate parasitic, and nothing else
  in the schematic touches TOP.
- **Extracted netlists.** Magic's rc extraction of the array gives 127.15 fF from TOP to
  VSS, the same at every corner. It also gives 9.05 fF from TOP to each BOTi. That
  coupling belongs to the element's weight, so there Cu = 209.05, 240.6 and 180.35 fF.
  The extraction has no other capacitance on TOP.

## Figures

End common mode, at the end of the 45th cycle. "dev" is Vx - vcm; the figure is its
magnitude.

| netlist | corner | V0 (V) | Cp (fF) | hand end (V) | simulated end (V) | hand dev (mV) | simulated dev (mV) |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.9 | 0 | 1.300000 | 1.299997 | +400.000 | +399.997 |
| schematic | ss_hot | 0.9 | 0 | 1.300000 | 1.299998 | +400.000 | +399.998 |
| schematic | tt | 0.5 | 0 | 0.900000 | 0.899998 | 0.000 | -0.0025 |
| schematic | ss_hot | 0.5 | 0 | 0.900000 | 0.899998 | 0.000 | -0.0022 |
| schematic | ff_cold | 0.5 | 0 | 0.900000 | 0.899997 | 0.000 | -0.0034 |
| schematic + cptop | tt | 0.5 | 127 | 0.873638 | 0.873636 | -26.362 | -26.364 |
| schematic + cptop | ss_hot | 0.5 | 127 | 0.877024 | 0.877023 | -22.976 | -22.977 |
| extracted | tt | 0.5 | 127.15 | 0.874679 | 0.874681 | -25.321 | -25.319 |
| extracted | ss_hot | 0.5 | 127.15 | 0.877816 | 0.877817 | -22.184 | -22.183 |
| extracted | ff_cold | 0.5 | 127.15 | 0.870943 | 0.870943 | -29.057 | -29.057 |

**Agreement with the hand figures.** Every end value agrees with its hand figure within
3.4 uV. The residual's sign (below vcm) and size agree within 0.002 mV.

**The case itself.** The schematic runs with TOP reset to vcm reproduce the case: Vx
ends at 1.3 V, and the row fails with 400 mV against 50 mV. At the rule's 0.5 V, Vx
returns to vcm within 3.4 uV when Cp = 0.

**What the 3 uV left over is.** With Cp = 0 the end value still sits 2.2 to 3.4 uV below
vcm. That is the simulator's and switch model's floor. It is not a circuit effect. TOP's
charge is fixed while TOP floats, so the switches' charge injection into BOT does not
reach the integrator.

**Approach per cycle.** The schematic and extracted runs follow r as the hand calculation
gives it:

| run | hand r | simulated r |
|---|---|---|
| tt, schematic | 0.5714 | 0.5714 |
| ss_hot, schematic | 0.5352 | 0.5352 |
| ff_cold, schematic | 0.6089 | 0.6089 |
| ss_hot, extracted | 0.5114 | 0.5114 |

The simulated r is the ratio of successive distances to the end value. Two runs show the
approach step by step:

- **tt, schematic, V0 = 0.9, from 0.7 V.** Vx - vcm = +57.1, +204.1, +288.0 mV in
  cycles 0 to 2, and +399.99 mV by cycle 20. The hand figures are +57.14, +204.08 and
  +288.05 mV.
- **tt, schematic, V0 = 0.5.** By hand, the distance falls under 1 uV after 22 cycles
  from the 0.2 V start (24 cycles from a 0.6 V start). The simulated values reach the
  2 to 3 uV floor by cycle 20. After 45 cycles the start's share is under 1e-10 V at
  every corner; ff_cold, with r = 0.61, is the slowest.

## What the rule leaves

The rule cancels the common-mode charge of the units alone. TOP's other capacitance Cp,
reset to 0.5 V, leaves Vx below vcm by (4/9) dV Cp / (9 Cu + Cp).

**The array alone.** The array's extracted 127 fF gives a residual of 22 to 29 mV. The
worst case is ff_cold, where Cu is smallest.

**Room left for the rest of the slice.** The row's 50 mV allows Cp up to
9 Cu x 0.05/0.35. That is 232 fF at ff_cold, 269 fF at tt and 309 fF at ss_hot. About
105 fF is left at ff_cold for what the whole slice will add on TOP: the integrator's
top-plate switches and TOP's wiring to them. Capacitance at the integrator's input
(amplifier input, wiring past the switch) changes only r, not the end value, because
that node is never reset.

**A level that counts Cp.** Such a level would be V0 = vcm - 4 Cu dV / (9 Cu + Cp). With
the extracted numbers at tt, that is 0.525 V, and the residual would be +3.1 mV at
ss_hot and -3.7 mV at ff_cold. One level cannot cancel the residual at every corner,
because Cp (wiring) does not track the MIM corner. This is not applied here; the
description keeps its rule.

## Not run

- **Mismatch samples.** None were run, and the row has no `samples`.
- **Extracted runs with TOP reset to vcm.** The hand figure is 1.271 to 1.278 V.
- **Extracted runs with cptop.** None.
- **The whole slice `scdac9`.** It is not laid out. The extracted runs therefore have
  neither the slice's routing nor a real top-plate switch on TOP.
- **Other parts of the ideal model.** No real amplifier, its input common-mode range, or
  a real common-mode feedback loop was run.
- **Other stimuli.** Only the one code sequence was run, with both pointers starting
  at 0.
- **The switch layout.** The extracted runs used the `scdac9_switch` layout as it stood
  when the copy was taken. The switch cell's drawing has changed since. Its parasitics
  are on BOT, the references and the clocks, not on TOP, so the figure should not move.
  It has not been rerun.

## Sign-off run on the current cells

`signoff run signoff/scdac9.toml` of 2026-12-22 (8 cores), after the switch cell's last
change, ran the row on the extracted netlists at all three corners: 29.057 mV worst
(ff_cold), 22.183 mV least (ss_hot), row met. These are the extracted figures of the
table above to the last digit printed.
