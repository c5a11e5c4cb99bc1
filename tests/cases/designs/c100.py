"""A variant of scdac9 with 100 fF units and the least pitch that can be drawn."""
import dataclasses
from pathlib import Path

from rimtile.design import load_design

DESIGN = dataclasses.replace(load_design(Path(__file__).parents[3] / "designs" / "scdac9.py"),
                             name="c100", unit_cap=100.0, pitch=None)
