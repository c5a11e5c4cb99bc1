"""Build the views of a design: schematics (xschem), layouts (Magic) and LEF into one folder."""
from __future__ import annotations

import time
from pathlib import Path

from . import circuit, xschem
from .description import Description
from .blocks import sc2to1, scdac
from .magic import tcl
from .views import lef

VIEWS = ("schematic", "layout", "lef")


def circuits(d: Description | sc2to1.Converter) -> list[circuit.Circuit]:
    """The cells with a schematic, subcells before the top cell."""
    if isinstance(d, sc2to1.Converter):
        return sc2to1.circuits(d)
    return [scdac.array_circuit(d), scdac.switch_circuit(d), scdac.slice_circuit(d)]


def schematics(d: Description, out: Path) -> list[Path]:
    return [xschem.write(c, out) for c in circuits(d)]


def layouts(d: Description | sc2to1.Converter, out: Path) -> list[Path]:
    if isinstance(d, sc2to1.Converter):
        return [tcl.build(c, out) for c in sc2to1.cells(d)]
    unit = scdac.unit_cell(d)
    array_cell = scdac.array_cell(d, unit)
    switch_cell = scdac.switch_cell(d)
    made = [tcl.build(c, out) for c in (unit, array_cell, switch_cell)]
    made.append(tcl.build(scdac.slice_cell(d, array_cell, switch_cell), out))
    return made


def abstracts(d: Description, out: Path) -> list[Path]:
    return [lef.write_lef(c.name, out, c.ports) for c in circuits(d)]


def build(d: Description, out: Path, views: tuple[str, ...] = VIEWS) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    made = []
    for view in views:
        t = time.monotonic()
        made += {"schematic": schematics, "layout": layouts, "lef": abstracts}[view](d, out)
        print(f"rimtile: {view} views of {d.name} in {out} ({time.monotonic() - t:.1f} s)")
    return made
