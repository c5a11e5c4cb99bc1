"""A converter of one's own: sc2to1 with Cfly of 8 and Cout of 16 units on four rows."""
import dataclasses
from pathlib import Path

from rimtile.design import load_design

DESIGN = dataclasses.replace(load_design(Path(__file__).parents[3] / "designs" / "sc2to1.py"),
                             name="cvt", cfly=8, cout=16, rows=4)
