"""A CMOS inverter that drives switch gates: the nFET strip below, the pFET strip above."""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..magic.tcl import Cell, Rect
from . import mos
from .mos import Transistor
from .params import DescriptionError, Mos

NDIFF_NWELL = 340           # n-diffusion to n-well (diff/tap.9)
PDIFF_NWELL = 180           # n-well around p-diffusion (diff/tap.8)
GAP_MIN = NDIFF_NWELL + PDIFF_NWELL


@dataclass(frozen=True)
class Inverter:
    n: Transistor
    p: Transistor
    gate: Rect                  # met1 pad on the input's poly contact
    out: tuple[Rect, ...]       # met1 drain lines, nFET to pFET
    nwell: Rect


def check(n: Mos, p: Mos, n_name: str = "n", p_name: str = "p") -> None:
    """Sizes the kit can make, and strips that share their columns."""
    n.check(n_name, tech.NFET_MIN_W, tech.NFET_MIN_L)
    p.check(p_name, tech.PFET_MIN_W, tech.PFET_MIN_L)
    if p.fingers != n.fingers:
        raise DescriptionError(f"{p_name}.fingers", f"must equal the nFET's {n.fingers}, got {p.fingers}")
    if tech.nm(p.l) != tech.nm(n.l):
        raise DescriptionError(f"{p_name}.l", f"must equal the nFET's {n.l} um, got {p.l}")


def draw(cell: Cell, n: Mos, p: Mos, x: int, y_n: int, y_p_top: int, gate_y: int | None = None) -> Inverter:
    """The nFET strip from (x, y_n) up, the pFET strip from (x, y_p_top) down, the input's
    contact at gate_y (the middle of the gap if None).

    Both strips share their columns, so each drain column is one met1 line through the gap.
    The source lines stay at their contacts for the row to take to its rails, and the pFET's
    n-well is the row's to tap."""
    check(n, p)
    wn, wp = tech.nm(n.finger_w), tech.nm(p.finger_w)
    gap = y_p_top - wp - (y_n + wn)
    if gap < GAP_MIN:
        raise ValueError(f"{gap} nm between the strips is under {GAP_MIN} nm (n-well to both diffusions)")
    nt = mos.draw(cell, "n", n, x, y_n, side="above", end="left", contact=False)
    pt = mos.draw(cell, "p", p, x, y_p_top - wp, side="below", end="left", contact=False)

    # input: a poly strip joining both bars past the left end, its contact in the middle of the gap
    xc = nt.gate[0]
    cell.paint("poly", Rect(xc - mos.PC_PAD_W // 2, nt.bar.y0, xc + mos.PC_PAD_W // 2, pt.bar.y1))
    yc = tech.mid(nt.diff.y1, pt.diff.y0) if gate_y is None else gate_y
    if not nt.diff.y1 + mos.PAD // 2 <= yc <= pt.diff.y0 - mos.PAD // 2:
        raise ValueError(f"the input contact at y = {yc} nm is outside the gap")
    gate = mos.poly_contact(cell, xc, yc)

    # output: drain lines as wide as a via1, so that a via on one leaves no notch beside the
    # input's met1 bar; several are joined in the gap
    h = tech.VIA1 // 2
    out = tuple(cell.paint("m1", Rect(tech.mid(ln.x0, ln.x1) - h, ln.y0, tech.mid(ln.x0, ln.x1) + h, lp.y1))
                for ln, lp in zip(nt.columns("d"), pt.columns("d")))
    if len(out) > 1:
        cell.paint("m1", Rect(out[0].x0, yc - mos.PAD // 2, out[-1].x1, yc + mos.PAD // 2))
    nwell = cell.paint("nwell", pt.diff.grown(PDIFF_NWELL))
    return Inverter(nt, pt, gate, out, nwell)
