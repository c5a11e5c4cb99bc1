# What the extra element buys under the kit's mismatch

The slice has nine unit elements for nine levels, one more than conventional DWA needs.
The `sndr` row reads the extracted weights alone, whose spread (0.014%) is systematic. Here
we run the behavioural loop with the kit's random MIM mismatch on top of those weights,
once with eight elements (conventional DWA, the same nine levels) and once with nine, and
put the reference paper's own mismatch case beside it.

**The answer.** At the kit's mismatch the extra element raises the mean SNDR at -45 dBFS
by 4.3 dB (74.8 to 79.1 dB) and the worst of 30 samples by 8.5 dB (69.5 to 78.0 dB), and
removes every in-band tone that stands 15 dB above the noise (24 of 30 samples with eight
elements have one, none with nine). It costs one unit and one switch: about a ninth of the
slice's 6172 um2 (about 690 um2) and a ninth of the drivers' 0.88 uA from VDD (about
0.1 uA of the 9.64 uA row at tt). The references' current does not change, because a code
selects the same number of elements either way. Both costs are hand figures from the
sign-off run's area and current (`signoff run signoff/scdac9.toml`, 2026-12-23); an
eight-element array was not drawn, because four sub-units a unit do not fill a square core
of eight units.

## Mismatch from the kit

The kit's MIM model multiplies each device's area capacitance by
1 + sw_mm_cmim AGAUSS(0, 1, 1) / sqrt(wc lc), with sw_mm_cmim = 4.7e-3 and wc, lc the drawn
sides plus dw = 0.15 um. Each 4.85 um sub-unit therefore has sigma(C)/C = 0.47% / 5.0 =
0.094%, and an element of four sub-units drawn independently 0.047%. The study draws every
sub-unit on its own from that sigma, on top of the extracted weights at tt, with the P and
N slices from separate random streams and 30 fixed seeds (1 to 30). The eight-element DAC
takes the first eight elements of the same draw. `tests/test_extra.py` checks the drawn
spread against the hand figure over 2000 draws (within 10%) and that both DACs take the
same sets.

## Results

`python -m rimtile loop designs/scdac9.py --extra-element` on 2026-12-23 (48 s on one core),
working tree on commit 9f1baeb. Input at -45 dBFS and fs/2048, 2^16 samples, OSR 64. INBD
is the reference paper's in-band distortion, "the total power of in-band tones above the
noise level" (section IV.A). We take a tone to be a local peak at least 15 dB above the
running median of the 31 in-band bins around it, and sum its main lobe's power above that
median. The table gives the mean of that power over the samples, a sample without a tone
adding nothing, and counts the samples that have a tone. Its last column gives, for each
sample, how far its highest in-band peak stands above the noise level around it, as the
median and the largest over the samples. Plain noise reaches about 10 dB there, because
the largest of some 500 noise bins lies about that far above their median.

| case | SNDR mean (dB) | SNDR worst (dB) | worst spur (dBFS) | INBD, mean power (dBFS) | samples with a tone | highest peak above its noise level, median / largest (dB) |
|---|---|---|---|---|---|---|
| M = 8, kit sigma | 74.8 | 69.5 | -123.5 | -122.8 | 24 of 30 | 17.1 / 24.7 |
| M = 9, kit sigma | 79.1 | 78.0 | -135.5 | none | 0 of 30 | 10.2 / 12.1 |
| M = 8, twice the kit sigma | 70.4 | 63.5 | -117.1 | -115.0 | 28 of 30 | 21.3 / 30.9 |
| M = 9, twice the kit sigma | 78.1 | 77.1 | -135.4 | none | 0 of 30 | 10.3 / 14.5 |

The reference paper's section V case draws each element's error between 0 and 0.5%, and
between 0 and 2% (1000 trials there, 30 seeds here, P and N drawn apart). The paper reports
average SNDR and INBD improvements "up to 12 and 20 dB" over inputs from -55 to -30 dB.

| case | SNDR mean (dB) | SNDR worst (dB) | worst spur (dBFS) | INBD, mean power (dBFS) | samples with a tone | highest peak above its noise level, median / largest (dB) |
|---|---|---|---|---|---|---|
| M = 8, errors 0 to 0.5% | 67.8 | 58.3 | -112.2 | -111.8 | 29 of 30 | 23.8 / 35.8 |
| M = 9, errors 0 to 0.5% | 76.8 | 74.9 | -134.2 | none | 0 of 30 | 10.5 / 13.4 |
| M = 8, errors 0 to 2% | 56.1 | 46.3 | -99.3 | -99.5 | 28 of 30 | 28.2 / 40.1 |
| M = 9, errors 0 to 2% | 67.9 | 66.3 | -122.1 | none | 0 of 30 | 10.1 / 12.4 |

The mean SNDR gains are 9.0 dB at 0.5% and 11.8 dB at 2%, against the paper's "up to
12 dB". With nine elements no sample keeps a tone 15 dB above its noise level, and the highest
peaks (10 to 10.5 dB at the median, 14.5 dB at most) are what plain noise gives, so the INBD
gain is not a finite number under our detector. With eight elements the median sample has
a peak 17 to 28 dB above its noise. The paper's 20 dB is an average of
finite improvements, so its INBD with the extra element was finite. The paper does not
give its threshold for "above the noise level", and we did not try to match it.

The command also writes the spectra of the worst sample of each DAC at the kit's sigma
(`build/scdac9/extra/worst_m8.png` and `worst_m9.png`), which are not committed. With
eight elements the worst sample (seed 22, SNDR 69.5 dB) has its largest in-band spur at
12.2 kHz and -123.6 dBFS, the worst spur of all 30 samples, and an INBD of -115.7 dBFS.

## Limits of the study

- 30 samples give the mean SNDR to about +-0.5 dB, and the worst sample is that of these
  30 seeds alone. The loop is chaotic, so a sample's SNDR moves by up to 2 dB under a tiny
  change of its weights (report *Reconstruction of the paper's loop*).
- The study takes one input level and frequency. The paper sweeps the input from -55 to
  -30 dB.
- The eight-element DAC reuses the first eight extracted weights of the nine-element
  layout, not an extraction of its own.
- A threshold of 10 dB let about one bin in a thousand of plain noise count as a tone, so
  15 dB is used. The INBD figures depend on that choice.
