"""The 2:1 switched-capacitor converter that makes the mid-rail VMID = VDD/2.

In PH1 the flying capacitor Cfly (top CT, bottom CB) sits between VDD and VMID through S1
and S2; in PH2 between VMID and VSS through S3 and S4. Cout holds VMID against VSS. Both
capacitors are single capacitors made of MIM units on one grid inside one guard ring, Cfly's
columns on the left and Cout's on the right, with no dummies: no ratio of theirs enters a
row, so the DAC's matching rules (dummy ring, common centroid, matched routes) do not bind
them. The switch row under the grid comes from rimtile.blocks.sc2to1_switch.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, fields

from .. import circuit as circuits, tech
from ..circuit import Circuit, Device
from ..magic.tcl import Cell, Rect
from ..primitives import cap_array, guard_ring, unit_cap
from ..primitives.cap_array import ArrayGeometry, CapArray
from ..primitives.params import DescriptionError, GuardRing, Mos, TransmissionGate, number, on_grid
from ..primitives.unit_cap import UnitCap, side_for

PHASES = ("PH1", "PH2")
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("PH1", "in"), ("PH2", "in"), ("VMID", "inout")]
CAPS_PORTS = [("CT", "inout"), ("CB", "inout"), ("VMID", "inout"), ("VSS", "inout")]
CFLY, COUT = 0, 1


@dataclass(frozen=True)
class Phases:
    """The clock that turns each switch on (S1 and S2 in PH1, S3 and S4 in PH2)."""

    s1: str = "PH1"
    s2: str = "PH1"
    s3: str = "PH2"
    s4: str = "PH2"

    def check(self, name: str) -> None:
        for f in fields(self):
            if getattr(self, f.name) not in PHASES:
                raise DescriptionError(f"{name}.{f.name}", f"must be PH1 or PH2, got {getattr(self, f.name)!r}")


@dataclass(frozen=True)
class Inverters:
    """The two inverters of each clock's driver: PHx -> PHxB (first), PHxB -> PHxD (second)."""

    first_n: Mos
    first_p: Mos
    second_n: Mos
    second_p: Mos

    def check(self, name: str) -> None:
        for f in fields(self):
            kind = f.name.split("_")[1]
            getattr(self, f.name).check(f"{name}.{f.name}", tech.NFET_MIN_W if kind == "n" else tech.PFET_MIN_W,
                                        tech.NFET_MIN_L)


@dataclass(frozen=True)
class Converter:
    """A series-parallel 2:1 converter (the default is designs/sc2to1.py)."""

    name: str
    unit_cap: float             # fF per MIM unit
    cfly: int                   # units of the flying capacitor
    cout: int                   # units of the output capacitor
    rows: int                   # unit rows of the grid; each capacitor fills whole columns
    s1: Mos                     # pFET, VDD to CT
    s2: TransmissionGate        # CB to VMID, nFET in an isolated p-well
    s3: TransmissionGate        # CT to VMID, nFET in an isolated p-well
    s4: Mos                     # nFET, CB to VSS
    driver: Inverters
    guard_ring: GuardRing
    phases: Phases = Phases()
    pitch: float | None = None  # unit pitch, um; None takes the least that can be drawn

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise DescriptionError("name", f"must be a cell name (letters, digits, _), got {self.name!r}")
        number("unit_cap", self.unit_cap)
        for name in ("cfly", "cout", "rows"):
            number(name, getattr(self, name), integer=True)
        for name in ("cfly", "cout"):
            if getattr(self, name) % self.rows:
                raise DescriptionError(name, f"{getattr(self, name)} units do not fill whole columns of "
                                             f"{self.rows} rows")
        if side_for(self.unit_cap) < tech.UNIT_SIDE_MIN:
            raise DescriptionError("unit_cap", f"{self.unit_cap} fF is too small to draw with a via4 on its top plate")
        parts = {"s1": Mos, "s2": TransmissionGate, "s3": TransmissionGate, "s4": Mos, "driver": Inverters,
                 "guard_ring": GuardRing, "phases": Phases}
        for name, kind in parts.items():
            if not isinstance(getattr(self, name), kind):
                raise DescriptionError(name, f"must be a {kind.__name__}, got {type(getattr(self, name)).__name__}")
        self.s1.check("s1", tech.PFET_MIN_W, tech.PFET_MIN_L)
        self.s4.check("s4", tech.NFET_MIN_W, tech.NFET_MIN_L)
        for name in ("s2", "s3", "driver", "guard_ring", "phases"):
            getattr(self, name).check(name)
        least = UnitCap(side_for(self.unit_cap), 10 ** 6, shield=False, plate="inset").least_pitch()
        if self.pitch is None:
            object.__setattr__(self, "pitch", least / 1000)
            return
        number("pitch", self.pitch)
        on_grid("pitch", self.pitch, 2 * tech.GRID)
        if tech.nm(self.pitch) < least:
            raise DescriptionError("pitch", f"{self.pitch} um does not hold a {side_for(self.unit_cap) / 1000:.2f} um "
                                            f"unit with its plate spacing; the least pitch is {least / 1000:g} um")

    # ---- derived -------------------------------------------------------------------
    @property
    def columns(self) -> tuple[int, int]:
        return self.cfly // self.rows, self.cout // self.rows

    def unit_params(self) -> UnitCap:
        return UnitCap(side_for(self.unit_cap), tech.nm(self.pitch), shield=False, plate="inset")

    def array_params(self) -> CapArray:
        fly, out = self.columns
        core = tuple(tuple([CFLY] * fly + [COUT] * out) for _ in range(self.rows))
        return CapArray(self.unit_params(), core, 0, tech.nm(self.guard_ring.width), bar="below")

    @classmethod
    def from_dict(cls, data) -> "Converter":
        nested = {"s1": Mos, "s4": Mos, "guard_ring": GuardRing, "phases": Phases}
        kwargs = dict(data)
        for key, kind in nested.items():
            if key in kwargs:
                kwargs[key] = kind(**kwargs[key])
        for key in ("s2", "s3"):
            if key in kwargs:
                kwargs[key] = TransmissionGate(Mos(**kwargs[key]["n"]), Mos(**kwargs[key]["p"]))
        if "driver" in kwargs:
            kwargs["driver"] = Inverters(**{k: Mos(**v) for k, v in kwargs["driver"].items()})
        return cls(**kwargs)


def as_dict(c: Converter) -> dict:
    return dataclasses.asdict(c)


# ---- circuits ---------------------------------------------------------------------------

def caps_circuit(c: Converter) -> Circuit:
    """Cfly's units between CT and CB, Cout's between VMID and VSS (top plates first)."""
    circuit = Circuit(f"{c.name}_caps", list(CAPS_PORTS))
    side = circuits._fmt(side_for(c.unit_cap) / 1000)
    params = (("W", side), ("L", side), ("MF", "1"))
    for k in range(c.cfly):
        circuit.devices.append(Device(f"CFLY{k}", "cap_mim_m3_1", (("c0", "CT"), ("c1", "CB")), params))
    for k in range(c.cout):
        circuit.devices.append(Device(f"COUT{k}", "cap_mim_m3_1", (("c0", "VMID"), ("c1", "VSS")), params))
    return circuit


# ---- layout -----------------------------------------------------------------------------

STACK = 600             # met3 pad of a via2 + via1 stack to the ring


def unit_cell(c: Converter) -> Cell:
    return unit_cap.unit_cell(f"{c.name}_unit", c.unit_params())


def caps_cell(c: Converter, unit: Cell) -> Cell:
    """Both capacitors on one grid in one guard ring. Cfly's bottom plate leaves as a met3 tab
    under the grid (CB); Cout's bottom plate is tied to the ring (VSS) on the right."""
    g = ArrayGeometry(c.array_params())
    cell = Cell(f"{c.name}_caps")
    cap_array.draw_units(cell, g, unit)
    cap_array.draw_top(cell, g, "CT", port=1, element=CFLY)
    fly = cap_array.plate(g, CFLY)
    out = cap_array.plate(g, COUT)
    cell.paint("m3", fly)
    ro = g.ring_out
    cell.paint("m3", Rect(out.x0, out.y0, ro.x1, out.y1))
    ring = guard_ring.draw(cell, g.ring_in, g.ring_w, tech.nm(c.guard_ring.contact_pitch))

    # CB: a met3 tab from Cfly's plate down past the ring and the bars
    ct_bar, _, ct_pad = g.top_bar(g.columns(CFLY))
    tab = Rect(fly.x0, ct_bar.y0 - 2000, fly.x0 + 3000, fly.y0 + 1000)
    cell.paint("m3", tab)
    cell.label("CB", "m3", Rect(tab.x0, tab.y0, tab.x1, tab.y0 + 1000), port=2)

    cap_array.draw_top(cell, g, "VMID", port=3, element=COUT)

    # Cout's plate to the ring's right side: via2 and via1 stacks down to its met1
    xc = tech.mid(g.ring_in.x1, ro.x1)
    for gr in range(g.rows):
        yc = gr * g.P + g.P // 2
        for layer, size in (("via2", tech.VIA2), ("m2", STACK), ("via1", tech.VIA1)):
            cell.paint(layer, Rect(xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2))
    cell.label("VSS", "m1", Rect(ring.x0, ring.y0, ring.x1, ring.y0 + g.ring_w), port=4)
    return cell
