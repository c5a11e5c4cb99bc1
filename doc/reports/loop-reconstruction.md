# Reconstruction of the paper's loop

The reference paper (*An Improved Technique for Reducing Baseband Tones in Sigma-Delta
Modulators Employing Data Weighted Averaging Algorithm Without Adding Dither*, section
III) gives the third-order modulator's coefficients, a1 0.64935, a2 0.41667, a3 0.62176,
g1 2.93018, g2 1.19595, g3 0.19686 and b1 0.00767, and its figures with an ideal 3-bit
DAC: 121 dB peak SNDR, 123 dB dynamic range and -3 dB maximum stable input at OSR 64. Its
Fig. 1(b), the drawing of the loop, is not in the text. We therefore tried every reading
of the coefficients we could think of and kept the one whose figures come closest.

Every candidate is a step function over the three integrator states in
`rimtile/dsm/loop.py`. The linear analysis (NTF poles and out-of-band gain) probes the
same function with the quantiser replaced by v = y + e, and `tests/test_loop.py` checks
that NTF against an impulse response stepped in time. The time-domain figures use an
ideal nine-level DAC, 2^16 samples after 2^12 settling samples, the input at fs/2048
(bin 32), and the measurements of *Rimtile architecture*, section 2.5.

## Candidates

| structure | NTF pole radius | out-of-band NTF gain | peak SNDR (dB) | at (dBFS) | max stable input (dBFS) | dynamic range (dB) | SNDR at -45 dBFS (dB) |
|---|---|---|---|---|---|---|---|
| the paper (section III) | | | 121 | | -3 | 123 | |
| `ciff_delay_b1_after_g2` | 0.643 | 2.78 | 123.3 | -1.5 | -1.5 | 124.4 | 80.8 |
| `ciff_delay_b1_inside_g2` | 0.644 | 2.78 | 122.2 | -2.5 | -1.5 | 123.1 | 80.3 |
| `ciff_delay_b1_x2_to_1` | 0.638 | 2.79 | 102.1 | -2.0 | -1.5 | 102.9 | 58.8 |
| `ciff_nondelay` | 2.086 | 2.70 | unstable at every input | | | | |
| `cifb_delay` | 1.493 | 1.10 | unstable at every input | | | | |
| `cifb_nondelay` | 1.316 | 1.48 | unstable at every input | | | | |
| `ciff_delay_swapped` | 0.921 | 7.98 | 87.9 | -1.5 | -0.5 | 77.2 | 41.8 |
| `cifb_delay_swapped` | 1.511 | 1.05 | unstable at every input | | | | |

- `ciff_delay_b1_after_g2`: feed-forward, delaying integrators, b1 from x3 into integrator 2 after g2
- `ciff_delay_b1_inside_g2`: feed-forward, delaying integrators, b1 from x3 into integrator 2 inside g2
- `ciff_delay_b1_x2_to_1`: feed-forward, delaying integrators, b1 from x2 into integrator 1
- `ciff_nondelay`: feed-forward, non-delaying integrators 2 and 3, b1 from x3 into integrator 2
- `cifb_delay`: distributed feedback (a1..a3 from the DAC), delaying integrators, b1 from x3 into 2
- `cifb_nondelay`: distributed feedback, non-delaying integrators 2 and 3, b1 from x3 into 2
- `ciff_delay_swapped`: feed-forward, delaying, a and g read the other way round (a gains, g weights)
- `cifb_delay_swapped`: distributed feedback, delaying, a and g read the other way round

The peak is searched from -12 to 0 dBFS in 0.5 dB steps. A run counts as stable when no
state ran away, the quantiser input stayed within two full scales and the SNDR was
positive; the maximum stable input is the largest such input on the grid. The dynamic
range is the SNDR at -60 dBFS plus 60 dB, the input at which the SNDR would reach 0 dB on
the line through that point.

Table made by `.venv/bin/python -m rimtile loop --study` at commit baebc00 (8 s on one core).
The command prints the table and the list above, so the report can be remade by
replacing them with its output.

## The kept structure

Only the feed-forward readings with delaying integrators and the a coefficients as the
weights of the integrator outputs are stable and come near the paper. With b1 from the
third integrator back into the second, inside g2 (`ciff_delay_b1_inside_g2`), the loop
gives 122.2 dB peak SNDR at -2.5 dBFS and 123.1 dB dynamic range, within 1.2 dB and
0.1 dB of the paper. With b1 after g2 it gives 123.3 dB and 124.4 dB. Both are the
structure found while planning (*Rimtile architecture*, section 5.4), so the study
confirms it, and the resonator inside g2 is the closer of the two. We keep that one
(`loop.KEPT`).

Two differences from the paper remain. The loop stays stable up to -1.5 dBFS, where the
paper states -3 dB; the paper does not say how it judged stability, so its margin may be
a design choice rather than the loop's limit. The peak SNDR lies 1.2 dB above the
paper's. Neither moves the sndr row, which is taken at -45 dBFS.

Every distributed-feedback reading is unstable with these coefficients (NTF poles
outside the unit circle), and so are the feed-forward loops with non-delaying
integrators. Reading the coefficients the other way round (a as gains, g as weights)
gives a stable loop with an out-of-band NTF gain of 8 and 88 dB at best. Moving b1
around the first two integrators costs 20 dB.

`python -m rimtile loop --peak` prints the recomputed peak beside the paper's:

    peak SNDR 122.2 dB at -2.5 dBFS, ideal nine-level DAC (the paper, section III: 121 dB); maximum stable input -1.5 dBFS (the paper: -3 dB); dynamic range 123.1 dB (the paper: 123 dB); structure ciff_delay_b1_inside_g2

## The loop with the slice pair as its DAC

The DAC is the pair of section 2.1 of *Rimtile architecture*. The P slice takes code
k = v + 4 and the N slice 8 - k, each through its own DWA pointer (`rimtile.dwa.Dwa`),
and the DAC output is half the difference of their selected weights, in units of the
mean weight. An ideal pair therefore gives exactly the nine levels -4..4, and a weight
set scaled by 1.04 gives the ideal SNDR (`tests/test_loop.py`). The loop runs many
weight sets side by side in one pass.

The `loop` bench of `signoff/scdac9.toml` reads the extracted weights with
`rimtile/weights.py` and runs the kept loop at -45 dBFS with 22 trials: the extracted
weights, an ideal DAC, and 20 weight sets from seeds 1..20, each mean-free and scaled to
0.5% largest mismatch (the stretch spur row).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `sndr_db`, extracted weights (row sndr, at least 72 dB) | 79.37 | 78.59 | 79.42 |
| `sndr_ideal_db`, ideal DAC | 80.35 | 80.35 | 80.35 |
| `spur_dbfs`, worst of the 20 sets (stretch row spur, at most -110 dBFS) | -127.46 (seed 15) | -127.46 | -127.46 |
| `sndr_mismatch_min_db`, worst SNDR of the 20 sets | 70.33 | 70.33 | 70.33 |

Figures from `signoff sim signoff/scdac9.toml loop` at commit baebc00. The corners move
the weights only through the ratio of MIM to coupling capacitance (spread 0.0120 to
0.0160%). The SNDR does not follow that ratio in order (ss_hot, with the smallest spread,
is lowest), because one noise record of a chaotic loop changes with the last digits of its
weights. A later measurement shows how far: with every weight changed by 1e-13 of itself
(20 fixed seeds, `benches/loop_repeatability.py`) the SNDR with the extracted weights of
the tt corner lies anywhere from 78.9 to 80.7 dB and the worst spur of the 20 sets from
-129.8 to -126.8 dBFS. The 0.9 to 1.8 dB between the extracted and the ideal-DAC figures
in the table is therefore inside one record's scatter, not a measured cost of the extracted
weights. The bench prints its SNDR and spur figures to 0.1 dB for this reason. The scatter
is small against the 6.6 dB margin of the sndr row.

The loop now takes its levels, units and OSR from the description, and `PairDac` takes a
weight vector for each slice (README, section *The behavioural modulator*). The nine-level
loop's records are unchanged by that, bit for bit, for the extracted weights, the ideal
DAC and the weight sets above.

## Budget of the DAC error (finding DR4)

`.venv/bin/python -m rimtile loop --budget` at commit baebc00: 20 weight sets from seeds
1..20, mean-free and scaled to the stated spread, at -45 dBFS.

| spread | SNDR min | median | max | worst spur |
|---|---|---|---|---|
| 0.20% | 76.1 dB | 77.7 dB | 79.2 dB | -135.1 dBFS |
| 0.05% | 78.9 dB | 79.7 dB | 80.4 dB | -134.7 dBFS |

With an ideal DAC the same loop gives 80.3 dB. Even at the 0.2% limit of the spread row
the worst of 20 sets keeps 76.1 dB, above the 69 to 74 dB that DR4 estimated without the
loop, because DWA shapes the error and nine elements move the DC tones to fs/9. At the
layout's 0.05% target the loss is under 1.5 dB. The extracted slice (0.014%) lies below
both.

## Throughput

Measured by the same command on this 8-core machine, pinned to one core with
`taskset -c 2`:

- throughput, 1 trial in one pass: 9.47e+03 samples/s (7.3 s for 69632 samples each, one core of 8)
- throughput, 1000 trials in one pass: 4.14e+06 samples/s (16.8 s for 69632 samples each, one core of 8)

One trial costs about 7 s for its 69,632 samples, because every sample is a Python step.
A thousand trials in one pass take 17 s, so the 22 trials of the bench cost little more
than one.
