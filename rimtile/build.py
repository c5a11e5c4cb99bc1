"""Build the views of a design: schematics (xschem) and layouts (Magic) into one folder."""
from __future__ import annotations

import time
from pathlib import Path

from . import circuit, xschem
from .description import Description, load_design  # noqa: F401 (re-exported)
from .magic import array, switch, tcl


def schematics(d: Description, out: Path) -> list[Path]:
    return [xschem.write(c, out) for c in (circuit.array_circuit(d), circuit.switch_circuit(d))]


def layouts(d: Description, out: Path) -> list[Path]:
    unit = array.unit_cell(d)
    made = [tcl.build(unit, out)]
    made.append(tcl.build(array.array_cell(d, unit), out))
    made.append(tcl.build(switch.switch_cell(d), out))
    return made


def build(d: Description, out: Path, views: tuple[str, ...] = ("schematic", "layout")) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    made = []
    for view in views:
        t = time.monotonic()
        made += {"schematic": schematics, "layout": layouts}[view](d, out)
        print(f"rimtile: {view} views of {d.name} in {out} ({time.monotonic() - t:.1f} s)")
    return made
