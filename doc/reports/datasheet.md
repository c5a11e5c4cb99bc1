# The datasheet

`make datasheet` (and `make`) writes `build/scdac9/datasheet/datasheet.md` with
`rimtile/datasheet.py`. It holds the slice's pins, its operating conditions and corners,
every row of the locked specification with its limit and the figure of each corner, the
extracted unit weights, a picture of the layout drawn by KLayout from the slice's GDS, and
the spectrum of the behavioural loop at -45 dBFS with the extracted weights (matplotlib).
The figures are the ones in `build/signoff/scdac9/spec/values.csv`, the table of the last
`signoff run signoff/scdac9.toml` in the tree, and the datasheet names that file and its
time. Without a sign-off run every figure reads "not measured". `make test` writes the
datasheet again after its sign-off run, so the datasheet of a CI run carries that run's
figures. The datasheet is built, never committed.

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
