"""The MIM unit: one cap_mim_m3_1 square in a pitch window, the same drawing at every position.

  - capm square centred in the window, mimcc inside it, met4 top plate;
  - met3 bottom plate, in one of two forms: "pads", capm grown by tech.BOT_MARGIN with a via2
    in each lower corner of its margin (outside capm by capm.8) down to a met2 pad, for a
    router that takes each unit's plate out on its own; or "inset", the window less half the
    plate spacing on every side, which the array joins into one plate per capacitor;
  - optional met4 VSS shield: the window minus the top plate grown by the wide-metal spacing,
    so the shields of neighbouring windows merge into one VSS mesh over every channel.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import tech
from ..magic.tcl import Cell, Rect

BRIDGE_H = 1000        # dummy tie bridge height
PLATES = ("pads", "inset")


def half(v: int) -> int:
    if v % (2 * tech.GRID):
        raise ValueError(f"{v} nm cannot be halved on the grid")
    return v // 2


def side_for(cap_ff: float) -> int:
    """Side of a square capm (nm, on a 10 nm grid so it centres on the 5 nm grid) whose model
    capacitance C = ca (w + dw) (l + dw) at the kit's nominal parameters is cap_ff."""
    side_um = math.sqrt(cap_ff / tech.MIM_CA_FF_UM2) - tech.MIM_DW_UM
    return int(round(side_um * 100)) * 10 if side_um > 0 else 0


def nominal_ff(side: int) -> float:
    """The kit's nominal model capacitance of a drawn square of side nm."""
    s = side / 1000 + tech.MIM_DW_UM
    return tech.MIM_CA_FF_UM2 * s * s


@dataclass(frozen=True)
class UnitCap:
    """A unit window: capm side and pitch in nm, the shield, the bottom plate's form."""

    side: int
    pitch: int
    shield: bool = True
    plate: str = "pads"

    def __post_init__(self):
        if self.plate not in PLATES:
            raise ValueError(f"plate must be one of {PLATES}, got {self.plate!r}")
        if self.side < tech.CAPM_MIN_W:
            raise ValueError(f"a {self.side} nm capm is under capm.1 ({tech.CAPM_MIN_W} nm)")
        if self.pitch < self.least_pitch():
            raise ValueError(f"a {self.pitch} nm pitch does not hold a {self.side} nm {self.plate} unit; "
                             f"it needs {self.least_pitch()} nm")

    def least_pitch(self) -> int:
        """The window that holds the plate and the plate spacing: the via2 margin for "pads",
        the capm enclosure for "inset"."""
        margin = tech.BOT_MARGIN if self.plate == "pads" else tech.CAPM_M3_ENC
        return self.side + 2 * margin + tech.BOT_PLATE_SPACE


class UnitGeometry:
    """Shapes of one window, lower-left corner at the origin."""

    def __init__(self, u: UnitCap):
        self.u = u
        P, a = u.pitch, u.side
        off = half(P - a)
        self.capm = Rect(off, off, off + a, off + a)
        self.plate = self.capm.grown(tech.BOT_MARGIN) if u.plate == "pads" else \
            Rect(0, 0, P, P).grown(-half(tech.BOT_PLATE_SPACE))
        self.mimcc = self.capm.grown(-tech.CAPM_VIA3_ENC)
        self.top = self.mimcc.grown(tech.CAPM_TOP_M4_ENC)
        self.shield_hole = self.top.grown(tech.M4_WIDE_SPACE)
        c = half(P)
        v2 = tech.VIA2
        y1 = self.capm.y0 - tech.CAPM_VIA2_SPACE
        x1 = self.capm.x0 - tech.CAPM_VIA2_SPACE
        self.via2_left = Rect(x1 - v2, y1 - v2, x1, y1)
        self.via2_right = Rect(P - x1, y1 - v2, P - x1 + v2, y1)
        v4 = tech.VIA4
        self.via4 = Rect(c - half(v4), c - half(v4), c + half(v4), c + half(v4))
        # dummy ties on the left side of the window
        self.bridge = Rect(self.shield_hole.x0, c - half(BRIDGE_H), self.top.x0 + 200, c + half(BRIDGE_H))
        v3 = tech.VIA3
        x1 = self.capm.x0 - 80            # Magic: via3 area 0.08 from capm; its cut then 0.14 (capm.5)
        self.dummy_via3 = Rect(x1 - v3, c - half(v3), x1, c + half(v3))


def unit_cell(name: str, u: UnitCap) -> Cell:
    g = UnitGeometry(u)
    cell = Cell(name)
    P = u.pitch
    cell.paint("m3", g.plate)
    cell.paint("capm", g.capm)
    cell.paint("capmc", g.mimcc)
    cell.paint("m4", g.top)
    if u.plate == "pads":
        # met2 encloses each cut by 0.085 above and below only, to leave the channel its width
        for pad in (g.via2_left, g.via2_right):
            cell.paint("via2", pad)
            cell.paint("m2", Rect(pad.x0, pad.y0 - 45, pad.x1, pad.y1 + 45))
    if u.shield:
        h = g.shield_hole
        for r in (Rect(0, 0, P, h.y0), Rect(0, h.y1, P, P), Rect(0, h.y0, h.x0, h.y1), Rect(h.x1, h.y0, P, h.y1)):
            cell.paint("m4", r)
    return cell
