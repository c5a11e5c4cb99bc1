"""A closed tap ring around any rectangle: p+ tap on VSS, or n+ tap in an n-well on VDD.

Each side is tap, li and met1 over the ring's whole width, with one row of licon and mcon
cuts along its centre line at the contact pitch.
"""
from __future__ import annotations

from .. import tech
from ..magic.tcl import Cell, Rect

NWELL_ENC = 180         # n-well around n-tap (diff/tap.10)
TAPS = {"p": ("ptap", "ptapc"), "n": ("ntap", "ntapc")}


def sides(inner: Rect, width: int) -> list[Rect]:
    """Bottom, top, left and right pieces of a ring of `width` around `inner`."""
    ri, ro = inner, inner.grown(width)
    return [Rect(ro.x0, ro.y0, ro.x1, ri.y0), Rect(ro.x0, ri.y1, ro.x1, ro.y1),
            Rect(ro.x0, ri.y0, ri.x0, ri.y1), Rect(ri.x1, ri.y0, ro.x1, ri.y1)]


def draw(cell: Cell, inner: Rect, width: int, contact_pitch: int, tap: str = "p") -> Rect:
    """Draw the ring of `width` nm just outside `inner`; returns its outer edge."""
    if tap not in TAPS:
        raise ValueError(f"tap must be 'p' or 'n', got {tap!r}")
    if width < tech.TAP_RING_MIN_W or contact_pitch < tech.TAP_CONTACT_PITCH_MIN:
        raise ValueError(f"a {width} nm ring at a {contact_pitch} nm contact pitch cannot be drawn")
    diff, cut = TAPS[tap]
    pieces = sides(inner, width)
    for s in pieces:
        cell.paint(diff, s)
        cell.paint("li", s)
        cell.paint("m1", s)
    # contacts along the ring's centre line
    for s in pieces:
        horizontal = s.w > s.h
        length = s.w if horizontal else s.h
        # rows start half the ring's width in from each end, so the ends stay within a pitch
        count = max(1, (length - width) // contact_pitch + 1)
        lo0 = s.x0 if horizontal else s.y0
        start = tech.mid(lo0, lo0 + length - (count - 1) * contact_pitch)
        mid = tech.mid(s.y0, s.y1) if horizontal else tech.mid(s.x0, s.x1)
        for k in range(count):
            p = start + k * contact_pitch
            for layer, size in ((cut, tech.LICON), ("mcon", tech.MCON)):
                lo = p - 85
                r = Rect(lo, mid - 85, lo + size, mid + 85) if horizontal else Rect(mid - 85, lo, mid + 85, lo + size)
                cell.paint(layer, r)
    if tap == "n":
        for s in sides(inner.grown(-NWELL_ENC), width + 2 * NWELL_ENC):
            cell.paint("nwell", s)
    return inner.grown(width)
