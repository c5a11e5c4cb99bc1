"""The typed description of a switched-capacitor array block.

One frozen dataclass tree holds everything the generators need: element counts, the unit
capacitor and its split into sub-units, the common-centroid placement, switch and driver
sizes, and the guard-ring and dummy-ring options. Every generator (Magic layout, xschem
schematic) reads this description and nothing else, so the views cannot drift apart.

Lengths are in micrometres, capacitance in femtofarads. Validation runs when an object is
made and raises DescriptionError whose message starts with the dotted name of the field.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field, fields
from typing import Any, Mapping

from . import tech
from .primitives.cap_array import ArrayGeometry, CapArray
from .primitives.params import DescriptionError, Driver, GuardRing, Mos, TransmissionGate, from_table, number, on_grid
from .primitives.router import RouteError, Router, Row, RowError
from .primitives.switch_row import SwitchGeometry
from .primitives.unit_cap import UnitCap, nominal_ff, side_for

__all__ = ["Description", "DescriptionError", "Driver", "GuardRing", "Mos", "Switch", "TransmissionGate",
           "as_dict", "check_elements", "drawable_units"]


PITCH_SEARCH_STEPS = 1000      # 10 nm steps above the plate's own pitch, 10 um in all


def check_elements(levels: int, units: int, osr: int) -> str:
    """Element count and OSR against the reference paper's section IV (equations 4 and 6).

    With N = levels - 1 and k = units - N extra elements, k = 0 is the conventional DWA
    (no bound, tones not moved). With k >= 1 the DC tones move to fs/(N + k) for odd levels,
    so OSR > (N + k)/2, and to fs/(2(N + k)) for even levels, so OSR > N + k. Returns what
    kind of DWA the counts give; raises DescriptionError on counts the DAC cannot use.
    """
    number("levels", levels, integer=True)
    number("units", units, integer=True)
    number("osr", osr, integer=True)
    n = levels - 1
    if units < n:
        raise DescriptionError("units", f"{units} units cannot make {levels} levels: the largest code, {n}, "
                               f"would select an element twice (units >= levels - 1 = {n})")
    k = units - n
    if k == 0:
        return f"conventional DWA (k = 0, {units} units for {levels} levels)"
    if levels % 2:
        if not 2 * osr > units:
            raise DescriptionError("osr", f"{osr} is not above (N + k)/2 = {units / 2:g}, the bound for "
                                   f"{levels} levels on {units} units (odd levels: tones at fs/{units})")
    elif not osr > units:
        raise DescriptionError("osr", f"{osr} is not above N + k = {units}, the bound for {levels} levels on "
                               f"{units} units (even levels: tones at fs/{2 * units})")
    return f"DWA with {k} extra unit element{'s' if k > 1 else ''} (k = {k}, {units} units for {levels} levels)"


def drawable_units(levels: int, count: int = 3) -> list[int]:
    """The least `count` unit counts of at least levels - 1 whose four sub-units fill an even
    square core (q x q units make a 2q x 2q core)."""
    q = math.isqrt(max(levels - 1, 1) - 1) + 1
    return [(q + k) ** 2 for k in range(count)]


@dataclass(frozen=True)
class Switch:
    """The reference switch pair of one element: TGP to VREFP and TGN to VREFN."""

    tgp: TransmissionGate
    tgn: TransmissionGate

    def check(self, name: str) -> None:
        self.tgp.check(f"{name}.tgp")
        self.tgn.check(f"{name}.tgn")


@dataclass(frozen=True)
class Description:
    """A matched switched-capacitor array block (the default design is designs/scdac9.py)."""

    name: str
    levels: int                 # quantiser levels
    units: int                  # unit elements, N + k
    osr: int                    # oversampling ratio of the modulator it serves
    unit_cap: float             # fF per unit element (all its sub-units)
    split: int                  # sub-units per unit element
    placement: tuple            # quadrant map: placement[r][c] is the element at core (r, c)
    switch: Switch
    driver: Driver
    guard_ring: GuardRing
    dummy_rings: int = 1        # full rings of dummy units around the core
    pitch: float | None = None  # unit-cell pitch, um; None takes the least that can be drawn

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise DescriptionError("name", f"must be a cell name (letters, digits, _), got {self.name!r}")
        number("levels", self.levels, integer=True)
        number("units", self.units, integer=True)
        number("osr", self.osr, integer=True)
        number("unit_cap", self.unit_cap)
        number("split", self.split, integer=True)
        if self.levels < 2:
            raise DescriptionError("levels", f"needs at least 2 levels, got {self.levels}")
        check_elements(self.levels, self.units, self.osr)
        if self.split != 4:
            raise DescriptionError("split", f"must be 4 (one sub-unit per quadrant), got {self.split}")
        number("dummy_rings", self.dummy_rings, integer=True)
        if self.cap_side_nm < tech.UNIT_SIDE_MIN:
            # the least unit_cap whose side rounds to UNIT_SIDE_MIN
            side = (tech.UNIT_SIDE_MIN - 5) / 1000 + tech.MIM_DW_UM
            least = math.ceil(self.split * tech.MIM_CA_FF_UM2 * side * side * 10) / 10
            raise DescriptionError(
                "unit_cap", f"{self.unit_cap} fF in {self.split} sub-units is too small to draw: a sub-unit "
                f"would be {self.cap_side_nm / 1000:.3f} um wide, under the {tech.UNIT_SIDE_MIN / 1000} um that the "
                f"top plate's via4 needs; the least unit_cap that can be drawn is {least:g} fF")
        self._check_placement()
        for name in ("switch", "driver", "guard_ring"):
            part = getattr(self, name)
            expected = {"switch": Switch, "driver": Driver, "guard_ring": GuardRing}[name]
            if not isinstance(part, expected):
                raise DescriptionError(name, f"must be a {expected.__name__}, got {type(part).__name__}")
            part.check(name)
        if self.pitch is None:
            object.__setattr__(self, "pitch", self.least_pitch())
            return
        number("pitch", self.pitch)
        on_grid("pitch", self.pitch, 2 * tech.GRID)
        problem = self._pitch_problem(tech.nm(self.pitch))
        if problem:
            least = self.least_pitch()
            above = f", and the next above {self.pitch:g} um is {self.least_pitch(tech.nm(self.pitch)):g} um" \
                if least < self.pitch else ""
            raise DescriptionError("pitch", f"{self.pitch} um {problem}; the least pitch that can be drawn is "
                                            f"{least:g} um{above}")

    def _pitch_problem(self, pitch_nm: int) -> str | None:
        """Why a pitch cannot be drawn, or None: the plate, then the column's wires, then the
        switch row's drops."""
        need = self.cap_side_nm + 2 * tech.BOT_MARGIN + tech.BOT_PLATE_SPACE
        if pitch_nm < need:
            return (f"does not hold a {self.cap_side_nm / 1000:.3f} um sub-unit: it needs {need / 1000:.3f} um "
                    "(plate margin and plate spacing)")
        channel = pitch_nm - self.cap_side_nm - 2 * (tech.CAPM_VIA2_SPACE + tech.VIA2)
        slots = (self.core_side - 1) * tech.ROUTE_SLOT + tech.ROUTE_WIRE + 2 * tech.M2[1]
        if channel < slots:
            return (f"leaves a {channel / 1000:.3f} um channel between the via2 pads, and the {self.core_side} "
                    f"BOT wires of a core column need {slots / 1000:.3f} um")
        try:
            self._unchecked(pitch=pitch_nm / 1000).router()
        except RowError as e:
            return f"puts the channels where the switch row's drops cannot clear them ({e})"
        except RouteError as e:
            return f"cannot be routed ({e})"
        return None

    def _unchecked(self, **changes) -> "Description":
        """A copy with some fields changed and no validation, for probing the generators."""
        probe = object.__new__(Description)
        for f in fields(self):
            object.__setattr__(probe, f.name, changes.get(f.name, getattr(self, f.name)))
        return probe

    def least_pitch(self, above_nm: int = 0) -> float:
        """The least pitch (um, on the 10 nm grid, above above_nm if given) that holds the plate and
        the column's wires and lets the switch row's drops clear the channels."""
        step = 2 * tech.GRID
        start = max(self.cap_side_nm + 2 * tech.BOT_MARGIN + tech.BOT_PLATE_SPACE, above_nm)
        start = -(-start // step) * step
        for k in range(PITCH_SEARCH_STEPS):
            if self._pitch_problem(start + k * step) is None:
                return (start + k * step) / 1000
        raise DescriptionError("pitch", f"no pitch from {start / 1000:g} to {(start + PITCH_SEARCH_STEPS * step) / 1000:g} "
                                        "um can be drawn for this description")

    def _check_placement(self) -> None:
        cells = self.units * self.split
        side = math.isqrt(cells)
        if side * side != cells or side % 2:
            drawable = drawable_units(self.levels)
            raise DescriptionError("units", f"{self.units} units x {self.split} sub-units do not fill an even square "
                                            f"core; the counts that can be drawn for {self.levels} levels are "
                                            f"{', '.join(map(str, drawable))} (square numbers of at least "
                                            f"levels - 1 = {self.levels - 1})")
        q = side // 2
        rows = self.placement
        if not isinstance(rows, (tuple, list)) or len(rows) != q or any(
                not isinstance(r, (tuple, list)) or len(r) != q for r in rows):
            raise DescriptionError("placement", f"must be {q} rows of {q} elements (the core's quadrant)")
        flat = [e for r in rows for e in r]
        if any(isinstance(e, bool) or not isinstance(e, int) for e in flat):
            raise DescriptionError("placement", f"must hold element numbers, got {flat!r}")
        if sorted(flat) != list(range(self.units)):
            raise DescriptionError("placement", f"must name each element 0..{self.units - 1} once, got {flat!r}")

    # ---- derived figures -------------------------------------------------------------
    @property
    def dwa_kind(self) -> str:
        return check_elements(self.levels, self.units, self.osr)

    @property
    def sub_cap(self) -> float:
        """fF per sub-unit."""
        return self.unit_cap / self.split

    @property
    def cap_side_nm(self) -> int:
        """Side of a square sub-unit (nm, on a 10 nm grid so it centres on the 5 nm grid):
        the kit's model gives C = ca * (w + dw) * (l + dw) at its nominal parameters."""
        return side_for(self.sub_cap)

    @property
    def core_side(self) -> int:
        return math.isqrt(self.units * self.split)

    @property
    def grid_side(self) -> int:
        return self.core_side + 2 * self.dummy_rings

    def element_at(self, r: int, c: int) -> int:
        """Element at core position (r, c): the quadrant map mirrored in both axes."""
        n, q = self.core_side, self.core_side // 2
        rr = r if r < q else n - 1 - r
        cc = c if c < q else n - 1 - c
        return self.placement[rr][cc]

    def positions(self, element: int) -> list[tuple[int, int]]:
        n = self.core_side
        return [(r, c) for r in range(n) for c in range(n) if self.element_at(r, c) == element]

    def nominal_sub_cap_ff(self) -> float:
        """The kit's nominal model capacitance of the drawn sub-unit."""
        return nominal_ff(self.cap_side_nm)

    def top_reset_level(self, vrefp: float, vrefn: float, vcm: float) -> float:
        """TOP's level while PH1 resets the array (the integrator's top-plate switch).

        A differential DAC of two slices (P at code k, N at code levels-1-k) selects
        levels-1 units in all, so each side delivers on average (levels-1)/2 units of
        charge (VREFP - VREFN) Cu per cycle in common mode, which no output common-mode
        loop removes. With TOP reset to V0 in PH1 and at the virtual ground Vx in PH2, a
        side's charge is Cu [k (VREFP - VREFN) + units (V0 - Vx)]; its common-mode part is
        zero at Vx = vcm when V0 = vcm - (levels-1)/(2 units) (VREFP - VREFN).
        TOP's other capacitance Cp, reset to the same level, is left out: Vx then settles
        (levels-1)/(2 units) (VREFP - VREFN) Cp / (units Cu + Cp) below vcm, 22 to 29 mV
        for the array's extracted 127 fF (report "Common-mode case of the slice pair";
        second review of the plan, case 1).
        """
        return vcm - (self.levels - 1) / (2 * self.units) * (vrefp - vrefn)

    # ---- the primitives' parameters --------------------------------------------------
    def unit_params(self) -> UnitCap:
        return UnitCap(side=self.cap_side_nm, pitch=tech.nm(self.pitch), shield=True, plate="pads")

    def array_params(self) -> CapArray:
        n = self.core_side
        core = tuple(tuple(self.element_at(r, c) for c in range(n)) for r in range(n))
        return CapArray(self.unit_params(), core, self.dummy_rings, tech.nm(self.guard_ring.width), bar="above")

    def switch_geometry(self) -> SwitchGeometry:
        return SwitchGeometry(self.switch.tgp, self.switch.tgn, self.driver, tech.nm(self.pitch))

    def router(self) -> Router:
        sg = self.switch_geometry()
        return Router(ArrayGeometry(self.array_params()), Row(sg.width, sg.bot_col.c, sg.height))

    # ---- plain data ------------------------------------------------------------------
    @classmethod
    def from_dict(cls, data: Mapping[str, Any]) -> "Description":
        """Build from plain data (a TOML or JSON table); missing and unknown fields are errors."""
        return from_table(cls, data, "", _NESTED, _placement)


_NESTED = {
    ("Description", "switch"): Switch,
    ("Description", "driver"): Driver,
    ("Description", "guard_ring"): GuardRing,
    ("Switch", "tgp"): TransmissionGate,
    ("Switch", "tgn"): TransmissionGate,
    ("TransmissionGate", "n"): Mos,
    ("TransmissionGate", "p"): Mos,
    ("Driver", "inv_n"): Mos,
    ("Driver", "inv_p"): Mos,
    ("Driver", "nand_n"): Mos,
    ("Driver", "nand_p"): Mos,
}


def _placement(name: str, value):
    if name == "placement" and isinstance(value, list):
        return tuple(tuple(r) if isinstance(r, list) else r for r in value)
    return value


def as_dict(desc) -> dict:
    return dataclasses.asdict(desc)
