"""The unit cell and the unit-capacitor array (core, dummy ring, guard ring, shield, routes).

Unit cell (one pitch window, every active and dummy position the same drawing):
  - cap_mim_m3_1 sub-unit: capm square centred in the window, mimcc inside it, met4 top plate;
  - met3 bottom plate: capm grown by tech.BOT_MARGIN, with a via2 in each lower corner of its
    margin (outside capm by capm.8) down to a met2 pad; the router leaves by one of them;
  - met4 VSS shield: the window minus the top plate grown by the wide-metal spacing, so the
    shields of neighbouring windows merge into one VSS mesh over every channel.
The array then adds, per position:
  - active unit: the top-plate route, via4 at the window's centre to a met5 column spine;
  - dummy: its top plate tied to the shield by a met4 bridge, its bottom plate by a via3
    under that bridge, so both plates are on VSS.
BOT routes come from rimtile.magic.router (channels between the columns, then tracks below
the guard ring, ports BOTi at the cell's lower edge).
TOP: met5 spines over the core columns, extended over the dummy rows, meet a met5 bar above
the guard ring; a via4 takes TOP down to a met4 port pad.
"""
from __future__ import annotations

from ..description import Description
from .. import tech
from .router import Router
from .tcl import Cell, Rect

# TOP and ring geometry (nm)
VIA1_AREA = tech.VIA1
SPINE_W = 2000         # met5 TOP spine width
RING_GAP = 1000        # grid edge to guard ring
BAR_GAP = 2200         # grid top to the met5 bar's lower edge
BAR_H = 2000
BRIDGE_H = 1000        # dummy tie bridge height


_mid = tech.mid


def _half(v: int) -> int:
    if v % (2 * tech.GRID):
        raise ValueError(f"{v} nm cannot be halved on the grid")
    return v // 2


class ArrayGeometry:
    """Coordinates of the array, derived from the description only."""

    def __init__(self, d: Description):
        self.d = d
        self.P = tech.nm(d.pitch)
        self.a = d.cap_side_nm
        self.n = d.core_side
        self.dr = d.dummy_rings
        self.g = d.grid_side
        self.side = self.g * self.P
        off = _half(self.P - self.a)
        self.capm = Rect(off, off, off + self.a, off + self.a)          # in the window
        self.plate = self.capm.grown(tech.BOT_MARGIN)
        self.mimcc = self.capm.grown(-tech.CAPM_VIA3_ENC)
        self.top = self.mimcc.grown(tech.CAPM_TOP_M4_ENC)
        self.shield_hole = self.top.grown(tech.M4_WIDE_SPACE)
        c = _half(self.P)
        v2 = tech.VIA2
        y1 = self.capm.y0 - tech.CAPM_VIA2_SPACE
        x1 = self.capm.x0 - tech.CAPM_VIA2_SPACE
        self.via2_left = Rect(x1 - v2, y1 - v2, x1, y1)
        self.via2_right = Rect(self.P - x1, y1 - v2, self.P - x1 + v2, y1)
        v4 = tech.VIA4
        self.via4 = Rect(c - _half(v4), c - _half(v4), c + _half(v4), c + _half(v4))
        # dummy ties on the left side of the window
        self.bridge = Rect(self.shield_hole.x0, c - _half(BRIDGE_H), self.top.x0 + 200, c + _half(BRIDGE_H))
        v3 = tech.VIA3
        x1 = self.capm.x0 - 80            # Magic: via3 area 0.08 from capm; its cut then 0.14 (capm.5)
        self.dummy_via3 = Rect(x1 - v3, c - _half(v3), x1, c + _half(v3))
        ring_w = tech.nm(d.guard_ring.width)
        self.ring_w = ring_w
        self.ring_in = Rect(-RING_GAP, -RING_GAP, self.side + RING_GAP, self.side + RING_GAP)
        self.ring_out = self.ring_in.grown(ring_w)
        self.centre_x = _half(self.side)
        P, S = self.P, self.side
        self.bar = Rect(self.window(0, self.dr)[0] + _half(P - SPINE_W), S + BAR_GAP,
                        self.window(0, self.dr + self.n - 1)[0] + _half(P + SPINE_W), S + BAR_GAP + BAR_H)
        v4, cx, y = tech.VIA4, self.centre_x, self.bar.y0 + _half(BAR_H)
        self.top_via = Rect(cx - _half(v4), y - _half(v4), cx + _half(v4), y + _half(v4))
        self.top_pad = self.top_via.grown(200)

    def window(self, gr: int, gc: int) -> tuple[int, int]:
        """Lower-left corner of grid window (row, column); rows count upwards."""
        return gc * self.P, gr * self.P

    def is_core(self, gr: int, gc: int) -> bool:
        return self.dr <= gr < self.dr + self.n and self.dr <= gc < self.dr + self.n

    def element(self, gr: int, gc: int) -> int | None:
        if not self.is_core(gr, gc):
            return None
        return self.d.element_at(gr - self.dr, gc - self.dr)


def unit_cell(d: Description) -> Cell:
    g = ArrayGeometry(d)
    cell = Cell(f"{d.name}_unit")
    P = g.P
    cell.paint("m3", g.plate)
    cell.paint("capm", g.capm)
    cell.paint("capmc", g.mimcc)
    cell.paint("m4", g.top)
    # met2 encloses each cut by 0.085 above and below only, to leave the channel its width
    for pad in (g.via2_left, g.via2_right):
        cell.paint("via2", pad)
        cell.paint("m2", Rect(pad.x0, pad.y0 - 45, pad.x1, pad.y1 + 45))
    h = g.shield_hole
    for r in (Rect(0, 0, P, h.y0), Rect(0, h.y1, P, P), Rect(0, h.y0, h.x0, h.y1), Rect(h.x1, h.y0, P, h.y1)):
        cell.paint("m4", r)
    return cell


def array_cell(d: Description, unit: Cell) -> Cell:
    g = ArrayGeometry(d)
    cell = Cell(f"{d.name}_array")
    P, S = g.P, g.side
    # units
    for gr in range(g.g):
        for gc in range(g.g):
            x, y = g.window(gr, gc)
            cell.use(unit, f"u_{gr}_{gc}", x, y)
            e = g.element(gr, gc)
            if e is None:
                cell.paint("m4", g.bridge.moved(x, y))
                cell.paint("via3", g.dummy_via3.moved(x, y))
            else:
                cell.paint("via4", g.via4.moved(x, y))
    # TOP: met5 spines over core columns, bar above the grid, via4 down to the met4 port pad
    bar = g.bar
    cell.paint("m5", bar)
    for gc in range(g.dr, g.dr + g.n):
        x, _ = g.window(0, gc)
        cell.paint("m5", Rect(x + _half(P - SPINE_W), 0, x + _half(P + SPINE_W), bar.y1))
    cell.paint("via4", g.top_via)
    cell.paint("m4", g.top_pad)
    cell.label("TOP", "m4", g.top_pad, port=1)
    # BOT routes
    Router(d).draw_array(cell)
    # guard ring: p+ tap, licon, li, mcon, met1, closed
    _guard_ring(cell, g)
    # VSS mesh to guard ring: met4 over the gap on the left and right, via stacks to met1
    ri, ro = g.ring_in, g.ring_out
    for xa, xb in ((ro.x0, 0), (S, ro.x1)):
        cell.paint("m4", Rect(xa, 0, xb, S))
        xc = _mid(ro.x0, ri.x0) if xa < 0 else _mid(ri.x1, ro.x1)
        for gr in range(g.g):
            yc = gr * P + _half(P)
            for layer, size in (("via3", tech.VIA3), ("m3", 600), ("via2", tech.VIA2), ("via1", VIA1_AREA)):
                s2 = _half(size)
                cell.paint(layer, Rect(xc - s2, yc - s2, xc + s2, yc + s2))
            cell.paint("m2", Rect(xc - 300, yc - 300, xc + 300, yc + 300))
    cell.label("VSS", "m1", Rect(ro.x0, ro.y0, ro.x1, ro.y0 + g.ring_w), port=2 + d.units)
    return cell


def _guard_ring(cell: Cell, g: ArrayGeometry) -> None:
    ri, ro, w = g.ring_in, g.ring_out, g.ring_w
    sides = [Rect(ro.x0, ro.y0, ro.x1, ri.y0), Rect(ro.x0, ri.y1, ro.x1, ro.y1),
             Rect(ro.x0, ri.y0, ri.x0, ri.y1), Rect(ri.x1, ri.y0, ro.x1, ri.y1)]
    for s in sides:
        cell.paint("ptap", s)
        cell.paint("li", s)
        cell.paint("m1", s)
    pitch = tech.nm(g.d.guard_ring.contact_pitch)
    # contacts along the ring's centre line
    for s in sides:
        horizontal = s.w > s.h
        length = s.w if horizontal else s.h
        # rows start half the ring's width in from each end, so the ends stay within a pitch
        count = max(1, (length - w) // pitch + 1)
        lo0 = s.x0 if horizontal else s.y0
        start = _mid(lo0, lo0 + length - (count - 1) * pitch)
        mid = _mid(s.y0, s.y1) if horizontal else _mid(s.x0, s.x1)
        for k in range(count):
            p = start + k * pitch
            for layer, size in (("ptapc", tech.LICON), ("mcon", tech.MCON)):
                lo = p - 85
                r = Rect(lo, mid - 85, lo + size, mid + 85) if horizontal else Rect(mid - 85, lo, mid + 85, lo + size)
                cell.paint(layer, r)
