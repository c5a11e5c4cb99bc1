"""One multi-finger MOS transistor: its strip, contact columns, gates and gate contact."""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..magic.tcl import Cell, Rect
from .params import Mos

# Rule values (nm); the names are the kit's rules.
CT = tech.LICON             # licon square (licon.1)
CT_GATE = 55                # diffusion contact to gate (licon.11)
DIFF_ENC = 60               # diffusion around a licon at the strip's ends and sides (licon.5c)
ENDCAP = 130                # poly past diffusion (poly.8)
POLY_DIFF = 75              # poly to diffusion (poly.4)
LI_EXT = 80                 # li past licon on two opposite sides (li.5)
M1_ENC, M1_ENC_DIR = 30, 60  # met1 around mcon (met1.4, met1.5)
PC_ENC, PC_ENC_DIR = 50, 80  # poly around a poly licon (licon.8, licon.8a)
PC_DIFF = 235               # poly licon to p-diffusion (licon.9 + psdm.5a; more than licon.14)

BAR = CT + 2 * PC_ENC       # height of the gate bar and of the poly contact's pad
PC_PAD_W = CT + 2 * PC_ENC_DIR
PC_OFFSET = PC_DIFF + CT // 2   # strip end to the centre of the poly contact
PAD = 290                   # met1 pad on the poly contact (met1.6 area with mcon enclosure)

KINDS = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}


def pitch(l: int) -> int:
    """Column to column: contact, gate and their spacing."""
    return CT + 2 * CT_GATE + l


def length(m: Mos) -> int:
    """Strip length along x for a size (nm)."""
    return 2 * DIFF_ENC + CT + m.fingers * pitch(tech.nm(m.l))


@dataclass(frozen=True)
class Transistor:
    kind: str
    diff: Rect
    contacts: tuple[Rect, ...]      # licon area of each column, left to right
    lines: tuple[Rect, ...]         # met1 over each column
    gates: tuple[Rect, ...]         # poly of each finger over the strip
    bar: Rect                       # poly bar joining the gates
    gate: tuple[int, int]           # centre of the poly contact

    def columns(self, terminal: str) -> list[Rect]:
        """met1 lines of the sources ("s", even columns) or drains ("d", odd columns)."""
        if terminal not in ("s", "d"):
            raise ValueError(f"terminal must be 's' or 'd', got {terminal!r}")
        start = 0 if terminal == "s" else 1
        return list(self.lines[start::2])


def draw(cell: Cell, kind: str, size: Mos, x: int, y: int, side: str = "below", end: str = "left",
         contact: bool = True) -> Transistor:
    """Draw one transistor with its strip's lower-left corner at (x, y).

    Columns alternate source and drain from the left, each a licon with li, mcon and a met1
    line. A poly bar on `side` of the strip ("below" or "above") joins the gates and runs past
    the strip's `end` ("left" or "right") to the gate contact; contact=False leaves the contact
    to the caller, which may join two bars there."""
    if kind not in KINDS:
        raise ValueError(f"kind must be 'n' or 'p', got {kind!r}")
    if side not in ("below", "above"):
        raise ValueError(f"side must be 'below' or 'above', got {side!r}")
    if end not in ("left", "right"):
        raise ValueError(f"end must be 'left' or 'right', got {end!r}")
    diff_layer, cont_layer = KINDS[kind]
    w, l = tech.nm(size.finger_w), tech.nm(size.l)
    diff = cell.paint(diff_layer, Rect(x, y, x + length(size), y + w))

    # columns and fingers
    contacts, lines, gates = [], [], []
    for k in range(size.fingers + 1):
        x0 = x + DIFF_ENC + k * pitch(l)
        ct = cell.paint(cont_layer, Rect(x0, y + DIFF_ENC, x0 + CT, y + w - DIFF_ENC))
        cell.paint("li", Rect(ct.x0, ct.y0 - LI_EXT, ct.x1, ct.y1 + LI_EXT))
        cell.paint("mcon", ct)
        lines.append(cell.paint("m1", Rect(ct.x0 - M1_ENC, ct.y0 - M1_ENC_DIR, ct.x1 + M1_ENC, ct.y1 + M1_ENC_DIR)))
        contacts.append(ct)
        if k < size.fingers:
            gates.append(Rect(x0 + CT + CT_GATE, y, x0 + CT + CT_GATE + l, y + w))

    # gates, bar and poly contact
    yc = y - POLY_DIFF - BAR // 2 if side == "below" else y + w + POLY_DIFF + BAR // 2
    bar_y0, bar_y1 = yc - BAR // 2, yc + BAR // 2
    for g in gates:
        if side == "below":
            cell.paint("poly", Rect(g.x0, bar_y0, g.x1, y + w + ENDCAP))
        else:
            cell.paint("poly", Rect(g.x0, y - ENDCAP, g.x1, bar_y1))
    xc = diff.x0 - PC_OFFSET if end == "left" else diff.x1 + PC_OFFSET
    bar = cell.paint("poly", Rect(min(xc - PC_PAD_W // 2, gates[0].x0), bar_y0,
                                  max(xc + PC_PAD_W // 2, gates[-1].x1), bar_y1))
    if contact:
        poly_contact(cell, xc, yc)
    return Transistor(kind, diff, tuple(contacts), tuple(lines), tuple(gates), bar, (xc, yc))


def poly_contact(cell: Cell, xc: int, yc: int) -> Rect:
    """Poly pad, licon, li, mcon and a met1 pad centred at (xc, yc); returns the met1 pad."""
    h = CT // 2
    cell.paint("poly", Rect(xc - PC_PAD_W // 2, yc - BAR // 2, xc + PC_PAD_W // 2, yc + BAR // 2))
    cell.paint("pc", Rect(xc - h, yc - h, xc + h, yc + h))
    cell.paint("li", Rect(xc - h, yc - h - LI_EXT, xc + h, yc + h + LI_EXT))
    cell.paint("mcon", Rect(xc - h, yc - h, xc + h, yc + h))
    return cell.paint("m1", Rect(xc - PAD // 2, yc - PAD // 2, xc + PAD // 2, yc + PAD // 2))
