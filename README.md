# Rimtile

Rimtile is a Python library of SKY130 layout primitives for matched switched-capacitor
arrays: a MIM unit-capacitor array with a dummy ring and a guard ring, a transmission-gate
switch pair with its break-before-make driver, a matched router, and the blocks built from
them. One typed Python description goes in (`rimtile/description.py`); Python
writes the Magic Tcl that draws each layout and the xschem schematic and symbol of each
cell, and Magic writes the LEF abstracts, so every view comes from the same description.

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
| `scdac9` | the slice: the array, nine switch cells in a row under it, the matched routes between them, VSS straps from the guard ring to the row's VSS rail; ports TOP, VREFP, VREFN, D0..D8, PH1, PH2, VDD, VSS on metal in the top cell, nets BOT0..BOT8 labelled | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF, extracted netlist `build/extracted/scdac9.spice` |
| `scdac9_array` | 6 x 6 common-centroid core of nine elements x 4 sub-units, one dummy ring (both plates on VSS), closed p+ guard ring on VSS, TOP on met5 spines to a met4 port, each element's BOT wires joined on its own met1 track below the guard ring (ports BOT0..BOT8 at the lower edge) | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF |
| `scdac9_switch` | TGP to VREFP, TGN to VREFN, driver ENP = PH2 & D, ENN = PH1 \| !D, well and substrate taps | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF |
| `scdac9_unit` | one cap_mim_m3_1 sub-unit (4.85 um), met3 bottom plate with a via2 in each lower corner, met4 VSS shield around the top plate | `.mag`, GDS |

The slice's pins are those of *Rimtile architecture*, section 2.2, in that order. VREFP,
VREFN, PH1, PH2 and the VSS rail run to both side edges, so two slices placed side by side
share them; VDD stays on the switch row's rail. The extracted netlist names the element
nets in lower case (`bot0` .. `bot8`).

### The matched router

Each unit leaves its plate by a met2 stub from the via2 in a lower corner and runs down the
channel beside its column: columns of the left half use the channel on their left, the right
half the one on their right. In a channel the top row's wire takes the slot farthest from the
plates, so no stub crosses another wire. Below the guard ring each channel's six wires fan out
and land on their elements' met1 tracks, and each track drops on met2 towards its switch. Quad
symmetry already makes the four in-array wires of every element equal in length. What still
differs (the track's span, the fan-out jogs and the track's depth) is made up by a met2 and a
met1 meander above each switch, so every element ends up with the same centreline length on
each layer and the same number of vias:

| per element | met2 | met1 | via2 | via1 |
|---|---|---|---|---|
| drawn | 149.66 um | 68.20 um | 4 | 7 |

No BOT metal lies under TOP metal outside a unit's own plate. The channels run between the
met5 spines under the met4 VSS shield, and everything else is outside the grid. The row of
switch cells sits 1.0 um off the array's centre line so that every drop clears the channels.
The figures come from `rimtile.magic.router.Router` on the default design, and
`tests/test_router.py` measures them again as merged area over drawn width.

## Figures

Each figure names the run that made it.

| figure | value | run |
|---|---|---|
| `scdac9` area (row `area`, at most 15,000 um2) | 6172.3 um2 (71.875 um x 85.875 um) | `signoff run signoff/scdac9.toml` in the timed `.ci/run` below, figure `scdac9.area_um2` |
| bare MIM area of the nine units | 9 x 4 x 4.85 um x 4.85 um = 846.8 um2, 13.7% of the slice | hand figure from the description (`Description.cap_side_nm`) |
| `scdac9` wiring capacitance | 664.2 fF ("c" extraction) | same run, figure `scdac9.wiring_fF` |
| `scdac9_array` area | 4592.7 um2 (63.85 um x 71.93 um, with the tracks below the guard ring) | same run, figure `scdac9_array.area_um2` |
| `scdac9_array` wiring capacitance | 494.0 fF ("c" extraction) | same run, figure `scdac9_array.wiring_fF` |
| `scdac9_switch` area | 55.3 um2 (7.5 um x 7.375 um) | same run, figure `scdac9_switch.area_um2` |
| `scdac9_switch` wiring capacitance | 17.8 fF ("c" extraction) | same run, figure `scdac9_switch.wiring_fF` |
| input common mode of a P/N pair, \|Vx - vcm\| (project row `input_common_mode`, at most 50 mV), extracted | tt 25.38 mV, ss_hot 22.21 mV, ff_cold 29.19 mV | same run, `spec/values.csv`; report *Common-mode case of the slice pair* |
| `make` from a clean clone (venv, schematics, layouts, LEF, extracted slice) | 20.4 s wall on 2 cores (`taskset -c 0,1`), rc 0 | clean clone with an empty HOME, 2026-12-22, commit debe39a |
| `.ci/run` on 2 cores (venv, views, pytest, `signoff run`) | 64 s wall, rc 0; 125 tests passed; signoff's spec check 34 s (the three `cm` corners), drc 7 s; SIGNOFF OPEN on pending rows only | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit debe39a |

The CI budget and the measured cost of each bench are in `doc/budget.rst`.

## Layout of the project

    rimtile/            the library (description, tech, magic/, views/, circuit, xschem, build, cli)
    designs/scdac9.py   the default design
    benches/            ngspice decks and their generators
    signoff/            scdac9.toml (cells, benches), scdac9.limits.toml (locked copy), pending
    tests/              pytest
    doc/                design_review.rst, budget.rst, misses.md, reports/
