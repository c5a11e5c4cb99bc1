# Rimtile

Rimtile is a Python library of SKY130 layout primitives for matched switched-capacitor
arrays: a MIM unit-capacitor array with a dummy ring and a guard ring, a transmission-gate
switch pair with its break-before-make driver, and (next) a matched router, and the blocks
built from them. One typed Python description goes in (`rimtile/description.py`); Python
writes the Magic Tcl that draws each layout and the xschem schematic and symbol of each
cell, so every view comes from the same description.

The first block is `scdac9` (`designs/scdac9.py`, the default design): one slice of a
nine-level switched-capacitor feedback DAC for a third-order delta-sigma modulator, with
data weighted averaging over nine unit elements (one more than nine levels need).

## Two commands

    make         # sets up .venv on first use, builds every view of designs/scdac9.py into build/scdac9/
    make test    # the tests (pytest), then `signoff run signoff/scdac9.toml`

`make layout` rebuilds only layouts and schematics. `.ci/run` is what CI runs: it installs
what the project uses, runs `make test` and prints `signoff/pending`.

## Tools it needs

Magic (layouts, extraction), Netgen (LVS), KLayout (DRC deck, GDS reading), xschem
(schematics and their SPICE), ngspice (benches), Icarus Verilog (the DWA model), OpenVAF
(the Verilog-A model), Python 3.11 or newer with numpy and klayout (installed into `.venv`
by `make`), the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and **`signoff`**, the
project's sign-off. A block counts as signed off only when the last line of
`signoff run signoff/scdac9.toml` reads `SIGNOFF PASS`; `SIGNOFF OPEN` means what failed
is all on the pending list `signoff/pending`, which is not signed off.

## Views built now

| cell | what | views |
|---|---|---|
| `scdac9_unit` | one cap_mim_m3_1 sub-unit (4.85 um), met3 bottom plate with its via2, met4 VSS shield around the top plate | Magic `.mag`, GDS |
| `scdac9_array` | 6 x 6 common-centroid core of nine elements x 4 sub-units, one dummy ring (both plates on VSS), closed p+ guard ring on VSS, TOP on met5 spines to a met4 port, BOT0..BOT8 on met1/met2 to the bottom edge | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE |
| `scdac9_switch` | TGP to VREFP, TGN to VREFN, driver ENP = PH2 & D, ENN = PH1 \| !D, well and substrate taps | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE |

The whole slice `scdac9` (router, top cell, LEF, extracted netlist) comes next; its rows
stay on `signoff/pending` until then.

## Figures

Each figure names the run that made it.

| figure | value | run |
|---|---|---|
| `scdac9_array` area | 4277.9 um2 (63.85 um x 67.0 um) | `signoff run signoff/scdac9.toml` in the timed `.ci/run` below, figure `scdac9_array.area_um2` |
| `scdac9_array` wiring capacitance | 421.2 fF ("c" extraction) | same run, pex item `scdac9_array` |
| `scdac9_switch` area | 55.3 um2 (7.5 um x 7.375 um) | same run, figure `scdac9_switch.area_um2` |
| `scdac9_switch` wiring capacitance | 17.8 fF ("c" extraction) | same run, pex item `scdac9_switch` |
| bare MIM area of the nine units | 9 x 4 x 4.85 um x 4.85 um = 846.8 um2 | hand figure from the description (`Description.cap_side_nm`) |
| input common mode of a P/N pair, \|Vx - vcm\| (project row `input_common_mode`, at most 50 mV), extracted | tt 25.39 mV, ss_hot 22.22 mV, ff_cold 29.20 mV | same run, `spec/values.csv`; report *Common-mode case of the slice pair* |
| `.ci/run` on 2 cores (venv, views, pytest, `signoff run`) | 51 s wall, rc 0; 82 tests passed; signoff's spec check 29.5 s (the three `cm` corners), drc 5.8 s; SIGNOFF OPEN on pending rows only | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit 6b137cc |

The CI budget and the measured cost of each bench are in `doc/budget.rst`.

## Layout of the project

    rimtile/            the library (description, tech, magic/, circuit, xschem, build, cli)
    designs/scdac9.py   the default design
    benches/            ngspice decks and their generators
    signoff/            scdac9.toml (cells, benches), scdac9.limits.toml (locked copy), pending
    tests/              pytest
    doc/                design_review.rst, budget.rst, misses.md, reports/
