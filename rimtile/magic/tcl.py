"""Magic Tcl writer and runner.

A Cell collects paint, labels and subcell uses in integer nanometres on the kit's 5 nm grid
and writes one Magic Tcl script that draws it, saves the .mag and writes the GDS. Magic
runs in batch with the kit's magicrc and stdin from /dev/null; a Tcl error, a non-zero exit,
a message Magic prints for a bad command, or a missing output fails the run with the tail
of Magic's log.
"""
from __future__ import annotations

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import tech


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(v, int) or v % tech.GRID:
                raise ValueError(f"coordinate {v!r} is not an integer on the {tech.GRID} nm grid")
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} is inverted")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: int) -> "Rect":
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, o: "Rect") -> "Rect":
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))


def um(v: int) -> str:
    """nm integer as an exact Magic micron value."""
    sign = "-" if v < 0 else ""
    v = abs(v)
    return f"{sign}{v // 1000}.{v % 1000:03d}um"


def box(r: Rect) -> str:
    return f"box values {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)}"


@dataclass(frozen=True)
class Use:
    cell: str
    name: str
    x: int
    y: int
    mirror_x: bool = False    # mirror about the vertical axis (left-right)
    mirror_y: bool = False    # mirror about the horizontal axis (up-down)


class Cell:
    """One Magic cell, drawn from Python."""

    def __init__(self, name: str):
        self.name = name
        self.paints: list[tuple[str, Rect]] = []
        self.labels: list[tuple[str, str, Rect, int | None]] = []
        self.uses: list[Use] = []

    def paint(self, layer: str, r: Rect) -> Rect:
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        if r.w <= 0 or r.h <= 0:
            raise ValueError(f"empty {layer} rectangle {r}")
        self.paints.append((layer, r))
        return r

    def label(self, text: str, layer: str, r: Rect, port: int | None = None) -> None:
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        self.labels.append((text, layer, r, port))

    def use(self, cell: "Cell | str", name: str, x: int, y: int, mirror_x=False, mirror_y=False) -> None:
        cellname = cell.name if isinstance(cell, Cell) else cell
        Rect(x, y, x, y)  # grid check
        self.uses.append(Use(cellname, name, x, y, mirror_x, mirror_y))

    def shapes(self, layer: str) -> list[Rect]:
        return [r for l, r in self.paints if l == layer]

    def bbox(self) -> Rect:
        rs = [r for _, r in self.paints]
        out = rs[0]
        for r in rs[1:]:
            out = out.union(r)
        return out

    def tcl(self, gds: bool = True) -> str:
        lines = [
            "drc off",
            f"load {self.name} -silent",
        ]
        for u in self.uses:
            lines.append(f"box values {um(u.x)} {um(u.y)} {um(u.x)} {um(u.y)}")
            # "child 0 0": the subcell's origin goes to the box, not its lower-left corner
            lines.append(f"getcell {u.cell}" + (" h" if u.mirror_x else "") + (" v" if u.mirror_y else "")
                         + " child 0 0")
            lines.append(f"identify {u.name}")
        # Paint in a fixed layer order; Magic composes overlapping types itself.
        for layer, r in self.paints:
            lines.append(box(r))
            lines.append(f"paint {tech.LAYERS[layer]}")
        for i, (text, layer, r, port) in enumerate(self.labels):
            lines.append(box(r))
            lines.append(f"label {text} FreeSans 0.1 0 0 0 c {tech.LAYERS[layer]}")
            if port is not None:
                lines.append(f"port make {port}")
        lines.append("select top cell")
        lines.append(f"save {self.name}")
        if gds:
            lines.append(f"gds write {self.name}.gds")
        body = "\n".join("    " + l for l in lines if l)
        return (
            f"# Written by rimtile.magic.tcl from the design's description; do not edit.\n"
            f"if {{[catch {{\n{body}\n}} err]}} {{\n    puts stderr \"RIMTILE-ERROR: $err\"\n    exit 1\n}}\n"
            f"puts \"RIMTILE-DONE {self.name}\"\nquit -noprompt\n"
        )


# Messages Magic prints without raising a Tcl error, each of which means the drawing is wrong.
_BAD = ("Unrecognized layer", "Couldn't find cell", "Cannot find cell", "not a valid", "Cell not found",
        "can't change ids", "Can't place a cell")


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: the kit's magicrc cannot be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"the kit's magicrc is missing: {rc}")
    return rc


def run(script: Path, cwd: Path, outputs: list[Path], log: Path | None = None, timeout: int = 600) -> str:
    """Run one Magic Tcl script in batch; fail on any sign of a bad run."""
    log = log or script.with_suffix(".magic.log")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())]
    for out in outputs:
        if out.exists():
            out.unlink()
    try:
        with open(os.devnull) as devnull:
            proc = subprocess.run(cmd, cwd=cwd, stdin=devnull, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise MagicError(f"magic is not on PATH: {e}") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {script.name} in {timeout} s") from None
    text = proc.stdout + proc.stderr
    log.write_text(text)
    tail = "\n".join(text.splitlines()[-25:])
    if proc.returncode != 0:
        raise MagicError(f"magic exited {proc.returncode} on {script.name}; last lines of {log}:\n{tail}")
    bad = [l for l in text.splitlines() if any(b in l for b in _BAD)]
    if bad:
        raise MagicError(f"magic reported a bad command in {script.name}: {bad[0]}\nlast lines of {log}:\n{tail}")
    if "RIMTILE-DONE" not in text:
        raise MagicError(f"magic stopped before the end of {script.name}; last lines of {log}:\n{tail}")
    missing = [str(o) for o in outputs if not o.is_file()]
    if missing:
        raise MagicError(f"magic did not write {', '.join(missing)}; last lines of {log}:\n{tail}")
    return text


def build(cell: Cell, outdir: Path, gds: bool = True) -> Path:
    """Write the cell's script into outdir, run Magic there; return the .mag path."""
    outdir.mkdir(parents=True, exist_ok=True)
    script = outdir / f"{cell.name}.tcl"
    script.write_text(cell.tcl(gds=gds))
    outs = [outdir / f"{cell.name}.mag"] + ([outdir / f"{cell.name}.gds"] if gds else [])
    run(script, outdir, outs, outdir / f"{cell.name}.magic.log")
    return outs[0]
