# Extracted unit weights of scdac9

Each element i of the slice weighs w_i, all the capacitance between its plate net BOTi
and TOP in the extracted netlist. That is the model capacitance of its four
cap_mim_m3_1 devices at the corner plus every coupling capacitor between the two nets.
The spread, max |w_i / mean(w) - 1|, is the row `unit_weight_spread` (at most 0.2%), and
the layout aims at 0.05% or less so that the DAC's shaped mismatch stays well below the
sndr row's noise budget (finding DR4 of the plan's review).

## The weights bench

`python -m rimtile weights designs/scdac9.py` (`rimtile/weights.py`) runs under signoff
once for each corner. It reads the extracted slice ($SIGNOFF_NETLIST), finds every MIM
device and every capacitor between a piece of TOP and a piece of BOTi (with "rc" a net's
pieces are NET__*), and has ngspice evaluate each MIM device under the corner's model
header ($SIGNOFF_HEADER) as the imaginary part of its current at 1 kHz. It prints
`w0_ff` .. `w8_ff`, the coupling part of each, `mean_ff` and `spread_pct`. A netlist
without TOP or one of the BOTi, a line it cannot parse, a missing subcircuit or a failed
ngspice run stops it with an error.

Figures from `signoff sim signoff/scdac9.toml weights` at commit 7480926 (layout as of
commit 0aded70), in fF:

| element | tt | ss_hot | ff_cold | coupling |
|---|---|---|---|---|
| 0 | 209.0396 | 240.5941 | 180.3399 | 9.0396 |
| 1 | 209.0812 | 240.6357 | 180.3814 | 9.0812 |
| 2 | 209.0783 | 240.6328 | 180.3786 | 9.0783 |
| 3 | 209.0423 | 240.5968 | 180.3426 | 9.0423 |
| 4 | 209.0816 | 240.6361 | 180.3818 | 9.0816 |
| 5 | 209.0779 | 240.6324 | 180.3782 | 9.0779 |
| 6 | 209.0458 | 240.6003 | 180.3461 | 9.0458 |
| 7 | 209.0860 | 240.6405 | 180.3862 | 9.0860 |
| 8 | 209.0830 | 240.6375 | 180.3832 | 9.0830 |
| spread | 0.0138% | 0.0120% | 0.0160% | |

The spread meets the row with a margin of more than ten and the layout's 0.05% target
with a margin of three. Element 0 is the lowest at every corner. Magic's extraction does
not depend on the corner, so the coupling column is the same at all three, and the MIM
part (200.000, 231.554 and 171.300 fF per element) moves the spread only through the mean.

The model part has a hand check in `tests/test_weights.py`. The kit gives
C = ca (w + dw)(l + dw), with ca 2.0, 2.23 and 1.78 fF/um2 and dw 0.15, 0.245 and
0.055 um in its nominal, high and low parameter files. For one 4.85 um device that is
50.000, 57.889 and 42.825 fF, and the ngspice figure agrees within 1e-6 at each.

## Cross-check by one-hot transfers

The deck `benches/weights_onehot.sp` measures the same weights a second way. The
extracted slice drives TOP, which sits on an ideal source at vcm, with PH2 stretched to
1 us so that every BOT has settled before its window closes. Cycle 0 selects nothing,
and cycle k selects element k - 1 alone. D moves inside PH1 at both edges of its window
on alternate cycles. A current-controlled source integrates TOP's current into a 1 F
capacitor, so the simulator itself accumulates the charge. Q_k is that charge from the
start of PH1's falling ramp, while every BOT still sits on VREFN, to the start of PH2's
falling ramp, and w_i = (Q_(i+1) - Q_0) / (VREFP - VREFN).

Runs of `signoff sim signoff/scdac9_study.toml weights_onehot --corner C` at commit
a53ebec, one at a time, about 18 s each on one core (in fF, difference = transient less
netlist sum):

| element | tt | difference | ss_hot | difference | ff_cold | difference |
|---|---|---|---|---|---|---|
| 0 | 209.04066 | +0.00105 | 240.59521 | +0.00110 | 180.34094 | +0.00107 |
| 1 | 209.08122 | +0.00003 | 240.63566 | -0.00003 | 180.38144 | -0.00001 |
| 2 | 209.07942 | +0.00109 | 240.63390 | +0.00107 | 180.37962 | +0.00103 |
| 3 | 209.04234 | +0.00000 | 240.59691 | +0.00007 | 180.34255 | -0.00005 |
| 4 | 209.08265 | +0.00108 | 240.63713 | +0.00106 | 180.38287 | +0.00104 |
| 5 | 209.07789 | -0.00003 | 240.63244 | +0.00002 | 180.37822 | +0.00004 |
| 6 | 209.04689 | +0.00109 | 240.60132 | +0.00102 | 180.34706 | +0.00100 |
| 7 | 209.08600 | +0.00005 | 240.64042 | -0.00003 | 180.38622 | +0.00001 |
| 8 | 209.08300 | +0.00005 | 240.63745 | 0.00000 | 180.38322 | +0.00001 |

The two vectors agree within 0.0011 fF everywhere, against an allowance of 0.05% of Cu
(0.1 fF). The baseline charge Q_0 is under 1e-6 fC, because TOP couples only to VSS and
the nine BOT nets in the extracted netlist. The 1.1 aF that elements 0, 2, 4 and 6 carry
in the transient is not explained; it is a hundredth of the allowance. Loosening the
options from reltol 1e-6 to 1e-5 and 1e-4 (abstol 1e-15) moved no weight by more than
0.0004 fF (scratch copies of the tt deck, ngspice run by hand).

A first version of the deck counted charge from the start of PH2's rise instead. It read
every weight about 0.4 fF high (0.19%), more than the allowance. The selected BOT floats
between PH1's fall and PH2's rise and takes TGN's turn-off charge, which leaves it 1.1 to
2.4 mV under VREFN (1.64 to 1.75 mV at tt), so that window sees a step of VREFP - VBOT.
The deck still prints that figure and the offset as notes. The same effect is part of
what the INL bench measures, since its window opens at PH1's fall.

## Weights by position

The coupling capacitors of a "c" or "rc" extraction are per net, so they do not say
which unit of an element weighs what. `benches/weights_position.py` flattens the built
array in Magic, erases the 72 via2 cuts that join the core's plates to their routes,
labels each plate as a net of its own and extracts it with signoff's commands. A second
pair of runs also removes the met4 VSS shield over the core windows (the dummies keep
theirs), which is the case that finding DR5 of the plan's review describes. The MIM
devices are all drawn alike, so only coupling differs by position. The split runs agree
with the joined ones to within 0.008 fF an element, which is Magic's own TOP coupling of
the erased via2 cuts (0.955 aF a cut, from a run that erases only the unused pads' cuts).

TOP-plate coupling of one unit, fF (`.venv/bin/python benches/weights_position.py` at
commit a53ebec, 4 s):

| place in the core | as drawn | no shield over the core |
|---|---|---|
| inner (16 units) | 2.2668 | 2.6184 |
| end rows, next to the top and bottom dummies | 2.2668 | 2.5987 |
| side columns, next to the left and right dummies | 2.2559 | 2.5889 |
| corners | 2.2559 | 2.5693 |
| spread of the nine elements | 0.0138% | 0.1419% |

With the shield, the edge term is 0.0109 fF a unit (0.021% of a sub-unit's weight) and
appears only in the two side columns. Elements 0, 3 and 6 have all four of their units
there, which is why they are the lowest. The shield makes the top and bottom dummy rows
invisible to the plates. What remains comes from the met5 TOP spines. A plate in an
inner column sees the spines of both neighbouring columns through the gaps of the
shield, while a plate in a side column has a dummy column without a spine on one side.
In a one-off run outside the script, erasing the spine over core column 0 lowered the
plates of column 1 to 2.2559 fF, the side-column figure. The route part is 0.003 to
0.015 fF an element.

Without the shield, each plate couples about 0.35 fF more to TOP, every edge of the
core shows, and the met2 routes couple 0.24 to 0.30 fF to TOP except those of elements
0, 3 and 6, whose channels run beside the shielded dummy columns. Element 0 then sits
0.14% low, the size DR5 estimated. The shield therefore takes the spread from 0.14% to
0.014%.

Spines over the dummy columns would remove the side-column term, at about 36 fF more of
TOP to VSS (layout review L1). We leave them out, because the spread is already three
times under the target and the extra TOP capacitance raises the pair's common-mode error.

## The 1% capacitor fault

The fault `unit_cap_1pct_large` (patch `tests/faults/unit_cap_1pct_large.patch`,
rebuilt by `make layout`) draws element 4's capm 15 nm wider on every side, 4.88 um
instead of 4.85 um. The kit model's capacitance of that element grows by 1.18% at cap
high, 1.20% at nominal and 1.23% at cap low. `signoff run signoff/scdac9.toml --only
faults` at commit 7480926 caught it on `spec:unit_weight_spread` with a spread of 1.015
to 1.042% over the three corners.

## Remaking the figures

    signoff sim signoff/scdac9.toml weights
    signoff sim signoff/scdac9_study.toml weights_onehot --corner tt    # then ss_hot, ff_cold, one at a time
    .venv/bin/python benches/weights_position.py                        # after make; work folder build/weights_position

Two `signoff sim` runs of the same configuration must not overlap, because each empties
its run folder first.
