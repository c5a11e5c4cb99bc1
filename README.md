# Rimtile

Rimtile is a Python library of SKY130 layout primitives for matched switched-capacitor
arrays: a MIM unit-capacitor array with a dummy ring and a guard ring, a transmission-gate
switch pair with its break-before-make driver, a matched router, and the blocks built from
them. A block's typed Python description goes in; Python writes the Magic Tcl that draws
each layout and the xschem schematic and symbol of each cell, and Magic writes the LEF
abstracts, so every view comes from the same description.

The first block is `scdac9` (`designs/scdac9.py`, the default design): one slice of a
nine-level switched-capacitor feedback DAC for a third-order delta-sigma modulator, with
data weighted averaging over nine unit elements (one more than nine levels need). The
second is `sc2to1` (`designs/sc2to1.py`), the 2:1 switched-capacitor converter that makes
the 0.9 V mid-rail beside the modulator. It is drawn and passes drc, lvs, pex and its area
row; its benches are not built yet (section *The mid-rail converter sc2to1*).

## Two commands

    make         # sets up .venv on first use, builds every view of designs/scdac9.py into build/scdac9/
    make test    # the tests (pytest), `signoff run signoff/scdac9.toml`, the INL's second simulation, CACE at tt, then sc2to1's sign-off

The converter has its own two commands:

    make DESIGN=designs/sc2to1.py    # its views into build/sc2to1/, the extracted netlist and build/sc2to1/sc2to1.png
    make test-sc2to1                 # its views, `rimtile check-layout` and `signoff run signoff/sc2to1.toml`

`make layout` rebuilds only layouts, schematics and LEF, and `make check-layout` runs the
project's own layout checks on the built slice. `make datasheet` runs CACE on the extracted
slice at every corner and on all 30 mismatch samples and writes both datasheets. `make
inl-compare` runs the 83-cycle `inl_full` bench at tt, ss_hot and three samples and holds
the last sign-off run's INL to it. `make crossings` runs every bench at the
four crossings of the specification's ranges that the locked corners leave out
(`signoff/scdac9_cross.toml`, report *Corner crossings of scdac9*); CI does not run it. `.ci/run` is what CI runs: it installs
what the project uses, runs `make test` and prints `signoff/pending`.

## A design of one's own

A design is a Python file whose `DESIGN` is a `Description`. The quickest start is a copy
of the default design:

    cp designs/scdac9.py designs/mine.py        # set name="mine", then change what you need
    make DESIGN=designs/mine.py                 # views into build/mine/, extraction, datasheet
    make check-layout DESIGN=designs/mine.py    # the array's own layout checks
    make signoff DESIGN=designs/mine.py         # drc, lvs, pex, lef and the variant's own limits

The cells and the build folder take the description's name. `make` reads it before it
builds anything and refuses a `NAME=` that differs from it. When `pitch` is left out, the
description takes the least pitch that holds the plate and its column's BOT wires and lets
the switch row's drops clear the channels: 6.2 um at 100 fF, 7.43 um at 200 fF and 9.5 um
at 400 fF (`tests/test_description.py`). A pitch that is too small is refused with that
least pitch in the message (and, where drawable pitches are not contiguous, the next one
above the pitch given). The pitch that was taken is stored in the description, so a copy
made with `dataclasses.replace` that changes the unit must give `pitch=None` again. Units
under 48.7 fF are refused, because below a sub-unit of 2.32 um Magic cannot fit its mimcc
contact under the top plate's via4. The unit count must fill an even square core of four
sub-units a unit (9, 16, 25 and so on), and a count that does not is refused with the
counts that can be drawn.

A design with no configuration under `signoff/` gets one written beside its views by
`python -m rimtile variant-config` (`rimtile/variant.py`): `build/NAME/NAME.toml` lists the
three cells and the `weights` and `loop` benches, and `build/NAME/NAME.limits.toml` holds
every row of the locked specification with the same number of levels, renamed to the
variant's cells. These limits are the variant's own; only the locked specifications are
the project's. The transistor-level decks (settle, inl, power, cm) still instantiate
scdac9's cells by name, so the settling, INL and current rows of a variant have no bench,
fail, and leave its verdict at SIGNOFF FAIL: a variant is not signed off until those decks
take the cell from the description. A design file named like the project's own design
(scdac9) is refused, because that configuration's benches read `designs/scdac9.py`.

A converter of one's own takes the same route from a copy of `designs/sc2to1.py`, whose
`DESIGN` is a `Converter`:

    cp designs/sc2to1.py designs/mine.py        # set name="mine", then change what you need
    make DESIGN=designs/mine.py                 # views into build/mine/, extraction, build/mine/mine.png
    make check-layout DESIGN=designs/mine.py    # units and guard ring
    make signoff DESIGN=designs/mine.py         # drc, lvs, pex, lef and the converter's rows

Here `variant-config` writes `build/mine/mine.toml` with the converter's one cell and every
bench of `signoff/sc2to1.toml` moved to that cell (a deck is copied beside the views with the
cell's name in place of sc2to1), and `build/mine/mine.limits.toml` with every row of the
locked sc2to1 specification renamed to the cell, each row's words ending with whose wording
they are and the variant's sizes. A name that belongs to a locked specification of another
kind (scdac9, scdac8, dwa_logic for a converter) is refused. Every converter bench takes its
load from `benches/sc2to1_load.sp`: iload, and cload switched between vload and VMID through
switches of 1 kohm. The converter's benches are not built
yet, so its offset, quiescent, droop, ripple, efficiency and start-up rows fail for want of
a bench and the verdict is SIGNOFF FAIL. `tests/cases/designs/cvt.py` (Cfly of 8 and Cout
of 16 units on 4 rows) takes this route in every `make test`.

## The primitives

Each primitive takes its own parameters, never a block's description, and a block's cells
compose them (`rimtile/blocks/scdac.py` for the DAC slice, `rimtile/blocks/sc2to1.py` and
`rimtile/blocks/sc2to1_switch.py` for the converter).

| module (`rimtile/primitives/`) | draws | parameters |
|---|---|---|
| `unit_cap` | one MIM unit in a pitch window | capm side, pitch, met4 shield or none, bottom plate with via2 pads (for the router) or inset (joined by the array) |
| `cap_array` | units on a grid, dummy ties, top plates on met5 spines to a bar above or below, one bottom plate per capacitor | the unit, the core map (element per position), dummy rings, the ring width kept free |
| `guard_ring` | a closed tap ring around any rectangle | the rectangle, width, contact pitch, p+ (VSS) or n+ in an n-well (VDD) |
| `router` | the matched BOT routes of a square core into a row of switch cells | the array's geometry, the switch cell's width, BOT column and height |
| `switch_row` | the DAC's reference switch pair and its break-before-make driver in one row tile | the two transmission gates, the driver, the row pitch |
| `mos`, `tgate`, `driver` | one multi-finger transistor; a transmission gate with its nFET on the substrate or in an isolated p-well in a deep n-well; an inverter | sizes, fingers, the body mode and the terminals that the isolated p-well and the pFET's n-well sit on |
| `params` | the sizes above (`Mos`, `TransmissionGate`, `Driver`, `GuardRing`), checked with errors that name the field | |

scdac9's generated Magic Tcl, schematics and SPICE are byte-identical to those before the
primitives took their own parameters: `tests/test_digest.py` compares their digests with
those of commit e5e1fe4, and sc2to1's with those of commit 1192d84.

Imports run one way. The primitives come first, then each block's description and cells
(`rimtile/description.py` and `rimtile/blocks/scdac.py` for the DAC slice,
`rimtile/blocks/sc2to1.py` for the converter), then `rimtile/design.py`, which loads a
design file of either kind, then the tools (build, variant, datasheet, cace, cli). A name
that two modules share sits below both, as the slice's pin meanings in `blocks/scdac.py` and
the commit in `rimtile/revision.py`. `tests/test_imports.py` finds any module that reaches
itself through others, imports inside functions included.

## Tools it needs

Magic (layouts, extraction), Netgen (LVS), KLayout (DRC deck, GDS reading), xschem
(schematics and their SPICE), ngspice (benches), Icarus Verilog (the DWA model), OpenVAF
(the Verilog-A model), Python 3.11 or newer with numpy, klayout and CACE 2.13 (installed
into `.venv` by `make`), the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and **`signoff`**, the
project's sign-off. A block counts as signed off only when the last line of
`signoff run signoff/NAME.toml` reads `SIGNOFF PASS`; `SIGNOFF OPEN` means what failed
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

The integrator's top-plate switch on TOP must open before PH2 starts to fall at the slice's
PH2 pin (an advanced PH2), as every bench assumes, because the charge that the plates give up
as their switches open depends on which elements are selected together and DWA does not
shape it.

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
switch cells sits 1.0 um off the array's centre line so that every drop clears the channels
by at least the fan-out's half width (1.6 um for six rows, more for larger cores). The router
refuses a route in which two elements' met1 or met2 come closer than the layer's spacing,
and the description then takes or asks for another pitch.
The figures come from `rimtile.primitives.router.Router` on the default design, and
`tests/test_router.py` measures them again as merged area over drawn width.

## The mid-rail converter sc2to1

A series-parallel 2:1 converter makes VMID = VDD/2 from the modulator's own clocks. In PH1
the flying capacitor Cfly sits between VDD and VMID, in PH2 between VMID and VSS, and Cout
holds VMID (*Rimtile architecture*, section 7.3).

| part | what | size (`designs/sc2to1.py`) |
|---|---|---|
| Cfly | 10 MIM units of 1 pF (22.21 um), bottom plate (met3) on CT, top plate on CB | two columns of five |
| Cout | 20 MIM units of 1 pF, top plate on VMID, bottom plate on VSS | four columns of five |
| S1 | pFET, VDD to CT, on in PH1 | 2 um / 0.25 um |
| S2 | transmission gate, CB to VMID, on in PH1; nFET in an isolated p-well on CB, pFET and deep n-well on VMID | nFET 2 / 0.15, pFET 4 / 0.25 |
| S3 | transmission gate, CT to VMID, on in PH2; nFET in an isolated p-well on VMID, pFET and deep n-well on CT | as S2 |
| S4 | nFET, CB to VSS, on in PH2 | 1 um / 0.15 um |
| drivers | two inverters a clock, PHx to PHxB to PHxD; pFET gates take PHxB, nFET gates PHxD of their switch's phase | nFET / pFET 0.42 / 0.84 and 0.5 / 1.0 um, 0.25 um long |
| guard ring | closed p+ tap ring on VSS around both capacitors | 0.8 um, contacts at 0.5 um |

Which clock drives each switch is the converter's topology, so it is drawn by the switch row
(`rimtile/blocks/sc2to1_switch.py`, `GATES`) and the description has no field for it; a
description that names `phases` is refused.

Both capacitors sit on one grid of 1 pF units at 23.69 um pitch inside one guard ring, with
no dummies: no ratio of theirs enters a row, so the DAC's matching invariants do not bind
them, and with a dummy ring the converter would miss its area row. The switch row is
mirrored under the grid so that CB drops straight from Cfly's met5 bar, VMID comes on met4
from Cout's bar and CT on met3 from a tab of Cfly's bottom plate. Every pFET is 0.25 um
long, because at ff and 125 C a 0.15 um pFET leaks about 115 nA per um of width (a
schematic-level probe read 49% efficiency at ff_hot with 0.15 um pFETs). The switches are
as small as droop allows, because what VDD charges every cycle (gates, the drivers' met3
tracks, the plates' capacitance to the substrate) is most of the efficiency lost after
extraction. On the extracted netlist of commit ff334ea, a
review bench outside the project read efficiency 61.6 to 62.9%, droop 14.0 to 18.2 mV,
ripple 9.4 to 18.5 mV with a 100 ohm load switch, offset 1.0 to 1.9 mV (VMID above VDD/2),
quiescent current 0.40 to 0.49 uA and start-up 1.17 us at ss_cold, over the five corners;
switches twice as wide read 54 to 56% efficiency. These figures are not the converter's
sign-off, whose benches come with the next issue.

`make DESIGN=designs/sc2to1.py` writes `build/sc2to1/sc2to1.png`, a picture of the layout
(not committed):

![sc2to1 layout, written by make DESIGN=designs/sc2to1.py](build/sc2to1/sc2to1.png)

| cell | what | views |
|---|---|---|
| `sc2to1` | the converter: the caps cell, the switch row under it, the routes of CB, VMID and CT, VSS straps from the ring to the row's rail; ports VDD, VSS, PH1, PH2, VMID | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF, extracted netlist `build/extracted/sc2to1.spice`, PNG |
| `sc2to1_caps` | Cfly and Cout on a 5 x 6 grid in one guard ring (ports CT, CB, VMID, VSS) | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF |
| `sc2to1_switch` | S1 to S4 and the four inverters in one row, 30.9 um x 6.4 um | `.mag`, GDS, xschem `.sch`/`.sym`, SPICE, LEF |
| `sc2to1_unit` | one 1 pF unit, inset met3 bottom plate, no shield | `.mag`, GDS |

Sign-off (`signoff run signoff/sc2to1.toml`) passes lock, drc, lvs, pex and lef, and the
area row. The rows that need the converter's benches (offset, droop, ripple, efficiency,
quiescent current, start-up) stay pending as not built, and so do its two faults.

## Layout checks

Extraction gives R and C only, so a missing dummy or guard ring would not show in any
bench. `make check-layout` (`python -m rimtile check-layout GDS`, `rimtile/check_layout.py`)
decides the array's invariants from the slice's GDS alone with klayout.db; `--design` gives
it the description's guard-ring contact pitch, which `make check-layout` passes. It traces nets
from the top cell's labels through tap, licon, li, mcon, met1 to met5 and their vias, and
treats a via3 cut over capm as mimcc (capm to met4). For the guard ring's contacts it
traces VSS a second time with the tap not conducting, so li or met1 tied to VSS only through
the diffusion carries no counted contact. It prints one line per invariant and
exits non-zero on any failure, an unreadable or missing GDS, or a plate on an unlabelled
net. `make test` runs it on the built slice before signoff, and on sc2to1. On a converter
(`--design` names one) the dummy-ring, centroid and matched-route lines read N/A with the
reason, because its capacitors are single capacitors, and the units, guard-ring and labels
lines run as on the slice.

| invariant | what is compared | default slice |
|---|---|---|
| units | every capm shape a rectangle of one size, together a full grid at one pitch (for a converter, empty exactly where its description leaves a capacitor's last column short) | 64 capm shapes of 4.850 um on an 8 x 8 grid at 7.5 um |
| dummy ring | every position outside the core (the positions whose plates are on TOP and a BOTi) is a unit with both plates on VSS, in rings of equal width on all four sides | 28 positions in 1 ring around the 6 x 6 core |
| common centroid | the core is full, each BOTi has as many units as the others, and each centroid is the core's centre exactly, in database units | 9 elements of 4 units at (30.000, 30.000) um |
| guard ring | a p+ tap (tap and psdm) polygon with a hole that holds every capm shape, all of it on VSS; along each side (bottom and top the full width with the corner squares, left and right between them) the licon cuts from the tap to li and the mcon cuts from li to met1, counted only where that li and met1 reach the VSS label through metal alone, lie at most the description's contact pitch apart, each side's ends counted half the ring's width inside; a side without either kind of cut fails, and so do a run without a contact pitch and a VSS label on two nets that only the tap joins | 63.6 um outside, 62.0 um hole, 0.8 um wide; 126 licon and 126 mcon cuts on the bottom and top, 123 and 123 on the left and right, largest gap 0.500 um at the 0.500 um pitch |
| matched routes | per active window (the pitch cell around a capm), TOP's area and perimeter on capm, met3, met4, met5 and its cuts; per element, the BOTi metal outside and inside the windows as drawn length (area over the width most of it is drawn at) and cuts, and its area under TOP metal | equal, e.g. met1 73.436 um and met2 43.480 um outside, met2 119.040 um inside, 7 mcon and 8 via cuts outside, met3 101.29 um2 under TOP |
| labels | every label of the top cell is on a shape and on a net of its own; every group of labels on one net is named, and so is a name on two nets | 25 labels of the top cell on 25 nets |

The GDS lengths include the pads at the vias, so they exceed the router's centreline
figures above (met1 68.20 um, met2 149.66 um). The hand figures that the GDS must give
(capm 23.5225 um2 a unit, met5 15 um2 a window for a 2 um spine, and the fixture's track
and drop lengths) are asserted in `tests/test_check_layout.py`. The faults
`guard_ring_deleted` and `dummy_ring_deleted` remove the rings from the generator, and
signoff's faults check requires `make check-layout` to fail on them. When two labels of the
top cell land on one net, every invariant that reads one of them fails and names them (for
example "labels TOP and VSS are on one net (shorted)"), and the labels line fails on any
such group, including labels that no other invariant reads (VREFP and VREFN, PH1 and PH2,
D0 and D1). `tests/test_check_layout.py` also
builds the slice from a copy of the generator patched to leave one side of the ring without
contacts (`tests/faults/guard_ring_side_uncontacted.patch`) and expects the guard-ring line to
fail on that side.

## Data weighted averaging

The DAC selects its elements by data weighted averaging (DWA). With M elements and a
pointer ptr, the code k of a cycle selects elements ptr .. ptr + k - 1 (mod M), and the
pointer then moves to (ptr + k) mod M. A synchronous reset returns the pointer to 0 for
the next cycle. Nine elements serve nine levels, one more than the levels need, which
moves the DC tones of the most common code (4) from fs/2 to fs/9 (*An Improved Technique
for Reducing Baseband Tones in Sigma-Delta Modulators Employing Data Weighted Averaging
Algorithm Without Adding Dither*, section IV).

| model | where | notes |
|---|---|---|
| Python | `rimtile/dwa.py` | `select(codes, M, resets)` for whole streams, `Dwa(M, streams)` a cycle at a time over many streams side by side (the modulator's trials) |
| Verilog | `rtl/dwa.v`, bench `rtl/dwa_tb.v` | parameter M, code in, M selection bits out, registered pointer, synchronous reset, selection combinational for the code of the same cycle; Yosys `synth` at M = 9 gives 230 generic cells with 4 flip-flops and no latch |

`tests/test_dwa.py` drives both models with fixed-seed streams for M = 7, 8 and 9
(uniform codes, long runs of 0, of M and of M - 1, the alternating 3, 4 stream, a reset
in the middle) and compares the selection of every cycle under Icarus.

The description checks the element count against the levels and the OSR
(`description.check_elements`). Fewer units than levels - 1 are refused, because the
largest code would select an element twice. With k = units - (levels - 1) extra
elements, k = 0 is the conventional DWA, and k >= 1 needs OSR above (N + k)/2 for odd
levels and above N + k for even levels (N = levels - 1). The default design (9 levels,
9 units, OSR 64) has k = 1.

`make check-tones` runs the paper's five tone cases (DAC noise = the sum of the mismatch
errors of the selected elements). Each test asserts the period P of the noise, the line at
fs/P, no line off the multiples of fs/P and every line equal to a DFT of one period worked
out in the test. The nine-level mismatch vector is the paper's e0..e6 (section III) with
e7 = 0.00501784 added here so that the eight sum to zero, because the text stops at e6.

| case | M | codes | expected | found (`make check-tones`, commit 0c62c55) |
|---|---|---|---|---|
| dc2_m8 | 8 | 2, 2, .. | fs/4 | fs/4 |
| dc4_m8 | 8 | 4, 4, .. | fs/2 | fs/2 |
| dc4_m9 | 9 | 4, 4, .. | fs/9 | fs/9 |
| alt34_m7 | 7 | 3, 4, 3, 4, .. | fs/2 | fs/2 |
| alt34_m8 | 8 | 3, 4, 3, 4, .. | fs/16 | fs/16 |

The fault `dwa_pointer_off_by_one` wraps the Python pointer at M - 1, and `make
check-tones` then finds fs/2 for dc4_m9. The same fault in the Verilog
(`tests/faults/dwa_pointer_off_by_one_rtl.patch`) makes the agreement test fail
(`test_off_by_one_pointer_in_the_verilog_is_found`).

## The behavioural modulator

`rimtile/dsm/` holds the third-order modulator of the reference paper (section III) with
its coefficients, fs 2.56 MHz, and the slice pair as its DAC: the P slice at code k and the
N slice at levels - 1 - k, each through its own DWA pointer over the description's units.
Levels, units and OSR come from the description (`loop.Modulator.of`). Odd levels are
quantised mid-tread and even levels mid-rise (eight levels at -3.5 .. 3.5 steps, *Rimtile
architecture*, section 7.1), full scale is (levels - 1)/2 steps and the band is bins 4 to
2^16/(2 OSR), 20 kHz at OSR 64. The loop serves eight and nine levels, for which the paper
gives its coefficients, and an OSR whose band edge is a whole bin above the signal's
(powers of two up to 512). Any other description is refused with an error naming the
field, and the loop bench then prints no figure. `PairDac` takes a weight vector for each
slice and one step for the pair (the mean of both). The `loop` bench gives both slices the
same extracted vector, because they are one layout, and gives both slices the same set in
each of the spur row's 20 fixed-seed sets, the harsher reading of two arrays whose random
mismatch is in fact independent. At the project's seeds the difference is inside the
figure's repeatability: -127.5 dBFS with one set for both slices against -128.7 dBFS with
independent sets (seeds 101 to 120 for N, `benches/loop_repeatability.py`).

The loop is chaotic, so its figures hold only to their repeatability, and the bench prints
SNDR and spurs to 0.1 dB. With every weight changed by 1e-13 of itself (20 fixed seeds,
`benches/loop_repeatability.py`), the worst spur of the 20 sets lies between -129.8 and
-126.8 dBFS (the bench prints -127.5 dBFS), the least SNDR of the sets between 70.0 and
70.8 dB, and the SNDR with the extracted weights between 78.9 and 80.7 dB. The paper does not draw its
loop, so report *Reconstruction of the paper's loop* tries eight readings of the
coefficients and keeps the feed-forward loop of three delaying integrators with the
resonator b1 inside g2. With an ideal DAC it gives 122.2 dB peak SNDR at -2.5 dBFS and
123.1 dB dynamic range (the paper: 121 dB and 123 dB). `python -m rimtile loop --peak`
prints this beside the paper's figures, `--study` the table of candidates, and
`--budget` the DR4 budget and the throughput. `rimtile/dsm/spectrum.py` measures SNDR,
signal level and the largest in-band spur as *Rimtile architecture*, section 2.5,
defines them. `python -m rimtile loop designs/scdac9.py --extra-element` runs eight against
nine elements under the kit's MIM mismatch and the paper's section V case, in about a
minute on one core (report *What the extra element buys under the kit's mismatch*); CI
runs only its tests.

## Verilog-A model and datasheet

`make` also writes `build/NAME/NAME.va`, a Verilog-A model of the slice with the
extracted weights at the typical corner as parameters `w0` .. `w8` (farads), each element a
capacitor between an internal BOTi and TOP with switch conductances driven by D, PH1 and
PH2 (`rimtile/views/veriloga.py`), and compiles it with OpenVAF to `build/NAME/NAME.osdi`.
In ngspice it is loaded with `pre_osdi` and instantiated as an `N` device with a `.model`
of type NAME.

`make datasheet` runs CACE (`rimtile/cace.py` writes its datasheet description and
testbench templates into `build/NAME/cace/`). CACE simulates the project's decks on the
extracted slice at every corner and writes its own datasheet in `build/NAME/cace/doc/`,
with its summary table and plot. `make` alone writes the Python datasheet,
`build/NAME/datasheet/`, with the pins, the corners and every row of the specification with
the figures of the last sign-off run; after `make datasheet` it also holds CACE's figure
beside each sign-off figure, and names the row CACE does not run (`input_common_mode`,
whose deck takes the array and switch cells) with its reason. Without a
sign-off run the rows read "not measured" and name the command that measures them. The
datasheet also gives what the views yield without a sign-off run: the slice's area from its
GDS, TOP's capacitance and its part outside the elements (the array's feedback factor),
each BOTi's capacitance outside its element, the switches' on-resistance at each reference
(a DC operating point at tt, `benches/switch_ron.sp`) and the kT/C noise as a hand figure.
It ends with the weights, a picture of the layout with a scale bar and its length, and the
loop's spectrum at -45 dBFS. A design without a limits file still gets its datasheet
(report *The datasheet*). `make test` runs CACE after the sign-off run at the typical
corner and on the first mismatch sample only (`rimtile cace --corners tt --samples 1`),
since the sign-off run has just simulated every corner and sample with the same decks, and
fails unless `rimtile cace-compare` finds each figure of the runs CACE was given within 1%
of the sign-off's (the one-hot spread within 5%, the loop's figures within 2.5 dB). These views are built, never committed.

## Benches

| bench | what it prints | row |
|---|---|---|
| `weights` (`python -m rimtile weights DESIGN`, `rimtile/weights.py`) | w0_ff .. w8_ff, each element's MIM model capacitance at the corner plus its TOP-BOT coupling in the extracted slice, and `spread_pct` | `unit_weight_spread` |
| `loop` (`python -m rimtile loop DESIGN`, `rimtile/dsm/`) | `sndr_db` with the extracted weights at -45 dBFS and fs/2048, `sndr_ideal_db` with an ideal DAC, `spur_dbfs` and `spur_seed`, the worst in-band spur over 20 fixed-seed weight sets of 0.5% largest mismatch | `sndr`, `spur` (stretch) |
| `settle` (`benches/settle.sp`) | `error_pct_fs`, the charge into an ideal virtual ground at 150 ns against its value at 5 us for a full-scale step (code 0, then 8 with that PH2 held 5 us), in % of the step; also the errors at 10 and 30 ns | `settling_error` |
| `power` (`benches/power.sp`) | `i_total_ua`, the mean current from VDD plus the mean magnitudes from VREFP and VREFN over 18 cycles of code 8 through the DWA rotation, and each part | `current` |
| `inl` (`benches/inl.sp`, post `python -m rimtile inl DESIGN`) | `inl_pct_fs`, the endpoint INL worst over the nine codes and nine DWA pointers, with `inl_code` and `inl_pointer` where it sits; the deck simulates a cycle with no element and one with each element alone, from which the post composes all 81 charges, and then code 8 at pointer 0 and code 4 at pointer 8 as they are; `composition_pct_fs` is how far those two lie from the composed table | `inl`, `inl_mismatch` (30 fixed-seed samples at tt); the project's `inl_composition` and `inl_composition_mismatch` (at most 0.005% of full scale) |
| `inl_full` (`benches/inl_full.sp`, `signoff/scdac9_study.toml`, post `python -m rimtile inl DESIGN --full`) | the same figure from every code at every pointer in one 83-cycle transient; `rimtile inl-compare` holds the `inl` runs to it within 0.005% of full scale, on the INL and on every code's step | the second simulation of `inl`, in `make test` at tt, ss_hot and three samples |
| `cm` (`benches/cm_pair.sp`) | the input common mode of a P/N pair of slices on an ideal integrator | the project's `input_common_mode` |

The transistor-level benches instantiate the extracted slice by name and take the clocks
and selection bits from `benches/gen_slice_stim.py` (`rimtile/stimulus.py`): phases timed
from the start of their ramps, D moving inside PH1 at both ends of its window on
alternate cycles. The settling charge is integrated by the simulator itself (a
current-controlled source into 1 F, `benches/settle_measure.sp`), and
`tests/test_settle_power.py` runs the same measurement on an ideal RC.

The weights are what the behavioural loop and the Verilog-A model will take from the
layout. Two studies gate nothing and stay out of CI: the one-hot transient that measures
the weights a second way (bench `weights_onehot` of `signoff/scdac9_study.toml`), and
`benches/weights_position.py`, which splits the array's plates into nets of their own to
give the weight of every unit position. Report *Extracted unit weights of scdac9* has
their figures. The same file holds `inl_full`, which `make test` does run (the `inl` bench's
second simulation).

## Figures

Each figure names the run that made it.

| figure | value | run |
|---|---|---|
| `sc2to1` area (row `area`, at most 25,000 um2) | 19,763 um2; drc, lvs, pex and lef PASS, SIGNOFF OPEN on the rows that need benches | `signoff run signoff/sc2to1.toml`, commit ff334ea (the same figure at 09177f9) |
| `sc2to1` on `rimtile check-layout` | units PASS (30 capm shapes of 22.21 um on a 5 x 6 grid at 23.69 um), guard ring PASS (0.500 um largest contact gap at the 0.500 um pitch), labels PASS, the three matching lines N/A | same commit |
| scdac9's generated Magic Tcl, schematics and SPICE after the primitives' move | 13 files byte-identical to commit e5e1fe4 (the SPICE with its build folder replaced) | `tests/test_digest.py` |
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
| unit weights w0 .. w8 (`weights` bench, extracted slice, tt) | 209.040, 209.081, 209.078, 209.042, 209.082, 209.078, 209.046, 209.086, 209.083 fF (200.000 fF of MIM model and 9.040 to 9.086 fF of TOP-BOT coupling each) | `signoff run signoff/scdac9.toml` in `.ci/run` on 2 cores, clean clone with an empty HOME, 2026-12-22, commit 225df46; report *Extracted unit weights of scdac9* |
| unit weight spread (row `unit_weight_spread`, at most 0.2%; layout target 0.05%) | tt 0.0138%, ss_hot 0.0120%, ff_cold 0.0160% (element 0 lowest) | same run, `spec/values.csv` |
| weights by one-hot transient against the bench | within 0.0011 fF at every corner (allowance 0.05% of Cu, 0.1 fF) | `signoff sim signoff/scdac9_study.toml weights_onehot --corner C`, commit a53ebec |
| fault `unit_cap_1pct_large` (element 4 drawn 1.18% larger or more) | caught on `unit_weight_spread`, spread 1.015 to 1.042% | `signoff run` of commit 225df46 above, faults check 7 s |
| `.ci/run` on 2 cores, with the weights bench and its fault | 81 s wall, rc 0; 143 tests passed in 13.8 s; spec check 32 s; SIGNOFF OPEN on pending rows only | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit 225df46 |
| `make check-layout` on the slice | PASS on all five invariants (figures in the section above), 0.5 s | `.ci/run` below |
| `.ci/run` on 2 cores, with the layout checks and three faults | 67 s wall, rc 0; 162 tests passed in 8.8 s; spec check 31 s; faults check 8 s (three faults caught); SIGNOFF OPEN on pending rows only | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit 40bbbb0 |
| `.ci/run` on 2 cores, with the DWA models, the tone tests and four faults | 75 s wall, rc 0; 199 tests passed in 12.5 s; spec check 32 s; faults check 9 s (four faults caught); SIGNOFF OPEN on pending rows only | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit f7f9beb |
| SNDR at -45 dBFS, fs/2048, extracted weights (row `sndr`, at least 72 dB) | tt 79.4 dB, ss_hot 78.6 dB, ff_cold 79.4 dB; ideal DAC 80.3 dB; repeatable only to 78.9 to 80.7 dB at tt (a 1e-13 change of the weights) | `signoff run signoff/scdac9.toml` in the `.ci/run` of commit 9f12b3d (316 s on 8 cores, rc 0), `spec/values.csv`; repeatability `benches/loop_repeatability.py`; report *Reconstruction of the paper's loop* |
| worst in-band spur of 20 weight sets of 0.5% largest mismatch (stretch row `spur`, at most -110 dBFS) | -127.5 dBFS (seed 15), one set for both slices; repeatable only to -129.8 to -126.8 dBFS; independent sets for the two slices give -128.7 dBFS | same run; `benches/loop_repeatability.py` |
| recomputed peak SNDR, ideal DAC (`python -m rimtile loop --peak`; printed, never gated) | 122.2 dB at -2.5 dBFS (the paper: 121 dB) | commit e6b4442 |
| `.ci/run` on 2 cores, with the loop bench | 100 s wall, rc 0; 242 tests passed in 23.7 s; spec check 44 s; faults check 8 s; SIGNOFF OPEN on pending rows only (settling_error, inl, inl_mismatch, current not built yet) | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit e6b4442 |
| settling error of the full-scale step at 150 ns (row `settling_error`, at most 0.01% of full scale), extracted | 0 at tt, ss_hot and ff_cold (the simulator's floor; at 10 ns 6.6e-5, 1.2e-3 and 7.7e-5 %, tau 0.88 ns at ss_hot) | `signoff run` in the `.ci/run` below, `spec/values.csv`; settle logs |
| current from VDD, VREFP and VREFN, code 8 through the rotation (row `current`, at most 20 uA), extracted | tt 9.666 uA, ss_hot 10.878 uA, ff_cold 8.929 uA (VDD 0.93 uA and each reference 4.36 uA at tt) | same run |
| switch-width fault (`switch_width_div10`) | not caught; pending row `scdac9:faults:switch_width_div10` with the analysis and three attempts (cut to 0.42 um: tau 4.44 ns "c", 4.85 ns "rc" at ss_hot, against 16.3 ns needed) | `signoff run` below, faults check |
| `.ci/run` on 2 cores, with the settle and power benches | 285 s wall, rc 0; 249 tests passed and 1 listed miss in 86.6 s; spec check 172 s; SIGNOFF OPEN on pending rows only (inl, inl_mismatch not built; the switch-width fault) | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit 05419f8 |
| static endpoint INL (row `inl`, at most 0.05% of full scale), extracted | tt 0.00225%, ss_hot 0.00338%, ff_cold 0.00269% (code 7, pointer 8 at each) | `signoff run` in the `.ci/run` below, `spec/values.csv` |
| INL under 30 fixed-seed mismatch samples at tt (row `inl_mismatch`) | worst 0.0217% (sample 24), least 0.0054% | same run |
| current with the step-capped power deck (row `current`) | tt 9.636 uA, ss_hot 10.912 uA, ff_cold 8.861 uA | same run |
| Verilog-A model against the hand sum of weights, all 81 codes and pointers (fixture weights) | within 3.3e-5% of full scale (test allows 0.01%) | `tests/test_veriloga.py` in the same run |
| Verilog-A model against the extracted slice, code 4 at pointer 0, tt | 752.617 fC both, difference 1.2e-8% of full scale (test allows 0.05%) | `tests/test_veriloga.py`, and the INL charges of the same run |
| datasheet figures of `make` alone (tt) | TOP 2008.73 fF, 127.11 fF of it outside the elements (all to VSS, feedback factor of the array 0.9367); BOTi outside its element 40.56 fF (BOT8) to 57.79 fF (BOT3); on-resistance TGP 3070 ohm at VREFP, TGN 1332 ohm at VREFN (time constant of a 1 pF discharge 3.068 and 1.329 kohm); kT/C of the full-scale code 83.3 aC rms, -85.1 dB of full scale a phase (hand figure) | `python -m rimtile datasheet designs/scdac9.py`, working tree on commit 79ed107; `tests/test_datasheet.py` |
| variants c100 and c400, pitch left out (`tests/cases/designs/`) | pitch 6.2 and 9.5 um; `make` 19.4 and 19.3 s; check-layout, drc, lvs, pex and lef pass; spread 0.0266 and 0.0084% at worst, SNDR 79.0 and 79.4 dB at least, area 4975.7 and 9207.3 um2; SIGNOFF FAIL on settling_error, inl, inl_mismatch and current, which have no bench for a variant yet | report *Two designs of one's own*, commit 59f6846 |
| every bench at the four crossings (`make crossings`) | every row holds; worst INL 0.0037% (ss_fast_passives), largest current 11.13 uA (ff_hot_low) | report *Corner crossings of scdac9* |
| CACE's datasheet beside the sign-off run (`make datasheet`) | every row CACE runs agrees with the sign-off run: current, INL, INL of all 30 mismatch samples, settling error at 10 ns and area to four digits; spread 0.01334/0.01173/0.01559 % against 0.01377/0.01197/0.01597 %; SNDR 80.0/79.3/80.1 dB against 79.4/78.6/79.4 dB; CACE 14 min 46 s on two cores | report *The datasheet*, CACE run `RUN_2026-12-23_06-19-15` under `taskset -c 0,1`, commit a7800ac with the review's fixes in the working tree |
| what the extra element buys at the kit's MIM mismatch (0.047% an element), -45 dBFS, 30 seeds | mean SNDR 79.1 dB with nine elements against 74.8 dB with eight (+4.3 dB), worst sample 78.0 against 69.5 dB (+8.5 dB); no in-band tone 15 dB above the noise with nine elements (highest peaks 10.2 dB at the median, what noise gives), 24 of 30 samples with one with eight; cost about a ninth of the area (690 um2) and 0.1 uA; the paper's 0 to 2% case gains 11.8 dB (the paper: up to 12 dB) | report *What the extra element buys under the kit's mismatch*, `python -m rimtile loop designs/scdac9.py --extra-element`, working tree on commit 9f1baeb |
| `.ci/run` on 2 cores, every bench of the specification | 896 s wall, rc 0; 266 tests passed and 1 listed miss in 46.2 s; spec check 811 s (every row passes); faults check 10 s; SIGNOFF OPEN on the switch-width fault alone | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-22, commit b4e4367 |
| `.ci/run` on 2 cores, with the layout check's labels line, the variant route and the loop that follows the description | 1142 s wall, rc 0; 446 tests passed and 1 listed miss in 105.3 s; spec check 978 s (every row passes); faults check 15 s; SIGNOFF OPEN on the switch-width fault alone | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-23, commit e1816e6 |
| `.ci/run` on 2 cores, with CACE's datasheet and its comparison | 1994 s wall, rc 0; 496 tests passed and 1 listed miss in 96.9 s; spec check 937 s (every row passes); faults check 15 s; CACE 14 min 56 s, `rimtile cace-compare` 53 of 53 agree; SIGNOFF OPEN on the switch-width fault alone | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-23, commit 5036860 |
| `.ci/run` on 2 cores, with the first one-hot INL bench (12 cycles) and CACE at tt and one sample | 581 s wall, rc 0; 608 tests passed and 1 listed miss in 126.5 s; spec check 189 s (every row passes); faults check 12 s; `make inl-compare` 144 s, 5 of 5 runs agree; CACE 42 s, `rimtile cace-compare` 10 of 10 agree; SIGNOFF OPEN on the switch-width fault alone, and on sc2to1's pending rows | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-23, commit 7b325f2 |
| static endpoint INL from the one-hot bench (row `inl`, at most 0.05% of full scale), extracted | tt 0.001628%, ss_hot 0.001413%, ff_cold 0.001883%; 30 samples at tt 0.005403% (sample 15) to 0.021704% (sample 24) | `signoff run` in the `.ci/run` below, `spec/values.csv` |
| checked codes against the composed table (project rows `inl_composition` and `inl_composition_mismatch`, at most 0.005% of full scale) | tt 0.000066%, ss_hot 0.000466%, ff_cold 0.000016%; 30 samples at most 0.000078% | same run |
| `inl` bench against `inl_full`, its 83-cycle second simulation (tolerance 0.005% of full scale) | tt: INL 0.00163 against 0.00161%, codes within 0.00008%; ss_hot: 0.00141 against 0.00145%, codes within 0.00063%; samples 1 to 3 within 0.00007%; outside CI also ff_cold (within 0.00004%) and all 30 samples (within 0.0001%) | `make inl-compare` in the `.ci/run` below; the rest in `doc/budget.rst`, section *The INL bench from one-hot cycles* |
| converter of one's own, `tests/cases/designs/cvt.py` (Cfly 8 and Cout 16 units on 4 rows) | `make` 8.0 s and `make signoff` 16.8 s on 2 cores; check-layout, drc, lvs, pex and lef pass, area 16,305 um2; SIGNOFF FAIL on offset, quiescent, droop, ripple, efficiency and start-up, which have no bench yet | `taskset -c 2,3`, working tree on commit 1192d84 with this change; `test_a_converter_of_ones_own_reaches_its_verdict` |
| `.ci/run` on 2 cores, with the 14-cycle INL bench, its checked codes and CACE at tt and one sample | 639 s of `make test` (10 min 39 s wall), rc 0; 623 tests passed and 1 listed miss in 159.7 s; spec check 200 s (every row passes); faults check 16 s; `make inl-compare` 150 s, 5 of 5 runs agree; CACE 36 s, `rimtile cace-compare` 13 of 13 agree; SIGNOFF OPEN on the switch-width fault alone, and on sc2to1's pending rows | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-23, commit b167025 |
| `.ci/run` on 2 cores, with the converter repair (no phase field, the design loader, a converter of one's own in pytest, the load against hand figures) | 698 s of `make test` (11 min 39 s wall), rc 0; 648 tests passed and 1 listed miss in 211.8 s; spec check 203 s (every row passes); faults check 11 s; `make inl-compare` 5 of 5 runs agree; `rimtile cace-compare` 13 of 13 agree; SIGNOFF OPEN on the switch-width fault alone, and on sc2to1's pending rows | clean clone with an empty HOME under `taskset -c 0,1`, 2026-12-24, commit 792d5ca |

The CI budget and the measured cost of each bench are in `doc/budget.rst`.

## Layout of the project

    rimtile/            the library: primitives/ (unit_cap, cap_array, guard_ring, router, switch_row,
                        mos, tgate, driver, params), description (the DAC slice's), blocks/ (scdac,
                        sc2to1, sc2to1_switch), design (loads a design file), tech, magic/ (the Tcl
                        writer), views/, dsm/, circuit, xschem, weights, check_layout, dwa, tones,
                        build, variant, revision, datasheet, cace, cli
    designs/            scdac9.py (the default design) and sc2to1.py
    rtl/                the DWA logic (dwa.v) and its Icarus bench
    benches/            ngspice decks and their generators
    signoff/            scdac9.toml (cells, benches, faults), sc2to1.toml, the locked limits of
                        scdac9, sc2to1, scdac8 and dwa_logic, pending,
                        scdac9_study.toml (studies that gate nothing), scdac9_cross.toml and
                        sc2to1_cross.toml (the crossings); none of the last three runs in CI
    tests/              pytest
    doc/                design_review.rst, budget.rst, misses.md, reports/
