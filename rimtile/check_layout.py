"""Rimtile's own layout checks of a unit-capacitor array, read from the GDS alone.

The invariants are units (a full grid of equal capm shapes), the dummy ring, the common
centroid, the guard ring with its contacts, the matched routes and the labels (no two on one
net). Nets are traced with KLayout's LayoutToNetlist through the kit's layer stack from the
labels of the top cell.
"""
from __future__ import annotations

import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

INVARIANTS = ("units", "dummy ring", "common centroid", "guard ring", "matched routes", "labels")

# sky130 GDS layers
DRAWING = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = ("licon", "mcon", "via", "via2", "via3", "mimcc", "via4")
TOP_LAYERS = ("capm", "met3", "met4", "met5")
BOT_LAYERS = ("li", "met1", "met2", "met3", "met4")

ELEMENT = re.compile(r"^BOT(\d+)$")

# labels whose nets each invariant reads
READS = {
    "dummy ring": lambda name: name in ("TOP", "VSS") or ELEMENT.match(name),
    "common centroid": lambda name: name == "TOP" or ELEMENT.match(name),
    "guard ring": lambda name: name == "VSS",
    "matched routes": lambda name: name == "TOP" or ELEMENT.match(name),
}
SIDES = ("bottom", "top", "left", "right")


class CheckError(Exception):
    """The GDS cannot be read or traced, so no invariant can be decided."""


@dataclass
class Line:
    invariant: str
    ok: bool | None           # None: the invariant does not bind this layout
    text: str

    def __str__(self) -> str:
        return f"{self.invariant}: {'N/A' if self.ok is None else 'PASS' if self.ok else 'FAIL'} {self.text}"


# Why the DAC's matching invariants do not bind a layout of single capacitors made of units
UNMATCHED = ("its capacitors are single capacitors made of units, whose ratio enters no row, so they carry "
             "no dummies, centroid or matched routes (Rimtile architecture, section 7.3)")
MATCHING = ("dummy ring", "common centroid", "matched routes")


def um(v: float) -> str:
    return f"{v / 1000:.3f}"


def um2(v: float) -> str:
    return f"{v / 1e6:.4f}"


@dataclass
class Unit:
    row: int
    col: int
    box: db.Box
    top: str | None = None
    bottom: str | None = None

    @property
    def element(self) -> int | None:
        m = ELEMENT.match(self.bottom or "")
        return int(m.group(1)) if self.top == "TOP" and m else None

    @property
    def dummy(self) -> bool:
        return self.top == "VSS" and self.bottom == "VSS"

    def where(self) -> str:
        return f"({self.row}, {self.col})"


@dataclass
class Grid:
    size: tuple[int, int]
    pitch: tuple[int, int]
    rows: int
    cols: int
    origin: tuple[int, int]
    units: dict[tuple[int, int], Unit] = field(default_factory=dict)

    def window(self, row: int, col: int) -> db.Box:
        cx = self.origin[0] + col * self.pitch[0]
        cy = self.origin[1] + row * self.pitch[1]
        return db.Box(cx - self.pitch[0] // 2, cy - self.pitch[1] // 2,
                      cx + self.pitch[0] - self.pitch[0] // 2, cy + self.pitch[1] - self.pitch[1] // 2)

    def area(self) -> db.Region:
        return db.Region(self.window(0, 0) + self.window(self.rows - 1, self.cols - 1))


class Nets:
    """Nets of the flattened layout named from its labels, traced through the p+ tap or, with
    through_tap False, through metal and cuts alone (licon then joins only the li above it)."""

    def __init__(self, layout: db.Layout, top: db.Cell, through_tap: bool):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        r = {name: l2n.make_layer(layout.layer(*ld), f"{name}_drawn") for name, ld in DRAWING.items()}
        r["ptap"] = r["tap"] & r["psdm"]
        # a via3 cut over capm is mimcc: it joins capm to met4, never met3 below
        r["mimcc"] = r["via3"] & r["capm"]
        r["via3"] = r["via3"] - r["capm"]
        for name in ("ptap", "mimcc", "via3"):
            l2n.register(r[name], name)
        for name in ("ptap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
                     "met4", "via4", "met5", "capm", "mimcc"):
            l2n.connect(r[name])
        joins = [("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"), ("capm", "mimcc"),
                 ("mimcc", "met4"), ("met4", "via4"), ("via4", "met5")]
        if through_tap:
            joins.append(("ptap", "licon"))
        for a, b in joins:
            l2n.connect(r[a], r[b])
        for name, ld in TEXTS.items():
            l2n.connect(r[name], l2n.make_text_layer(layout.layer(*ld), f"{name}_label"))
        l2n.extract_netlist()
        self.l2n, self.r = l2n, r
        # KLayout names a net that carries several labels with all of them, comma-separated,
        # and gives one name to every net that carries it
        self.named: dict[str, list[db.Net]] = defaultdict(list)
        for net in l2n.netlist().circuit_by_name(top.name).each_net():
            if net.name:
                self.named[net.name].append(net)

    def of_net(self, name: str, layer: str) -> db.Region:
        found = db.Region()
        for net in self.named.get(name, []):
            found += self.l2n.shapes_of_net(net, self.r[layer], True)
        return found


class Traced:
    """The flattened layout with its nets, named from the top cell's labels."""

    def __init__(self, path: Path):
        if not path.is_file():
            raise CheckError(f"no GDS at {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except Exception as e:  # KLayout raises RuntimeError with the reader's message
            raise CheckError(f"cannot read {path}: {e}") from None
        if abs(layout.dbu - 0.001) > 1e-9:
            raise CheckError(f"{path} has a database unit of {layout.dbu} um, not 0.001 um")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, not one")
        top = tops[0]
        self.layout, self.top = layout, top
        self.labels = self._top_labels()
        top.flatten(True)
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            for s in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(s)
        for index, text in self.labels:
            top.shapes(index).insert(text)
        self.label_names = {t.string for _, t in self.labels}

        traced = Nets(layout, top, through_tap=True)
        self.l2n, self.r = traced.l2n, traced.r
        self.nets = {name: nets[0] for name, nets in traced.named.items()}
        self.net_names = [name for name, nets in traced.named.items() for _ in nets]
        self.shorts = sorted({tuple(sorted(name.split(","))) for name in self.nets if "," in name})
        self._metal: Nets | None = None

    @property
    def metal(self) -> Nets:
        """The nets through metal alone, traced when first asked for."""
        if self._metal is None:
            self._metal = Nets(self.layout, self.top, through_tap=False)
        return self._metal

    def _top_labels(self):
        found = []
        wanted = {self.layout.layer(*ld) for ld in TEXTS.values()}
        for index in self.layout.layer_indexes():
            for s in self.top.shapes(index).each():
                if s.is_text() and index in wanted:
                    found.append((index, s.text))
        return found

    def region(self, layer: str) -> db.Region:
        return self.r[layer].dup()

    def net_at(self, layer: str, point: db.Point) -> str | None:
        net = self.l2n.probe_net(self.r[layer], point)
        return net.name if net is not None and net.name else None

    def of_net(self, name: str, layer: str) -> db.Region:
        net = self.nets.get(name)
        if net is None:
            return db.Region()
        return self.l2n.shapes_of_net(net, self.r[layer], True)


# ---- 1. units ---------------------------------------------------------------------------

def find_grid(t: Traced, gaps: Gaps | None = None) -> tuple[Grid | None, Line]:
    """The grid of units. Without `gaps` every position must hold a unit; with them the empty
    positions must be exactly those the description leaves."""
    capms = list(t.region("capm").merged().each())
    if not capms:
        return None, Line("units", False, "no capm shape in the GDS")
    odd = [p for p in capms if not p.is_box()]
    if odd:
        return None, Line("units", False, f"{len(odd)} capm shapes are not rectangles, first at "
                                          f"({um(odd[0].bbox().left)}, {um(odd[0].bbox().bottom)}) um")
    boxes = [p.bbox() for p in capms]
    sizes = Counter((b.width(), b.height()) for b in boxes)
    if len(sizes) > 1:
        (common, _), *rest = sizes.most_common()
        other = rest[0][0]
        return None, Line("units", False, f"capm shapes differ in size: {len(boxes) - sizes[common]} of "
                                          f"{len(boxes)} are {um(other[0])} x {um(other[1])} um, the others "
                                          f"{um(common[0])} x {um(common[1])} um")
    size = next(iter(sizes))
    # centres on the 1 nm database grid: doubled to stay integer
    xs = sorted({b.left + b.right for b in boxes})
    ys = sorted({b.bottom + b.top for b in boxes})
    steps = {"column": {b - a for a, b in zip(xs, xs[1:])}, "row": {b - a for a, b in zip(ys, ys[1:])}}
    for kind, found in steps.items():
        if len(found) > 1:
            return None, Line("units", False, f"capm {kind}s are not at one pitch: steps "
                                              f"{', '.join(um(s / 2) for s in sorted(found))} um")
    pitch = (min(steps["column"]) // 2 if steps["column"] else size[0] * 2,
             min(steps["row"]) // 2 if steps["row"] else size[1] * 2)
    if (xs[0] % 2) or (ys[0] % 2) or any(s % 2 for s in steps["column"] | steps["row"]):
        return None, Line("units", False, "capm centres are off the database grid")
    grid = Grid(size, pitch, len(ys), len(xs), (xs[0] // 2, ys[0] // 2))
    for b in boxes:
        row, col = ys.index(b.bottom + b.top), xs.index(b.left + b.right)
        grid.units[(row, col)] = Unit(row, col, b)
    empty = [(r, c) for r in range(grid.rows) for c in range(grid.cols) if (r, c) not in grid.units]
    text = (f"{len(boxes)} capm shapes of {um(size[0])} x {um(size[1])} um on a {grid.rows} x {grid.cols} grid "
            f"at {um(pitch[0])} x {um(pitch[1])} um")
    if gaps is not None:
        return grid, gaps.judge(grid, set(empty), text)
    if empty:
        listed = ", ".join(f"({r}, {c})" for r, c in empty[:4])
        return grid, Line("units", False, f"{text}: {len(empty)} grid positions empty, {listed}")
    return grid, Line("units", True, f"{text}, full")


@dataclass(frozen=True)
class Gaps:
    """The positions (row from the bottom, column from the left) that a description leaves
    without a unit, on its grid of `rows` x `cols`."""

    rows: int
    cols: int
    empty: frozenset

    @classmethod
    def of_core(cls, core) -> "Gaps":
        """From a core map whose empty positions hold None or a negative element."""
        empty = frozenset((r, c) for r, row in enumerate(core) for c, e in enumerate(row) if e is None or e < 0)
        return cls(len(core), len(core[0]), empty)

    def judge(self, grid: Grid, found: set, text: str) -> Line:
        # rows that the description leaves wholly empty at the top are not in the GDS's grid
        bare = [r for r in range(self.rows) if all((r, c) in self.empty for c in range(self.cols))]
        rows = self.rows - sum(1 for r in bare if r >= grid.rows)
        if (grid.rows, grid.cols) != (rows, self.cols):
            return Line("units", False, f"{text}: the description's grid is {self.rows} x {self.cols}")
        wanted = {(r, c) for r, c in self.empty if r < grid.rows}
        if found != wanted:
            extra, missing = sorted(found - wanted), sorted(wanted - found)
            said = [f"empty where the description has a unit: {', '.join(map(str, extra[:4]))}" if extra else "",
                    f"a unit where the description has none: {', '.join(map(str, missing[:4]))}" if missing else ""]
            return Line("units", False, f"{text}: " + "; ".join(s for s in said if s))
        said = [f"{len(found)} positions empty"] if found else []
        if rows < self.rows:
            said.append(f"the top {self.rows - rows} of its {self.rows} rows bare")
        if not said:
            return Line("units", True, f"{text}, full")
        return Line("units", True, f"{text}, {' and '.join(said)} where the description leaves them")


def classify(t: Traced, grid: Grid) -> None:
    for unit in grid.units.values():
        centre = unit.box.center()
        unit.top = t.net_at("capm", centre)
        unit.bottom = t.net_at("met3", centre)


def describe(unit: Unit) -> str:
    return f"{unit.where()} has its top plate on {unit.top or 'an unlabelled net'} and its bottom plate on " \
           f"{unit.bottom or 'an unlabelled net'}"


def core_of(grid: Grid) -> tuple[int, int, int, int] | None:
    active = [u for u in grid.units.values() if u.element is not None]
    if not active:
        return None
    return (min(u.row for u in active), max(u.row for u in active),
            min(u.col for u in active), max(u.col for u in active))


# ---- 2. dummy ring ----------------------------------------------------------------------

def check_dummy_ring(t: Traced, grid: Grid) -> Line:
    missing = [name for name in ("TOP", "VSS") if name not in t.label_names]
    if missing:
        return Line("dummy ring", False, f"label {' and '.join(missing)} not found in the top cell")
    core = core_of(grid)
    if core is None:
        return Line("dummy ring", False, "no unit has its top plate on TOP and its bottom plate on a BOTi net")
    r0, r1, c0, c1 = core
    rings = {"bottom": r0, "top": grid.rows - 1 - r1, "left": c0, "right": grid.cols - 1 - c1}
    core_text = f"{r1 - r0 + 1} x {c1 - c0 + 1} core"
    if min(rings.values()) < 1:
        return Line("dummy ring", False, f"no dummy ring: the {core_text} reaches the grid's "
                                         f"{', '.join(k for k, v in rings.items() if v < 1)} edge")
    if len(set(rings.values())) > 1:
        return Line("dummy ring", False, "unequal dummy rings around the core: " +
                    ", ".join(f"{v} {k}" for k, v in rings.items()))
    ring = [(r, c) for r in range(grid.rows) for c in range(grid.cols) if not (r0 <= r <= r1 and c0 <= c <= c1)]
    bad = []
    for r, c in ring:
        unit = grid.units.get((r, c))
        if unit is None:
            bad.append(f"({r}, {c}) has no unit")
        elif not unit.dummy:
            bad.append(describe(unit))
    if bad:
        return Line("dummy ring", False, f"{len(bad)} of {len(ring)} ring positions are not dummies on VSS: "
                                         + "; ".join(bad[:3]))
    return Line("dummy ring", True, f"{len(ring)} positions in {r0} ring{'s' if r0 > 1 else ''} around the {core_text}, "
                                    "every one a unit with both plates on VSS")


# ---- 3. common centroid -----------------------------------------------------------------

def elements_of(grid: Grid) -> dict[int, list[Unit]]:
    found: dict[int, list[Unit]] = defaultdict(list)
    for unit in grid.units.values():
        if unit.element is not None:
            found[unit.element].append(unit)
    return dict(sorted(found.items()))


def check_centroid(t: Traced, grid: Grid) -> Line:
    core = core_of(grid)
    if core is None:
        return Line("common centroid", False, "no unit has its top plate on TOP and its bottom plate on a "
                    "BOTi net" + ("" if "TOP" in t.label_names else " (label TOP not found)"))
    r0, r1, c0, c1 = core
    problems = []
    for r in range(r0, r1 + 1):
        for c in range(c0, c1 + 1):
            unit = grid.units.get((r, c))
            if unit is None:
                problems.append(f"core position ({r}, {c}) has no unit")
            elif unit.element is None:
                problems.append(describe(unit))
    elements = elements_of(grid)
    absent = [i for i in range(max(elements) + 1) if i not in elements]
    labels = sorted(int(m.group(1)) for m in map(ELEMENT.match, t.label_names) if m)
    unlabelled = [i for i in range(max(elements) + 1) if i not in labels]
    if unlabelled:
        problems.insert(0, f"label {', '.join(f'BOT{i}' for i in unlabelled)} not found in the top cell")
    if absent:
        problems.append(f"no unit on {', '.join(f'BOT{i}' for i in absent)}")
    counts = Counter(len(units) for units in elements.values())
    if len(counts) > 1:
        usual = counts.most_common(1)[0][0]
        problems += [f"BOT{i} has {len(u)} units against {usual}" for i, u in elements.items() if len(u) != usual]
    # centres doubled, to stay integer in database units
    cx2 = 2 * grid.origin[0] + (c0 + c1) * grid.pitch[0]
    cy2 = 2 * grid.origin[1] + (r0 + r1) * grid.pitch[1]
    for i, units in elements.items():
        n = len(units)
        dx = 2 * sum(u.box.center().x for u in units) - n * cx2
        dy = 2 * sum(u.box.center().y for u in units) - n * cy2
        if dx or dy:
            problems.append(f"BOT{i}'s centroid is off the core's centre by ({um(dx / (2 * n))}, "
                            f"{um(dy / (2 * n))}) um")
    core_units = [u for u in grid.units.values() if r0 <= u.row <= r1 and c0 <= u.col <= c1]
    if any(u.top is None or u.bottom is None for u in core_units):
        problems.insert(0, "a label is missing: a plate lies on an unlabelled net")
    if problems:
        return Line("common centroid", False, "; ".join(problems[:4]))
    units = len(next(iter(elements.values())))
    return Line("common centroid", True, f"{len(elements)} elements (BOT0..BOT{len(elements) - 1}) of {units} "
                f"units, every centroid at the core's centre ({um(cx2 / 2)}, {um(cy2 / 2)}) um")


# ---- 4. guard ring ----------------------------------------------------------------------

def pitch_of(value) -> tuple[int | None, str | None]:
    """The contact pitch in nm, or why it cannot be used."""
    if value is None:
        return None, "no contact pitch given (the description's guard_ring.contact_pitch)"
    # the description gives um, so a pitch times 1000 may carry a float's last bit
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0 or abs(value - round(value)) > 1e-6:
        return None, f"contact pitch {value!r} nm is not a positive whole number of nm"
    return round(value), None


def ring_sides(outer: db.Box, inner: db.Box) -> dict[str, tuple[db.Box, bool]]:
    """The ring's sides as the generator draws them: bottom and top the full width, corner
    squares included, left and right between them. Each with whether it runs along x."""
    return {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), True),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), False),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), False),
    }


@dataclass
class Gap:
    size: int       # doubled, in nm
    start: int
    end: int
    side: str
    cut: str

    def where(self, horizontal: bool) -> str:
        axis = "x" if horizontal else "y"
        return f"{self.cut} gap {um(self.size / 2)} um from {axis} = {um(self.start / 2)} to {um(self.end / 2)} um"


def largest_gap(centres: list[int], box: db.Box, horizontal: bool, side: str, cut: str) -> Gap:
    """The largest step along a side between its contact centres, counting the stretch at each
    end from half the ring's width inside the side's box to the nearest contact. Doubled
    coordinates, so that half a width stays whole."""
    if horizontal:
        lo, hi, width = 2 * box.left, 2 * box.right, box.height()
    else:
        lo, hi, width = 2 * box.bottom, 2 * box.top, box.width()
    lo, hi = lo + width, hi - width
    stops = [lo] + [min(max(c, lo), hi) for c in sorted(centres)] + [hi]
    gaps = [Gap(b - a, a, b, side, cut) for a, b in zip(stops, stops[1:])]
    return max(gaps, key=lambda g: g.size)


def place(sides: dict[str, tuple[db.Box, bool]], poly: db.Polygon) -> tuple[str, int] | None:
    """The side a cut lies on, with its doubled centre along that side."""
    b = poly.bbox()
    x2, y2 = b.left + b.right, b.bottom + b.top
    for side, (box, horizontal) in sides.items():
        if box.contains(db.Point(x2 // 2, y2 // 2)):
            return side, x2 if horizontal else y2
    return None


def stranded(t: Traced, sides, on_tap: dict[str, db.Region], vss: dict[str, db.Region]) -> list[str]:
    """The li and met1 pieces holding ring contacts that no metal joins to VSS."""
    found = []
    for layer, cut in (("li", "licon"), ("met1", "mcon")):
        pieces = t.region(layer).merged().interacting(on_tap[cut])
        off = []
        for piece in pieces.not_interacting(vss[layer]).each():
            held = on_tap[cut].inside(db.Region(piece))
            where = {at[0] for at in (place(sides, c) for c in held.each()) if at}
            named = [side for side in SIDES if side in where]
            key = (SIDES.index(named[0]) if named else len(SIDES), piece.bbox().left, piece.bbox().bottom)
            off.append((key, f"{layer} with {held.count()} {cut} cut{'' if held.count() == 1 else 's'} on the "
                             f"{join(named) or 'ring'}"))
        if off:
            shown = [text for _, text in sorted(off)]
            more = f" and {len(shown) - 8} more" if len(shown) > 8 else ""
            found.append(f"{layer} pieces holding ring contacts and joined to VSS only through the tap: "
                         f"{len(off)} of {pieces.count()} ({', '.join(shown[:8])}{more})")
    return found


def check_contacts(t: Traced, ring: db.Polygon, outer: db.Box, inner: db.Box, pitch: int) -> tuple[bool, str]:
    """Licon cuts on the ring's tap under VSS li, and mcon cuts between VSS li and VSS met1,
    side by side against the contact pitch."""
    on_ring = db.Region(ring)
    sides = ring_sides(outer, inner)
    # VSS metal traced with the tap not conducting: li or met1 that reaches VSS only through
    # the diffusion (kilohms) must not carry a counted contact
    vss = {layer: t.metal.of_net("VSS", layer) for layer in ("li", "met1")}
    on_tap = {cut: t.region(cut).inside(on_ring) for cut in ("licon", "mcon")}
    found = {
        "licon": on_tap["licon"].inside(vss["li"]),
        "mcon": on_tap["mcon"].inside(vss["li"]).inside(vss["met1"]),
    }
    centres = {(side, cut): [] for side in SIDES for cut in found}
    for cut, region in found.items():
        for poly in region.each():
            at = place(sides, poly)
            if at:
                centres[(at[0], cut)].append(at[1])
    off = stranded(t, sides, on_tap, vss)

    problems, worst = [], None
    for side, (box, horizontal) in sides.items():
        empty = [cut for cut in found if not centres[(side, cut)]]
        if empty:
            problems.append(f"{side} side has no {' and no '.join(f'{cut} cut' for cut in empty)}")
            continue
        for cut in found:
            gap = largest_gap(centres[(side, cut)], box, horizontal, side, cut)
            if gap.size > 2 * pitch:
                problems.append(f"{side} side {gap.where(horizontal)}")
            if worst is None or gap.size > worst.size:
                worst = gap
    if problems:
        return False, (f"contacts to VSS metal too sparse for the {um(pitch)} um contact pitch: "
                       + "; ".join(problems + off))
    counts = ", ".join(f"{len(centres[(side, 'licon')])} and {len(centres[(side, 'mcon')])} on the {side}"
                       for side in SIDES)
    uncounted = f" ({'; '.join(off)}, their cuts not counted)" if off else ""
    return True, (f"licon and mcon cuts on li and met1 joined to VSS by metal alone {counts} (corner squares "
                  f"with the bottom and top){uncounted}, largest gap {um(worst.size / 2)} um ({worst.side} "
                  f"{worst.cut}, a side's ends taken half the ring's width inside) within the {um(pitch)} um "
                  f"contact pitch")


def check_guard_ring(t: Traced, contact_pitch_nm=None) -> Line:
    capm = t.region("capm").merged()
    ptap = t.region("ptap").merged()
    rings = []
    for poly in ptap.each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon([p for p in poly.each_point_hole(h)]))
            if (capm - hole).is_empty():
                rings.append((poly, hole))
    if not rings:
        return Line("guard ring", False, f"no closed p+ tap ring holds the {capm.count()} capm shapes "
                                         f"({ptap.count()} p+ tap shapes, "
                                         f"{sum(1 for p in ptap.each() if p.holes())} with a hole)")
    poly, hole = rings[0]
    outer, inner = poly.bbox(), hole.bbox()
    size = f"outer {um(outer.width())} x {um(outer.height())} um, hole {um(inner.width())} x {um(inner.height())} um"
    if "VSS" not in t.label_names:
        return Line("guard ring", False, f"closed p+ tap ring, {size}, but label VSS not found in the top cell")
    on_vss = t.of_net("VSS", "ptap")
    if not (db.Region(poly) - on_vss).is_empty():
        return Line("guard ring", False, f"the closed p+ tap ring ({size}) is not on VSS")
    widths = (inner.left - outer.left, outer.right - inner.right, inner.bottom - outer.bottom, outer.top - inner.top)
    text = (f"closed p+ tap ring on VSS, {size}, {um(min(widths))} um wide at least, "
            f"holds {capm.count()} of {capm.count()} capm shapes")
    pitch, why = pitch_of(contact_pitch_nm)
    if pitch is None:
        return Line("guard ring", False, f"not decided: {text}, but {why}")
    pieces = len(t.metal.named.get("VSS", []))
    if pieces > 1:
        return Line("guard ring", False, f"{text}, but label VSS lies on {pieces} nets that no metal joins")
    ok, contacts = check_contacts(t, poly, outer, inner, pitch)
    return Line("guard ring", ok, f"{text}; {contacts}")


# ---- 5. matched routes ------------------------------------------------------------------

def drawn_width(region: db.Region) -> int:
    """The width most of a wire region is drawn at: the area-weighted commonest short side of
    its trapezoids (boxes, for Manhattan wires)."""
    weight: Counter = Counter()
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids():
            b = part.bbox()
            weight[min(b.width(), b.height())] += part.area()
    return weight.most_common(1)[0][0] if weight else 0


def cuts(v: tuple) -> str:
    return f"{v[0]} cut{'' if v[0] == 1 else 's'}"


def figures(region: db.Region, cut: bool) -> tuple:
    merged = region.merged()
    if cut:
        return (merged.count(),)
    return (merged.area(), merged.perimeter())


def compare(what: str, values: dict[str, tuple], show) -> str | None:
    """None when every value is equal, else a sentence naming the least and the greatest."""
    if len(set(values.values())) <= 1:
        return None
    low = min(values, key=lambda k: values[k])
    high = max(values, key=lambda k: values[k])
    return f"{what} from {show(values[low])} ({low}) to {show(values[high])} ({high})"


def check_routes(t: Traced, grid: Grid) -> Line:
    elements = elements_of(grid)
    if not elements or "TOP" not in t.label_names:
        return Line("matched routes", False, "no element to compare" +
                    ("" if "TOP" in t.label_names else " (label TOP not found)"))
    missing = [f"BOT{i}" for i in elements if f"BOT{i}" not in t.nets]
    if missing:
        return Line("matched routes", False, f"label {', '.join(missing)} not found in the top cell")
    problems, shown = [], []
    windows = grid.area()

    # TOP in each active window
    active = [u for units in elements.values() for u in units]
    top = {name: t.of_net("TOP", name) for name in TOP_LAYERS + ("mimcc", "via3", "via4")}
    for name, region in top.items():
        cut = name in CUTS
        values = {f"window {u.where()}": figures(region & db.Region(grid.window(u.row, u.col)), cut) for u in active}
        show = cuts if cut else (lambda v: f"{um2(v[0])} um2 / {um(v[1])} um")
        found = compare(f"TOP {name} in the active windows", values, show)
        if found:
            problems.append(found)
        elif next(iter(values.values()))[0]:
            shown.append(f"TOP {name} {show(next(iter(values.values())))}")

    # BOTi metal outside and inside the windows, and under TOP metal
    top_metal = (top["capm"] + top["met4"] + top["met5"] + top["met3"]).merged()
    for name in BOT_LAYERS + ("licon", "mcon", "via", "via2", "via3"):
        cut = name in CUTS
        nets = {f"BOT{i}": t.of_net(f"BOT{i}", name) for i in elements}
        for part, clip in (("outside", lambda r: r - windows), ("inside", lambda r: r & windows)):
            values = {k: figures(clip(r), cut)[:1] for k, r in nets.items()}
            if cut:
                show = cuts
            else:
                width = drawn_width(clip(next(iter(nets.values()))))
                show = (lambda w: lambda v: f"{um(v[0] / w)} um at {um(w)} um" if w else f"{um2(v[0])} um2")(width)
            found = compare(f"BOT {name} {part} the windows", values, show)
            if found:
                problems.append(found)
            elif next(iter(values.values()))[0]:
                shown.append(f"{name} {part} {show(next(iter(values.values())))}")
        if not cut:
            values = {k: ((r & top_metal).area(),) for k, r in nets.items()}
            found = compare(f"BOT {name} under TOP metal", values, lambda v: f"{um2(v[0])} um2")
            if found:
                problems.append(found)
            elif name != "met4":
                shown.append(f"{name} under TOP {um2(next(iter(values.values()))[0])} um2")
    if problems:
        return Line("matched routes", False, "; ".join(problems))
    return Line("matched routes", True, f"{len(active)} active windows and {len(elements)} elements equal on every "
                                        f"layer: " + ", ".join(shown))


# ---- all --------------------------------------------------------------------------------

def join(names) -> str:
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def shorted(t: Traced, invariant: str) -> Line | None:
    """A failing line naming every short among the labels that the invariant reads."""
    groups = [g for g in t.shorts if any(READS[invariant](name) for name in g)]
    if not groups:
        return None
    return Line(invariant, False, "; ".join(f"labels {join(g)} are on one net (shorted)" for g in groups))


def check_labels(t: Traced) -> Line:
    """Every label of the top cell on a net of its own, each shorted group named."""
    if not t.label_names:
        return Line("labels", False, "no label in the top cell")
    carriers = Counter(name for net in t.net_names for name in net.split(","))
    problems = [f"labels {join(group)} are on one net (shorted)" for group in t.shorts]
    problems += [f"label {name} is on {carriers[name]} nets that nothing joins" for name in sorted(carriers)
                 if carriers[name] > 1]
    loose = sorted(name for name in t.label_names if name not in carriers)
    if loose:
        problems.append(f"label {join(loose)} on no shape of {'its' if len(loose) == 1 else 'their'} layer")
    if problems:
        return Line("labels", False, "; ".join(problems))
    return Line("labels", True, f"{len(t.label_names)} labels of the top cell on {len(t.net_names)} nets, "
                                "no two on one net")


def check(path: Path, contact_pitch_nm=None, matched: bool = True, gaps: Gaps | None = None) -> list[Line]:
    try:
        t = Traced(Path(path))
    except CheckError as e:
        return [Line(name, False, f"not decided: {e}") for name in INVARIANTS]
    labels = check_labels(t)
    grid, units = find_grid(t, gaps)
    if grid is None:
        return [units] + [Line(name, False, "not decided: no grid of units") for name in INVARIANTS[1:-1]] + [labels]
    classify(t, grid)
    checks = {
        "dummy ring": lambda: check_dummy_ring(t, grid),
        "common centroid": lambda: check_centroid(t, grid),
        "guard ring": lambda: check_guard_ring(t, contact_pitch_nm),
        "matched routes": lambda: check_routes(t, grid),
    }
    if not matched:
        for name in MATCHING:
            checks[name] = lambda name=name: Line(name, None, UNMATCHED)
    return [units] + [shorted(t, name) or run() for name, run in checks.items()] + [labels]


def main(path: str, contact_pitch_nm=None, matched: bool = True, gaps: Gaps | None = None) -> int:
    lines = check(Path(path), contact_pitch_nm, matched, gaps)
    for line in lines:
        print(line)
    failed = [line.invariant for line in lines if line.ok is False]
    print(f"check-layout {path}: " + (f"FAIL ({', '.join(failed)})" if failed else "PASS"))
    return 1 if failed else 0
