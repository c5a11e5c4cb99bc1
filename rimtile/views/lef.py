"""LEF abstracts of finished cells, written by Magic's lef write and read back."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..magic import tcl

CLASSES = {"in": "input", "out": "output", "inout": "inout"}

# Messages of lef write and port that are no Tcl error but leave the abstract wrong.
_BAD = ("couldn't be read", "No port found", "Box must be present", "Exactly one label")


class LefError(RuntimeError):
    pass


@dataclass
class Pin:
    direction: str | None = None
    use: str | None = None
    layers: set[str] = field(default_factory=set)


@dataclass
class Macro:
    name: str
    origin: tuple[float, float] | None = None
    size: tuple[float, float] | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: set[str] = field(default_factory=set)


def mag_ports(mag: Path) -> list[str]:
    """The port labels of a .mag, in port order."""
    if not mag.is_file():
        raise LefError(f"no layout {mag}")
    ports, label = {}, None
    for line in mag.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("flabel", "rlabel"):
            label = words[-1]
        elif words and words[0] == "port" and label is not None:
            ports.setdefault(label, int(words[1]))
            label = None
        else:
            label = None
    return sorted(ports, key=ports.get)


def read_lef(lef: Path) -> dict[str, Macro]:
    """MACRO name -> origin, size, pins (direction, use, port layers) and OBS layers."""
    if not lef.is_file():
        raise LefError(f"no LEF {lef}")
    macros: dict[str, Macro] = {}
    macro = pin = None
    in_obs = False
    for number, line in enumerate(lef.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        try:
            if key == "MACRO":
                macro = macros.setdefault(words[1], Macro(words[1]))
            elif macro is None:
                continue
            elif key == "ORIGIN":
                macro.origin = (float(words[1]), float(words[2]))
            elif key == "SIZE":
                macro.size = (float(words[1]), float(words[3]))
            elif key == "PIN":
                pin = macro.pins.setdefault(words[1], Pin())
            elif key == "OBS":
                in_obs = True
            elif key == "DIRECTION" and pin is not None:
                pin.direction = words[1]
            elif key == "USE" and pin is not None:
                pin.use = words[1]
            elif key == "LAYER":
                (macro.obstructions if in_obs else pin.layers).add(words[1])
            elif key == "END" and len(words) > 1:
                if words[1] == macro.name:
                    macro = None
                elif pin is not None and words[1] in macro.pins:
                    pin = None
            elif key == "END" and in_obs:
                in_obs = False
        except (IndexError, ValueError, AttributeError):
            raise LefError(f"{lef}:{number}: cannot read {line.strip()!r}") from None
    return macros


def check_lef(lef: Path, cell_name: str, ports: list[str], bbox_um: tuple[float, ...] | None = None,
              power: tuple[str, ...] = (), ground: tuple[str, ...] = (),
              directions: dict[str, str] | None = None) -> Macro:
    """The LEF holds the cell's MACRO with a shaped PIN for every port, and covers the layout."""
    macros = read_lef(lef)
    if cell_name not in macros:
        raise LefError(f"{lef}: no MACRO {cell_name} (found {sorted(macros)})")
    macro = macros[cell_name]
    missing = [p for p in ports if p not in macro.pins]
    if missing:
        raise LefError(f"{lef}: MACRO {cell_name} has no PIN for {missing}")
    empty = [p for p in ports if not macro.pins[p].layers]
    if empty:
        raise LefError(f"{lef}: PIN {empty[0]} has no PORT geometry")
    if macro.size is None or macro.origin is None:
        raise LefError(f"{lef}: MACRO {cell_name} has no SIZE or ORIGIN")
    if bbox_um is not None:
        x0, y0 = -macro.origin[0], -macro.origin[1]
        x1, y1 = x0 + macro.size[0], y0 + macro.size[1]
        bx0, by0, bx1, by1 = bbox_um
        if x0 > bx0 + 1e-6 or y0 > by0 + 1e-6 or x1 < bx1 - 1e-6 or y1 < by1 - 1e-6:
            raise LefError(f"{lef}: MACRO {cell_name} spans ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) um, "
                           f"short of the layout's ({bx0:g}, {by0:g}) to ({bx1:g}, {by1:g})")
    for names, use in ((power, "POWER"), (ground, "GROUND")):
        for p in names:
            if p in ports and macro.pins[p].use != use:
                raise LefError(f"{lef}: PIN {p} is USE {macro.pins[p].use or 'SIGNAL'}, not {use}")
    for p, direction in (directions or {}).items():
        if macro.pins[p].direction != CLASSES[direction].upper():
            raise LefError(f"{lef}: PIN {p} is DIRECTION {macro.pins[p].direction}, not {CLASSES[direction].upper()}")
    return macro


def script(cell_name: str, ports: list[str], power: tuple[str, ...], ground: tuple[str, ...],
           directions: dict[str, str]) -> str:
    lines = ["drc off", f"load {cell_name} -silent", "select top cell"]
    for p in ports:
        if p in power:
            lines.append(f"port {p} use power")
        elif p in ground:
            lines.append(f"port {p} use ground")
        if p in directions:
            lines.append(f"port {p} class {CLASSES[directions[p]]}")
    # -pinonly: a pin is only the labelled metal, so the rest of a pin's net inside the
    # block (BOT's fingers, the gate wiring of D) is an obstruction like any other wire.
    lines += ["select top cell",
              'puts "RIMTILE-BBOX [box values] [cif scale out]"',
              f"lef write {cell_name}.lef -pinonly"]
    body = "\n".join("    " + l for l in lines)
    return (
        f"# Written by rimtile.views.lef from the cell's layout; do not edit.\n"
        f"if {{[catch {{\n{body}\n}} err]}} {{\n    puts stderr \"RIMTILE-ERROR: $err\"\n    exit 1\n}}\n"
        f"puts \"RIMTILE-DONE {cell_name}\"\nquit -noprompt\n"
    )


def write_lef(cell_name: str, folder: Path, ports: list[tuple[str, str]] | None = None,
              power: tuple[str, ...] = ("VDD",), ground: tuple[str, ...] = ("VSS",)) -> Path:
    """Write <folder>/<cell>.lef from <folder>/<cell>.mag (subcells beside it); return its path.

    ports, as (name, direction) in port order, sets each pin's DIRECTION and must match the
    port labels of the .mag; without it the labels alone name the pins.
    """
    folder = Path(folder)
    labelled = mag_ports(folder / f"{cell_name}.mag")
    if not labelled:
        raise LefError(f"{folder / cell_name}.mag has no port labels")
    directions = {}
    if ports is not None:
        names = [p for p, _ in ports]
        if sorted(names) != sorted(labelled):
            raise LefError(f"{cell_name}.mag labels ports {labelled}, the circuit has {names}")
        directions = {p: d for p, d in ports}
        unknown = sorted(set(directions.values()) - set(CLASSES))
        if unknown:
            raise LefError(f"{cell_name}: unknown port direction {unknown[0]!r}")

    tcl_file = folder / f"{cell_name}.lef.tcl"
    tcl_file.write_text(script(cell_name, labelled, power, ground, directions))
    lef = folder / f"{cell_name}.lef"
    log = folder / f"{cell_name}.lef.magic.log"
    text = tcl.run(tcl_file, folder, [lef], log)
    bad = [l for l in text.splitlines() if any(b in l for b in _BAD)]
    if bad:
        raise LefError(f"magic: {bad[0]} (writing {lef.name}; see {log})")

    m = re.search(r"^RIMTILE-BBOX (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)
    if not m:
        raise LefError(f"magic gave no bounding box for {cell_name}; see {log}")
    scale = float(m.group(5))
    bbox = tuple(round(int(v) * scale, 4) for v in m.groups()[:4])
    check_lef(lef, cell_name, labelled, bbox, power, ground, directions)
    return lef
