"""A transmission gate, its nFET on the substrate or in an isolated p-well in a deep n-well."""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..magic import tcl
from ..magic.tcl import Rect
from . import mos
from .mos import Transistor
from .params import DescriptionError, TransmissionGate

MODES = ("rails", "isolated")

# Rule values (nm)
NDIFF_NWELL = 340           # n-diffusion to n-well (diff/tap.9)
PDIFF_NWELL = 180           # n-well around p-diffusion (diff/tap.8)
PTAP_NWELL = 130            # p-tap to n-well (diff/tap.11)
NTAP_NWELL = 180            # n-well around n-tap (diff/tap.10)
TAP_SPACE = 300             # tap to diffusion, a little over diff/tap.3 (0.27)
TAP_W = 410                 # tap column: licon and licon.7's 0.12 on both sides
TAP_ENC = 120               # tap around its licon (licon.7)
TAP_H = 460                 # least tap length that holds a via1 on its met1 (with the enclosures)
DNW_HOLE = 1030             # deep n-well around the ring's hole (nwell.6)
HOLE_MIN = 1270             # the ring's hole is n-well spacing across (nwell.2a)
DNW_OUT = 400               # n-well past the deep n-well (nwell.5a)
DNW_PDIFF = 200             # p-diffusion inside the deep n-well's edge (dnwell.5 forbids straddling)
M1_SPACE = 140              # met1.2
BAR_A = 400                 # height of terminal a's met1 bar
VIA1 = tech.VIA1
VIA_PAD = VIA1 + 2 * 30     # met1 or met2 around a via1 along its line (via.5a, met2.5)


@dataclass(frozen=True)
class Body:
    """Where the nFET's body and the pFET's n-well go.

    "rails": the nFET sits on the substrate, which the row's p-taps hold at VSS, and the pFET's
    n-well reaches the top of the footprint to meet the row's n-well and n-taps on VDD.
    "isolated": the nFET sits in a p-well with a p-tap on terminal n_body, inside a deep n-well
    whose n-well ring holds the pFET and an n-tap on terminal p_well."""

    mode: str = "rails"
    n_body: str | None = None
    p_well: str | None = None

    def check(self, name: str, terminals: tuple[str, str]) -> None:
        if self.mode not in MODES:
            raise DescriptionError(f"{name}.mode", f"must be 'rails' or 'isolated', got {self.mode!r}")
        for field in ("n_body", "p_well"):
            net = getattr(self, field)
            if self.mode == "isolated" and net not in terminals:
                raise DescriptionError(f"{name}.{field}", f"must be one of the gate's terminals "
                                                          f"{' or '.join(terminals)}, got {net!r}")
            if self.mode == "rails" and net is not None:
                raise DescriptionError(f"{name}.{field}", f"names a terminal only for an isolated body, got {net!r}")


@dataclass(frozen=True)
class Tgate:
    n: Transistor
    p: Transistor
    bar_a: Rect                 # met1 over both strips, terminal a
    bar_b: Rect                 # met2 across both strips, terminal b
    wells: Rect                 # outer edge of the n-wells (isolated: the ring around the deep n-well)
    box: Rect                   # everything drawn
    dnwell: Rect | None = None
    hole: Rect | None = None    # the isolated p-well


def _tap(cell: tcl.Cell, kind: str, r: Rect) -> Rect:
    """A tap column with licon, li, mcon and met1 over its contact; returns the met1."""
    diff, cut = ("ptap", "ptapc") if kind == "p" else ("ntap", "ntapc")
    cell.paint(diff, r)
    ct = cell.paint(cut, Rect(r.x0 + TAP_ENC, r.y0 + TAP_ENC, r.x1 - TAP_ENC, r.y1 - TAP_ENC))
    cell.paint("li", Rect(ct.x0, ct.y0 - mos.LI_EXT, ct.x1, ct.y1 + mos.LI_EXT))
    cell.paint("mcon", ct)
    return cell.paint("m1", Rect(ct.x0 - mos.M1_ENC, ct.y0 - mos.M1_ENC_DIR,
                                 ct.x1 + mos.M1_ENC, ct.y1 + mos.M1_ENC_DIR))


def via1(cell: tcl.Cell, xc: int, yc: int) -> Rect:
    """via1 centred at (xc, yc) with met1 around it; returns the via."""
    h = VIA1 // 2
    cell.paint("m1", Rect(xc - h, yc - VIA_PAD // 2, xc + h, yc + VIA_PAD // 2))
    return cell.paint("via1", Rect(xc - h, yc - h, xc + h, yc + h))


def draw(cell: tcl.Cell, tg: TransmissionGate, x: int, y: int, a: str, b: str, body: Body) -> Tgate:
    """Draw the gate with its footprint's lower-left corner at (x, y).

    The nFET is on the left, the pFET on the right, each with its gate contact past its outer
    end. Sources (even columns) are terminal a and rise in met1 to a bar over both strips;
    drains are terminal b and drop a via1 each to a met2 bar across the strips, so a block can
    take either terminal up in met2 without crossing the other."""
    if a == b:
        raise ValueError(f"the gate's terminals must differ, got {a!r} twice")
    body.check("body", (a, b))
    tg.check("tg")
    isolated = body.mode == "isolated"
    wn, wp = tech.nm(tg.n.finger_w), tech.nm(tg.p.finger_w)

    # ---- x and y relative to the nFET strip's lower-left corner, shifted at the end -----
    nx, ny = 0, 0
    n_len, p_len = mos.length(tg.n), mos.length(tg.p)
    if isolated:
        tap_h = max(wn, TAP_H)
        tap_y = ny + (wn - tap_h) // 2 // tech.GRID * tech.GRID
        ptap = Rect(nx + n_len + TAP_SPACE, tap_y, nx + n_len + TAP_SPACE + TAP_W, tap_y + tap_h)
        grow = -(-max(0, HOLE_MIN - wn - 2 * NDIFF_NWELL) // (2 * tech.GRID)) * tech.GRID
        hole = Rect(nx - NDIFF_NWELL, min(ny - NDIFF_NWELL - grow, ptap.y0 - PTAP_NWELL), ptap.x1 + PTAP_NWELL,
                    max(ny + wn + NDIFF_NWELL + grow, ptap.y1 + PTAP_NWELL))
        ntap = Rect(hole.x1 + NTAP_NWELL, tap_y, hole.x1 + NTAP_NWELL + TAP_W, tap_y + tap_h)
        px = ntap.x1 + TAP_SPACE
    else:
        px = nx + n_len + NDIFF_NWELL + PDIFF_NWELL
    py = ny + (wn - wp) // 2 // tech.GRID * tech.GRID
    if isolated:
        dnw = Rect(hole.x0 - DNW_HOLE, min(hole.y0 - DNW_HOLE, py - DNW_PDIFF),
                   max(hole.x1 + DNW_HOLE, px + p_len + DNW_PDIFF), max(hole.y1 + DNW_HOLE, py + wp + DNW_PDIFF))
        wells = dnw.grown(DNW_OUT)
        low = wells.x0, wells.y0
    else:
        n_gate_x = nx - mos.PC_OFFSET - mos.PC_PAD_W // 2
        low = n_gate_x, min(ny, py) - mos.POLY_DIFF - mos.BAR // 2 - mos.PAD // 2
    dx, dy = x - low[0], y - low[1]

    # ---- wells ------------------------------------------------------------------------------
    top = max(ny + wn, py + wp) + dy
    bar_a = Rect(nx + dx, top + M1_SPACE, px + p_len + dx, top + M1_SPACE + BAR_A)
    if isolated:
        dnw, wells, hole = dnw.moved(dx, dy), wells.moved(dx, dy), hole.moved(dx, dy)
        cell.paint("dnwell", dnw)
        for r in (Rect(wells.x0, wells.y0, wells.x1, hole.y0), Rect(wells.x0, hole.y1, wells.x1, wells.y1),
                  Rect(wells.x0, hole.y0, hole.x0, hole.y1), Rect(hole.x1, hole.y0, wells.x1, hole.y1)):
            cell.paint("nwell", r)
        cell.paint("pwell", hole)
    else:
        wells = Rect(px - PDIFF_NWELL + dx, py - PDIFF_NWELL + dy, px + p_len + PDIFF_NWELL + dx, bar_a.y1)
        cell.paint("nwell", wells)
        dnw = hole = None

    # ---- transistors and taps ---------------------------------------------------------------
    n = mos.draw(cell, "n", tg.n, nx + dx, ny + dy, side="below", end="left")
    p = mos.draw(cell, "p", tg.p, px + dx, py + dy, side="below", end="right")
    taps: dict[str, list[Rect]] = {a: [], b: []}
    if isolated:
        taps[body.n_body].append(_tap(cell, "p", ptap.moved(dx, dy)))
        taps[body.p_well].append(_tap(cell, "n", ntap.moved(dx, dy)))

    # ---- terminal a: even columns and its taps up to the met1 bar ---------------------------
    cell.paint("m1", bar_a)
    for line in n.columns("s") + p.columns("s") + taps[a]:
        cell.paint("m1", Rect(line.x0, line.y0, line.x1, bar_a.y1))

    # ---- terminal b: via1 from odd columns and its taps to the met2 bar ---------------------
    b_lines = n.columns("d") + p.columns("d") + taps[b]
    # the pFET is centred on the nFET and the taps are at least TAP_H, so the lines share a via row
    yb = tech.mid(max(l.y0 for l in b_lines) + VIA_PAD // 2, min(l.y1 for l in b_lines) - VIA_PAD // 2)
    xs = sorted(tech.mid(l.x0, l.x1) for l in b_lines)
    for xc in xs:
        via1(cell, xc, yb)
    # met2.5's extra enclosure is above and below the vias, so the bar stops at the end vias
    bar_b = cell.paint("m2", Rect(xs[0] - VIA1 // 2, yb - VIA_PAD // 2, xs[-1] + VIA1 // 2, yb + VIA_PAD // 2))

    box = Rect(n.gate[0] - mos.PC_PAD_W // 2, min(n.gate[1], p.gate[1]) - mos.PAD // 2,
               p.gate[0] + mos.PC_PAD_W // 2, bar_a.y1)
    return Tgate(n, p, bar_a, bar_b, wells, box.union(wells), dnw, hole)
