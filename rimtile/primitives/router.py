"""Matched router: each element's sub-unit plates to its switch cell, every element alike.

The route of one element, from its four bottom-plate pads to the BOT stub of its switch:
  - in the array, every unit leaves by a met2 stub from the via2 pad in the lower corner of its
    plate to a slot of the vertical channel beside its column (columns of the left half use
    the channel on their left, the right half the one on their right), and runs down that
    slot out of the grid; the top row takes the slot farthest from the plates, so no stub
    crosses a wire;
  - below the guard ring the six slots of a channel fan out to a wider pitch, and each wire
    lands by via1 on its element's met1 track;
  - the track takes the element to a met2 drop above its switch, which ends at the array
    cell's edge (port BOTi);
  - in the slice, a met2 meander, via1, a met1 meander and via1 again lead to the switch.
Quad symmetry makes the four in-array wires of every element equal in length. What differs
below the array (track span, fan-out jogs, track depth) is made up in the two meanders, so
every element has the same centreline length on met1 and on met2 and the same via count on
each via layer. No BOT metal lies under TOP metal outside a unit's own plate: the channels
run between the met5 TOP spines, and everything else is outside the grid.

All coordinates are integer nm; the array cell's origin is the slice's origin.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import tech
from ..magic.tcl import Cell, Rect
from .cap_array import ArrayGeometry

# Wires (nm)
W2 = tech.ROUTE_WIRE     # met2 wire: channel slots, stubs, drops, met2 meander
W1 = 320                # met1 wire: tracks and met1 meander
SLOT = tech.ROUTE_SLOT   # slot pitch in a channel
FAN = 480               # slot pitch after the fan-out: two via1 landings (320) on one track keep m2.2
JOG_PITCH = 280         # fan-out jog levels
TRACK_PITCH = 500       # met1 tracks
M2_PITCH = 280          # met2 meander levels
M1_PITCH = 500          # met1 meander levels
PAD_M2 = 320            # met2 around a via1 landing

# Vertical gaps (nm)
RING_TO_FAN = 400       # guard ring's lower edge to the first jog level
FAN_TO_TRACK = 500      # last jog level to the first track
TRACK_TO_EDGE = 400     # last track to the array cell's lower edge
EDGE_TO_M2 = 400        # array edge to the first met2 meander level
M2_TO_VIA = 400
VIA_TO_M1 = 500
M1_TO_VIA = 500
VIA_TO_SWITCH = 500     # via1 to the switch cell's upper edge (met1 pad clears the VDD rail)

# Meander excursions (nm): the least keeps each link clear of the straight wire beside it; the
# most keeps neighbouring meanders 0.58 um apart at the 7.5 um switch pitch.
M2_EXCURSION = (400, 3500)
M1_EXCURSION = (600, 3400)
DROP_CLEARANCE = 1600   # drop to the centre of a used channel, at least (fan-out half width, spacing, pad)


class RouteError(ValueError):
    pass


class RowError(RouteError):
    """The switch row's drops cannot clear the channels at this pitch."""


class ClashError(RouteError):
    """Two elements' wires on one layer closer than the layer's spacing."""


@dataclass
class Wire:
    """A Manhattan centreline path of one width; each segment is drawn as a rectangle that
    runs half a width past both of its end points."""
    layer: str
    width: int
    points: list[tuple[int, int]]

    def rects(self) -> list[Rect]:
        h = self.width // 2
        out = []
        for (xa, ya), (xb, yb) in zip(self.points, self.points[1:]):
            if xa != xb and ya != yb:
                raise RouteError(f"{self.layer} segment {(xa, ya)} -> {(xb, yb)} is not Manhattan")
            out.append(Rect(min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))
        return out

    @property
    def length(self) -> int:
        return sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(self.points, self.points[1:]))


@dataclass
class Route:
    """One element's BOT route: wires and vias in the array cell and in the slice."""
    element: int
    array_wires: list[Wire] = field(default_factory=list)
    array_vias: list[tuple[str, int, int]] = field(default_factory=list)
    top_wires: list[Wire] = field(default_factory=list)
    top_vias: list[tuple[str, int, int]] = field(default_factory=list)
    port: Rect | None = None

    def length(self, layer: str) -> int:
        return sum(w.length for w in self.array_wires + self.top_wires if w.layer == layer)

    def vias(self, layer: str) -> int:
        return sum(1 for v, _, _ in self.array_vias + self.top_vias if v == layer)


def _meander(x: int, y_top: int, pitch: int, excursions: list[int]) -> list[tuple[int, int]]:
    """Points of a serpentine that enters at (x, y_top) and leaves at x, one level per
    excursion below the first: left, right, left, ..."""
    pts = [(x, y_top)]
    y = y_top
    for k, e in enumerate(excursions):
        xe = x - e if k % 2 == 0 else x + e
        pts += [(xe, y), (xe, y - pitch)]
        y -= pitch
    pts.append((x, y))
    return pts


def _split(extra_half: int, count: int, low: int, high: int) -> list[int]:
    """count excursions of at least `low` and at most `high` whose sum exceeds count*low by
    extra_half, on the 5 nm grid."""
    steps, rest = divmod(extra_half // tech.GRID, count)
    out = [low + (steps + (1 if k < rest else 0)) * tech.GRID for k in range(count)]
    if max(out) > high:
        raise RouteError(f"a meander of {count} excursions cannot add {2 * extra_half} nm")
    return out


def _levels_for(deficit: int, low: int, high: int) -> int:
    count = 1
    while 2 * count * (high - low) < deficit:
        count += 1
    return count


def drop_clearance(rows: int) -> int:
    """Least distance from a drop to a used channel's centre: the channel's fan-out half width,
    a via landing, the met2 spacing and half the drop."""
    fan_half = (rows - 1) * FAN // 2 + PAD_M2 // 2 + tech.M2[1] + W2 // 2
    return max(DROP_CLEARANCE, -(-fan_half // tech.GRID) * tech.GRID)


@dataclass(frozen=True)
class Row:
    """The switch cell that each element's route ends on: its width (the row's pitch), the x
    of its BOT column's centre and its height (nm)."""
    width: int
    bot_x: int
    height: int


class Router:
    """BOT routes of every element of a square array with pads, into a row of switch cells
    under it, one cell per element in element order."""

    def __init__(self, ag: ArrayGeometry, row: Row):
        if ag.array.unit.plate != "pads" or ag.rows != ag.cols:
            raise RouteError("the router takes a square core of units with via2 pads")
        self.ag = ag
        self.row = sg = row
        self.units = len(ag.array.elements)
        if ag.array.elements != list(range(self.units)):
            raise RouteError(f"elements must be numbered 0..{self.units - 1}, got {ag.array.elements}")
        n = ag.n
        self.rows = self.cols = n

        # channel slots: slot k belongs to core row k, slot 0 next to the column's own plates
        pad = ag.via2_left
        room = pad.x0 - tech.M2[1] - W2 // 2            # slot centre to channel centre, at most
        self.slot_offset = (self.rows - 1) * SLOT // 2
        if self.slot_offset > room:
            raise RouteError(f"{self.rows} slots of {SLOT} nm do not fit the {2 * pad.x0} nm channel between pads")

        # switch row: the BOT stubs at the switch pitch, each clear of the used channels and of
        # the widest fan-out below them
        self.drop_clearance = drop_clearance(self.rows)
        self.channels = sorted({self._channel_x(c) for c in range(self.cols)})
        self.row_x = self._row_origin()
        self.bot_x = [x + sg.bot_x for x in self.row_x]

        # levels below the grid
        self.jog_y0 = ag.ring_out.y0 - RING_TO_FAN
        fan_ranks = (self.rows + 1) // 2
        self.track_y0 = self.jog_y0 - (fan_ranks - 1) * JOG_PITCH - FAN_TO_TRACK
        units = self.units
        self.routes = [Route(e) for e in range(units)]
        ends = [self._in_array(e) for e in range(units)]
        # the element with the most met2 before its track gets the highest track
        order = sorted(range(units), key=lambda e: (-self.routes[e].length("m2"), e))
        self.track_of = {e: i for i, e in enumerate(order)}
        for e in range(units):
            self._track_and_drop(e, ends[e])
        self.y_cut = self.track_y0 - (units - 1) * TRACK_PITCH - TRACK_TO_EDGE
        for e, r in enumerate(self.routes):
            x = self.bot_x[e]
            r.array_wires.append(Wire("m2", W2, [(x, self._track_y(e)), (x, self.y_cut)]))
            r.port = Rect(x - W2 // 2, self.y_cut, x + W2 // 2, self.y_cut + W2)
        self._meanders()
        self._check_clearance()

    # ---- placement -------------------------------------------------------------------------
    def _channel_x(self, c: int) -> int:
        """x of the channel a core column's units use."""
        x, _ = self.ag.window(0, c + self.ag.dr)
        return x if c < self.cols // 2 else x + self.ag.P

    def _side(self, c: int) -> int:
        """+1: the column's plates lie to the right of its channel; -1: to the left."""
        return 1 if c < self.cols // 2 else -1

    def _row_origin(self) -> list[int]:
        """Switch cell origins: the row centred under the array as nearly as the drops allow."""
        ag, sg, units = self.ag, self.row, self.units
        centre = ag.centre_x - units * sg.width // 2
        b = sg.bot_x
        for shift in range(0, sg.width, tech.GRID):
            for x0 in (centre - shift, centre + shift):
                xs = [x0 + e * sg.width + b for e in range(units)]
                if any(x % (2 * tech.GRID) for x in xs):
                    continue
                if all(abs(x - c) >= self.drop_clearance for x in xs for c in self.channels):
                    return [x0 + e * sg.width for e in range(units)]
        raise RowError("no switch row position keeps every drop clear of the channels")

    def _track_y(self, e: int) -> int:
        return self.track_y0 - self.track_of[e] * TRACK_PITCH

    # ---- the route -------------------------------------------------------------------------
    def _in_array(self, e: int) -> list[tuple[int, int]]:
        """Draw element e's unit wires down to the fan-out; return where each wire ends."""
        ag, r = self.ag, self.routes[e]
        pad_y = (ag.via2_left.y0 + ag.via2_left.y1) // 2
        ends = []
        for row, col in ag.array.positions(e):
            wx, wy = ag.window(row + ag.dr, col + ag.dr)
            side = self._side(col)
            pad = ag.via2_left if side > 0 else ag.via2_right
            px = wx + (pad.x0 + pad.x1) // 2
            cx = self._channel_x(col)
            slot_x = cx + side * (self.slot_offset - row * SLOT)
            rank = min(row, self.rows - 1 - row)
            fan_x = cx + side * ((self.rows - 1) * FAN // 2 - row * FAN)
            jog_y = self.jog_y0 - rank * JOG_PITCH
            r.array_wires.append(Wire("m2", W2, [(px, wy + pad_y), (slot_x, wy + pad_y), (slot_x, jog_y), (fan_x, jog_y)]))
            r.array_vias.append(("via2", px, wy + pad_y))
            ends.append((fan_x, jog_y))
        return ends

    def _track_and_drop(self, e: int, ends: list[tuple[int, int]]) -> None:
        r = self.routes[e]
        y = self._track_y(e)
        xs = [self.bot_x[e]]
        for fan_x, jog_y in ends:
            r.array_wires.append(Wire("m2", W2, [(fan_x, jog_y), (fan_x, y)]))
            r.array_vias.append(("via1", fan_x, y))
            xs.append(fan_x)
        r.array_wires.append(Wire("m1", W1, [(min(xs), y), (max(xs), y)]))
        r.array_vias.append(("via1", self.bot_x[e], y))

    def _meanders(self) -> None:
        """met2 then met1 meanders in the slice, each element's sized to the longest route."""
        units = self.units
        m2_top = self.y_cut - EDGE_TO_M2
        before = {e: (self.routes[e].length("m2"), self.routes[e].length("m1")) for e in range(units)}
        need2 = max(v[0] for v in before.values())
        need1 = max(v[1] for v in before.values())
        for e, (l2, l1) in before.items():
            for deficit in (need2 - l2, need1 - l1):
                if deficit % (2 * tech.GRID):
                    raise RouteError(f"element {e}: a deficit of {deficit} nm cannot be met by a meander")
        self.m2_levels = _levels_for(max(need2 - v[0] for v in before.values()), *M2_EXCURSION)
        self.m1_levels = _levels_for(max(need1 - v[1] for v in before.values()), *M1_EXCURSION)
        via_a = m2_top - self.m2_levels * M2_PITCH - M2_TO_VIA
        m1_top = via_a - VIA_TO_M1
        via_b = m1_top - self.m1_levels * M1_PITCH - M1_TO_VIA
        self.switch_top = via_b - VIA_TO_SWITCH
        self.row_y = self.switch_top - self.row.height
        for e, (l2, l1) in before.items():
            x, r = self.bot_x[e], self.routes[e]
            ex2 = _split((need2 - l2) // 2, self.m2_levels, *M2_EXCURSION)
            ex1 = _split((need1 - l1) // 2, self.m1_levels, *M1_EXCURSION)
            r.top_wires.append(Wire("m2", W2, [(x, self.y_cut)] + _meander(x, m2_top, M2_PITCH, ex2) + [(x, via_a)]))
            r.top_vias.append(("via1", x, via_a))
            r.top_wires.append(Wire("m1", W1, [(x, via_a)] + _meander(x, m1_top, M1_PITCH, ex1) + [(x, via_b)]))
            r.top_vias.append(("via1", x, via_b))
            r.top_wires.append(Wire("m2", W2, [(x, via_b), (x, self.switch_top)]))
        half = max(M2_EXCURSION[1] + W2 // 2, M1_EXCURSION[1] + W1 // 2)
        self.zone_x = (min(self.bot_x) - half, max(self.bot_x) + half)

    def shapes(self, e: int) -> dict[str, list[Rect]]:
        """Element e's met1 and met2 rectangles, via landings included."""
        r = self.routes[e]
        out: dict[str, list[Rect]] = {"m1": [], "m2": []}
        for w in r.array_wires + r.top_wires:
            out[w.layer] += w.rects()
        p = PAD_M2 // 2
        for layer, x, y in r.array_vias + r.top_vias:
            if layer == "via1":
                out["m2"].append(Rect(x - p, y - p, x + p, y + p))
        return out

    def _check_clearance(self) -> None:
        """Refuse a route in which two elements' met1 or met2 come closer than the layer's spacing."""
        shapes = [self.shapes(e) for e in range(self.units)]
        for layer, space in (("m1", tech.M1[1]), ("m2", tech.M2[1])):
            rects = sorted(((r, e) for e in range(self.units) for r in shapes[e][layer]), key=lambda t: t[0].x0)
            for i, (a, ea) in enumerate(rects):
                for b, eb in rects[i + 1:]:
                    if b.x0 - a.x1 >= space:
                        break
                    if ea != eb and max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1) < space:
                        raise ClashError(f"elements {min(ea, eb)} and {max(ea, eb)} come within {space} nm on {layer} "
                                         f"near ({max(a.x0, b.x0) / 1000:g}, {max(a.y0, b.y0) / 1000:g}) um")

    # ---- drawing ---------------------------------------------------------------------------
    def draw_array(self, cell: Cell) -> None:
        for r in self.routes:
            _draw(cell, r.array_wires, r.array_vias)
            cell.label(f"BOT{r.element}", "m2", r.port, port=2 + r.element)

    def draw_top(self, cell: Cell) -> None:
        for r in self.routes:
            _draw(cell, r.top_wires, r.top_vias)
            x = self.bot_x[r.element]
            cell.label(f"BOT{r.element}", "m2", Rect(x - W2 // 2, self.y_cut - W2, x + W2 // 2, self.y_cut))


def _draw(cell: Cell, wires: list[Wire], vias: list[tuple[str, int, int]]) -> None:
    for w in wires:
        for rect in w.rects():
            cell.paint(w.layer, rect)
    for layer, x, y in vias:
        if layer == "via2":          # counted here, drawn in the unit cell
            continue
        h = tech.VIA1 // 2
        cell.paint("via1", Rect(x - h, y - h, x + h, y + h))
        p = PAD_M2 // 2
        cell.paint("m2", Rect(x - p, y - p, x + p, y + p))
