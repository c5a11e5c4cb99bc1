"""A sign-off configuration for a design that the project has none for (a user's variant).

For a DAC slice the configuration lists the design's three cells and the two benches that
follow any description (weights and loop). Its limits are the variant's own: the corners and
every row of the locked specification with the same number of levels. The rows whose decks
still instantiate scdac9's cells have no bench here, so they fail and the variant is not
signed off. A converter gets the locked sc2to1 rows and every bench of signoff/sc2to1.toml,
moved to its own cell. A design named like a locked specification is held to that file
instead.
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .blocks.sc2to1 import Converter
from .description import Description
from .design import kind
from .dsm import loop

LOCKED_BY_LEVELS = {9: "scdac9", 8: "scdac8"}
CONVERTER = "sc2to1"
LOCKED_KINDS = {"scdac9": "dac", "scdac8": "dac", CONVERTER: "converter"}


def loop_serves(d: Description) -> bool:
    try:
        loop.Modulator.of(d)
    except loop.LoopError:
        return False
    return True


def _value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {_value(x)}" for k, x in v.items()) + "}"
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    raise TypeError(f"cannot write {v!r} as TOML")


def _table(header: str, rows: dict) -> list[str]:
    return [header] + [f"{k} = {_value(v)}" for k, v in rows.items()] + [""]


def source_of(d: Description | Converter) -> str:
    """The locked specification whose rows a variant takes."""
    return CONVERTER if isinstance(d, Converter) else LOCKED_BY_LEVELS.get(d.levels, "scdac9")


def sizes(d: Description | Converter) -> str:
    if isinstance(d, Converter):
        return (f"this converter has Cfly of {d.cfly} and Cout of {d.cout} units of {d.unit_cap / 1000:g} pF "
                f"on {d.rows} rows")
    return f"this design has {d.units} units for {d.levels} levels at OSR {d.osr}"


def limits_for(d: Description | Converter, root: Path) -> tuple[str, dict]:
    """(source, limits) the variant is held to: every row of the locked file of its kind and
    level count, renamed to the variant's cells."""
    source = source_of(d)
    path = root / "signoff" / f"{source}.limits.toml"
    locked = tomllib.loads(path.read_text())
    rows = []
    for row in locked.get("spec", []):
        figure = row["figure"]
        if figure == f"{source}.area_um2":
            figure = f"{d.name}.area_um2"
        about = f"{row['about']} ({source}'s wording; {sizes(d)})" if "about" in row else None
        rows.append({**row, "figure": figure, "cell": d.name, **({"about": about} if about else {})})
    if not rows:
        raise ValueError(f"{path} has no [[spec]] row")
    return str(path.relative_to(root)), {"kind": locked["kind"], "kit": locked["kit"],
                                         "corner": locked["corner"], "spec": rows}


def converter_benches(d: Converter, design: str, root: Path, out: Path) -> list[dict]:
    """The converter's benches from signoff/sc2to1.toml, each on the variant's cell and design.
    A deck names the cell it instantiates, so it is copied into `out` with the variant's name in
    place of the word sc2to1."""
    path = root / "signoff" / f"{CONVERTER}.toml"
    benches = tomllib.loads(path.read_text()).get("bench", [])
    moved = []
    for bench in benches:
        bench = {k: v.replace(f"designs/{CONVERTER}.py", design) if isinstance(v, str) else v
                 for k, v in bench.items()}
        if "cell" in bench:
            bench["cell"] = d.name
        if "deck" in bench:
            deck = root / bench["deck"]
            copy = out / f"{d.name}_{deck.name}"
            copy.write_text(re.sub(rf"\b{CONVERTER}\b", d.name, deck.read_text()))
            bench["deck"] = copy.relative_to(root).as_posix()
        moved.append(bench)
    return moved


def write_config(d: Description | Converter, design: str, root: Path, out: Path) -> Path:
    """Write out/NAME.toml (and out/NAME.limits.toml unless a locked one exists)."""
    root, out = root.resolve(), out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    folder = out.relative_to(root).as_posix()
    locked = root / "signoff" / f"{d.name}.limits.toml"
    lines = [f"# Sign-off configuration of {d.name}, written by `python -m rimtile variant-config {design}`",
             "# (rimtile/variant.py) because the project has no signoff/" + f"{d.name}.toml.", ""]
    if locked.is_file() and LOCKED_KINDS.get(d.name) != kind(d):
        raise ValueError(f"{d.name} is the name of the locked specification signoff/{d.name}.limits.toml, "
                         f"which is not a {kind(d)}'s; give the design a name of its own")
    if locked.is_file():
        lines += [f'include = "signoff/{d.name}.limits.toml"', ""]
    else:
        source, limits = limits_for(d, root)
        include = f"{folder}/{d.name}.limits.toml"
        text = [f"# The variant's own limits, every row of {source} with its cells renamed; written by",
                f"# `python -m rimtile variant-config {design}`.",
                f"kind = {_value(limits['kind'])}", f"kit = {_value(limits['kit'])}", ""]
        for corner in limits["corner"]:
            text += _table("[[corner]]", corner)
        for row in limits["spec"]:
            text += _table("[[spec]]", row)
        (out / f"{d.name}.limits.toml").write_text("\n".join(text))
        lines += [f'include = "{include}"', ""]
    lines += _table("[spice]", {"init": ["set num_threads=1"]})
    lines += _table("[library]", {"mag_path": [folder], "schematic": f"{folder}/{{cell}}.spice",
                                  "lef": [f"{folder}/{{cell}}.lef"]})
    if isinstance(d, Converter):
        lines += _table("[[cell]]", {"name": d.name, "layout": f"{folder}/{d.name}.mag", "parasitics": "c"})
        for bench in converter_benches(d, design, root, out):
            lines += _table("[[bench]]", bench)
    else:
        for cell in (d.name, f"{d.name}_array", f"{d.name}_switch"):
            lines += _table("[[cell]]", {"name": cell, "layout": f"{folder}/{cell}.mag", "parasitics": "c"})
        lines += _table("[[bench]]", {"name": "weights", "command": f".venv/bin/python -m rimtile weights {design}",
                                      "cell": d.name, "minutes": 1})
        if loop_serves(d):
            lines += _table("[[bench]]", {"name": "loop", "command": f".venv/bin/python -m rimtile loop {design}",
                                          "cell": d.name, "minutes": 2})
    path = out / f"{d.name}.toml"
    path.write_text("\n".join(lines))
    return path
