"""Units on a grid: a core of elements, rings of dummy units around it, and the top plates
joined on met5.

Per position:
  - core unit: via4 at the window's centre up to a met5 spine over its column;
  - dummy: its top plate tied to the shield by a met4 bridge, its bottom plate by a via3
    under that bridge, so both plates are on VSS (the unit needs its shield).
The spines run over the core columns, across the dummy rows, to a met5 bar above or below the
grid, where a via4 takes the top plate down to a met4 port pad: one bar for all columns, or
one for each capacitor of an array whose elements fill columns. The grid's origin is its
lower-left corner; the guard ring's place is kept free around it.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..magic.tcl import Cell, Rect
from .unit_cap import UnitCap, UnitGeometry, half

EMPTY = -1             # a core position left without a unit
SPINE_W = 2000         # met5 spine width
RING_GAP = 1000        # grid edge to guard ring
BAR_GAP = 2200         # grid edge to the met5 bar's near edge
BAR_H = 2000


@dataclass(frozen=True)
class CapArray:
    """core[r][c] is the element at core row r (counted upwards) and column c, or EMPTY."""

    unit: UnitCap
    core: tuple
    dummy_rings: int = 0
    ring_width: int = 800      # nm, the guard ring kept free around the grid
    bar: str = "above"

    def __post_init__(self):
        rows = self.core
        if not rows or any(len(r) != len(rows[0]) or not r for r in rows):
            raise ValueError("core must be equal rows of elements")
        if self.bar not in ("above", "below"):
            raise ValueError(f"bar must be 'above' or 'below', got {self.bar!r}")
        if self.dummy_rings and not self.unit.shield:
            raise ValueError("dummy units are tied to the shield, and this unit has none")

    @property
    def elements(self) -> list[int]:
        return sorted({e for r in self.core for e in r} - {EMPTY})

    def positions(self, element: int) -> list[tuple[int, int]]:
        return [(r, c) for r, row in enumerate(self.core) for c, e in enumerate(row) if e == element]


class ArrayGeometry(UnitGeometry):
    """Coordinates of the array: the unit's shapes in a window, and the array's own."""

    def __init__(self, a: CapArray):
        super().__init__(a.unit)
        self.array = a
        self.P = a.unit.pitch
        self.a = a.unit.side
        self.rows, self.cols = len(a.core), len(a.core[0])
        self.n = self.rows
        self.dr = a.dummy_rings
        self.g = self.rows + 2 * self.dr
        self.width = (self.cols + 2 * self.dr) * self.P
        self.height = self.g * self.P
        self.side = self.height         # the square core's side; a rectangle uses width and height
        self.ring_w = a.ring_width
        self.ring_in = Rect(-RING_GAP, -RING_GAP, self.width + RING_GAP, self.height + RING_GAP)
        self.ring_out = self.ring_in.grown(self.ring_w)
        self.centre_x = half(self.width)
        self.bar, self.top_via, self.top_pad = self.top_bar(range(self.cols))

    def top_bar(self, columns) -> tuple[Rect, Rect, Rect]:
        """The met5 bar over core columns `columns`, the via4 at its centre and the met4 pad."""
        P, cols = self.P, list(columns)
        x0 = self.window(0, self.dr + cols[0])[0] + half(P - SPINE_W)
        x1 = self.window(0, self.dr + cols[-1])[0] + half(P + SPINE_W)
        if self.array.bar == "above":
            bar = Rect(x0, self.height + BAR_GAP, x1, self.height + BAR_GAP + BAR_H)
        else:
            bar = Rect(x0, -BAR_GAP - BAR_H, x1, -BAR_GAP)
        v4, y = tech.VIA4, bar.y0 + half(BAR_H)
        cx = self.centre_x if len(cols) == self.cols else tech.mid(bar.x0, bar.x1)
        via = Rect(cx - half(v4), y - half(v4), cx + half(v4), y + half(v4))
        return bar, via, via.grown(200)

    def columns(self, element: int) -> list[int]:
        """The neighbouring core columns that an element fills, empty positions aside; an
        element that shares a column with another is an error."""
        cols = sorted({c for _, c in self.array.positions(element)})
        core = self.array.core
        others = [(r, c) for c in cols for r in range(self.rows) if core[r][c] not in (element, EMPTY)]
        if not cols or others or cols != list(range(cols[0], cols[-1] + 1)):
            raise ValueError(f"element {element} does not fill whole neighbouring columns")
        return cols

    def window(self, gr: int, gc: int) -> tuple[int, int]:
        """Lower-left corner of grid window (row, column); rows count upwards."""
        return gc * self.P, gr * self.P

    def is_core(self, gr: int, gc: int) -> bool:
        return self.dr <= gr < self.dr + self.rows and self.dr <= gc < self.dr + self.cols

    def element(self, gr: int, gc: int) -> int | None:
        if not self.is_core(gr, gc):
            return None
        return self.array.core[gr - self.dr][gc - self.dr]


def draw_units(cell: Cell, g: ArrayGeometry, unit: Cell) -> None:
    for gr in range(g.g):
        for gc in range(g.cols + 2 * g.dr):
            x, y = g.window(gr, gc)
            if g.element(gr, gc) == EMPTY:
                continue
            cell.use(unit, f"u_{gr}_{gc}", x, y)
            if g.element(gr, gc) is None:
                cell.paint("m4", g.bridge.moved(x, y))
                cell.paint("via3", g.dummy_via3.moved(x, y))
            else:
                cell.paint("via4", g.via4.moved(x, y))


def draw_top(cell: Cell, g: ArrayGeometry, name: str, port: int | None, element: int | None = None) -> Rect:
    """The spines, the bar, its via4 and the met4 port pad, labelled `name`: over every core
    column, or over the columns of one element. Returns the pad."""
    columns = range(g.cols) if element is None else g.columns(element)
    bar, via, pad = g.top_bar(columns)
    cell.paint("m5", bar)
    y0, y1 = (0, bar.y1) if g.array.bar == "above" else (bar.y0, g.height)
    for gc in columns:
        x, _ = g.window(0, g.dr + gc)
        cell.paint("m5", Rect(x + half(g.P - SPINE_W), y0, x + half(g.P + SPINE_W), y1))
    cell.paint("via4", via)
    cell.paint("m4", pad)
    cell.label(name, "m4", pad, port=port)
    return pad


def plate(g: ArrayGeometry, element: int) -> Rect:
    """One met3 bottom plate over the windows of an element that fills columns, inset by half
    the plate spacing like the unit's own."""
    cols = g.columns(element)
    x0, y0 = g.window(g.dr, g.dr + cols[0])
    x1, y1 = g.window(g.dr + g.rows, g.dr + cols[-1] + 1)
    return Rect(x0, y0, x1, y1).grown(-half(tech.BOT_PLATE_SPACE))
