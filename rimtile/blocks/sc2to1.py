"""The 2:1 switched-capacitor converter that makes the mid-rail VMID = VDD/2.

In PH1 the flying capacitor Cfly (CT to CB) sits between VDD and VMID through S1 and S2; in
PH2 between VMID and VSS through S3 and S4. Cout holds VMID against VSS. Both capacitors are
single capacitors made of MIM units on one grid inside one guard ring, Cfly's columns on the
left and Cout's on the right, with no dummies: no ratio of theirs enters a row, so the DAC's
matching rules (dummy ring, common centroid, matched routes) do not bind them. A capacitor
whose units do not fill its last column leaves the top of that column empty. The switch
row under the grid comes from rimtile.blocks.sc2to1_switch.

Cfly's met3 bottom plate is on CT and its top plate on CB; Cout's bottom plate is on VSS,
so its plate capacitance to the substrate never swings.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, fields
from typing import Mapping

from .. import tech
from ..circuit import Circuit, Device, _fmt
from ..magic.tcl import Cell, Rect
from ..primitives import cap_array, guard_ring, unit_cap
from ..primitives.cap_array import EMPTY, ArrayGeometry, CapArray
from ..primitives.params import DescriptionError, GuardRing, Mos, TransmissionGate, from_table, number, on_grid
from ..primitives.unit_cap import UnitCap, side_for
from . import sc2to1_switch

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("PH1", "in"), ("PH2", "in"), ("VMID", "inout")]
CAPS_PORTS = [("CT", "inout"), ("CB", "inout"), ("VMID", "inout"), ("VSS", "inout")]
CFLY, COUT = 0, 1
NO_PHASES = ("is not a field of Converter: which clock drives each switch is the converter's topology, drawn "
             "by its switch row (S1 and S2 in PH1, S3 and S4 in PH2)")


def Phases(*args, **kwargs):
    """Older design files named each switch's clock; the topology fixes it now."""
    raise DescriptionError("phases", NO_PHASES)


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
    pitch: float | None = None  # unit pitch, um; None takes the least that can be drawn

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise DescriptionError("name", f"must be a cell name (letters, digits, _), got {self.name!r}")
        number("unit_cap", self.unit_cap)
        for name in ("cfly", "cout", "rows"):
            number(name, getattr(self, name), integer=True)
        if side_for(self.unit_cap) < tech.UNIT_SIDE_MIN:
            raise DescriptionError("unit_cap", f"{self.unit_cap} fF is too small to draw with a via4 on its top plate")
        parts = {"s1": Mos, "s2": TransmissionGate, "s3": TransmissionGate, "s4": Mos, "driver": Inverters,
                 "guard_ring": GuardRing}
        for name, kind in parts.items():
            if not isinstance(getattr(self, name), kind):
                raise DescriptionError(name, f"must be a {kind.__name__}, got {type(getattr(self, name)).__name__}")
        self.s1.check("s1", tech.PFET_MIN_W, tech.PFET_MIN_L)
        self.s4.check("s4", tech.NFET_MIN_W, tech.NFET_MIN_L)
        for name in ("s2", "s3", "driver", "guard_ring"):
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
        return -(-self.cfly // self.rows), -(-self.cout // self.rows)

    def unit_params(self) -> UnitCap:
        return UnitCap(side_for(self.unit_cap), tech.nm(self.pitch), shield=False, plate="inset")

    def array_params(self) -> CapArray:
        fly, out = self.columns

        def column(element: int, count: int, k: int) -> list[int]:
            return [element if k * self.rows + r < count else EMPTY for r in range(self.rows)]
        cols = [column(CFLY, self.cfly, k) for k in range(fly)] + [column(COUT, self.cout, k) for k in range(out)]
        core = tuple(tuple(col[r] for col in cols) for r in range(self.rows))
        return CapArray(self.unit_params(), core, 0, tech.nm(self.guard_ring.width), bar="below")

    @classmethod
    def from_dict(cls, data) -> "Converter":
        """Build from plain data (a TOML or JSON table); a missing, unknown or malformed field
        is an error that names it."""
        if isinstance(data, Mapping) and "phases" in data:
            raise DescriptionError("phases", NO_PHASES)
        return from_table(cls, data, "", _NESTED)


_NESTED = {("Converter", "s1"): Mos, ("Converter", "s4"): Mos, ("Converter", "s2"): TransmissionGate,
           ("Converter", "s3"): TransmissionGate, ("Converter", "driver"): Inverters,
           ("Converter", "guard_ring"): GuardRing,
           ("TransmissionGate", "n"): Mos, ("TransmissionGate", "p"): Mos,
           **{("Inverters", f.name): Mos for f in fields(Inverters)}}


def as_dict(c: Converter) -> dict:
    return dataclasses.asdict(c)


# ---- circuits ---------------------------------------------------------------------------

def caps_circuit(c: Converter) -> Circuit:
    """Cfly's units between CB (top plate, first) and CT, Cout's between VMID and VSS."""
    circuit = Circuit(f"{c.name}_caps", list(CAPS_PORTS))
    side = _fmt(side_for(c.unit_cap) / 1000)
    params = (("W", side), ("L", side), ("MF", "1"))
    for k in range(c.cfly):
        circuit.devices.append(Device(f"CFLY{k}", "cap_mim_m3_1", (("c0", "CB"), ("c1", "CT")), params))
    for k in range(c.cout):
        circuit.devices.append(Device(f"COUT{k}", "cap_mim_m3_1", (("c0", "VMID"), ("c1", "VSS")), params))
    return circuit


# ---- layout -----------------------------------------------------------------------------

STACK = 600             # met3 pad of a via2 + via1 stack to the ring


def unit_cell(c: Converter) -> Cell:
    return unit_cap.unit_cell(f"{c.name}_unit", c.unit_params())


def caps_cell(c: Converter, unit: Cell) -> Cell:
    """Both capacitors on one grid in one guard ring. Cfly's bottom plate leaves as a met3 tab
    under the grid (CT); Cout's bottom plate is tied to the ring (VSS) on the right."""
    g = ArrayGeometry(c.array_params())
    cell = Cell(f"{c.name}_caps")
    cap_array.draw_units(cell, g, unit)
    cap_array.draw_top(cell, g, "CB", port=2, element=CFLY)
    fly = cap_array.plate(g, CFLY)
    out = cap_array.plate(g, COUT)
    cell.paint("m3", fly)
    ro = g.ring_out
    cell.paint("m3", Rect(out.x0, out.y0, ro.x1, out.y1))
    ring = guard_ring.draw(cell, g.ring_in, g.ring_w, tech.nm(c.guard_ring.contact_pitch))

    # CT: a met3 tab from Cfly's plate down past the ring and the bars
    bar, _, _ = g.top_bar(g.columns(CFLY))
    tab = Rect(fly.x0, bar.y0 - 2000, fly.x0 + 3000, fly.y0 + 1000)
    cell.paint("m3", tab)
    cell.label("CT", "m3", Rect(tab.x0, tab.y0, tab.x1, tab.y0 + 1000), port=1)

    cap_array.draw_top(cell, g, "VMID", port=3, element=COUT)

    # Cout's plate to the ring's right side: via2 and via1 stacks down to its met1
    xc = tech.mid(g.ring_in.x1, ro.x1)
    for gr in range(g.rows):
        yc = gr * g.P + g.P // 2
        for layer, size in (("via2", tech.VIA2), ("m2", STACK), ("via1", tech.VIA1)):
            cell.paint(layer, Rect(xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2))
    cell.label("VSS", "m1", Rect(ring.x0, ring.y0, ring.x1, ring.y0 + g.ring_w), port=4)
    return cell


# ---- the switch row and the converter ----------------------------------------------------

SWITCH_DROP = 15000     # the switch row's origin below the caps cell's origin
WIRE = 1000             # met3 and met4 wires from the capacitors to the switch row
STRAP = 1000            # VSS straps from the guard ring down to the row's VSS rail
STRAP_GAP = 1000        # strap to the switch row


def switch_args(c: Converter) -> dict:
    d = c.driver
    return dict(s1=c.s1, s2=c.s2, s3=c.s3, s4=c.s4, inv_n=d.first_n, inv_p=d.first_p,
                second_n=d.second_n, second_p=d.second_p)


def switch_cell(c: Converter) -> Cell:
    return sc2to1_switch.switch_cell(f"{c.name}_switch", **switch_args(c))


def circuits(c: Converter) -> list[Circuit]:
    """The caps, the switch row and the converter, subcells first."""
    caps = caps_circuit(c)
    switch = sc2to1_switch.switch_circuit(f"{c.name}_switch", **switch_args(c))
    top = Circuit(c.name, list(PORTS))
    top.devices.append(Device("CAPS", caps.name, tuple((p, p) for p, _ in caps.ports), cell=True))
    top.devices.append(Device("SW", switch.name, tuple((p, p) for p, _ in switch.ports), cell=True))
    return [caps, switch, top]


def _port(cell: Cell, name: str) -> Rect:
    found = [r for text, _, r, port in cell.labels if text == name and port is not None]
    if len(found) != 1:
        raise ValueError(f"{cell.name} has {len(found)} ports named {name}")
    return found[0]


def _stack(cell: Cell, x: int, y: int, top: str) -> None:
    """via2 onto a switch pad's met2, a met3 landing, and with top "m4" a via3 above it."""
    cell.paint("via2", Rect(x - tech.VIA2 // 2, y - tech.VIA2 // 2, x + tech.VIA2 // 2, y + tech.VIA2 // 2))
    cell.paint("m3", Rect(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2))
    if top == "m4":
        cell.paint("via3", Rect(x - tech.VIA3 // 2, y - tech.VIA3 // 2, x + tech.VIA3 // 2, y + tech.VIA3 // 2))


def _wire(cell: Cell, layer: str, points: list[tuple[int, int]]) -> None:
    h = WIRE // 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        cell.paint(layer, Rect(min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h))


def top_cell(c: Converter, caps: Cell, switch: Cell) -> Cell:
    """The caps cell with the switch row under it, mirrored so that its pads read CB, VMID,
    CT from the left: CB straight down on met4 from Cfly's bar, VMID on met4 from Cout's bar,
    CT on met3 from Cfly's tab under both, the ring strapped on met1 to the row's VSS rail."""
    g = ArrayGeometry(c.array_params())
    cell = Cell(c.name)
    cell.use(caps, "caps", 0, 0)
    width, height = switch.bbox().x1, switch.bbox().y1
    _, cb_via, _ = g.top_bar(g.columns(CFLY))
    _, vmid_via, _ = g.top_bar(g.columns(COUT))
    cb_x, vmid_x = tech.mid(cb_via.x0, cb_via.x1), tech.mid(vmid_via.x0, vmid_via.x1)
    via_y = tech.mid(cb_via.y0, cb_via.y1)

    # the row is mirrored about its origin x_m: a child x becomes x_m - x
    cb = _port(switch, "CB")
    x_m = (cb_x + tech.mid(cb.x0, cb.x1)) // (2 * tech.GRID) * 2 * tech.GRID
    y_s = -SWITCH_DROP
    cell.use(switch, "switch", x_m, y_s, mirror_x=True)
    left, top = x_m - width, y_s + height

    def placed(r: Rect) -> Rect:
        return Rect(x_m - r.x1, y_s + r.y0, x_m - r.x0, y_s + r.y1)

    def centre(name: str) -> tuple[int, int]:
        r = placed(_port(switch, name))
        return tech.mid(r.x0, r.x1), tech.mid(r.y0, r.y1)

    (xb, yb), (xv, yv), (xc, yc) = centre("CB"), centre("VMID"), centre("CT")
    # a wire ends with its lower edge on its landing's, clear of the row's met3 tracks below
    end = WIRE // 2 - STACK // 2
    _stack(cell, xb, yb, "m4")
    _wire(cell, "m4", [(cb_x, via_y), (cb_x, top + 2000), (xb, top + 2000), (xb, yb + end)] if cb_x != xb
          else [(cb_x, via_y), (xb, yb + end)])
    _stack(cell, xv, yv, "m4")
    y_v = top + 3000
    _wire(cell, "m4", [(vmid_x, via_y), (vmid_x, y_v), (xv, y_v), (xv, yv + end)])
    _stack(cell, xc, yc, "m3")
    fly = cap_array.plate(g, CFLY)
    tab_x, y_c = fly.x0 + 1500, top + 1500
    _wire(cell, "m3", [(tab_x, via_y - 2500), (tab_x, y_c), (xc, y_c), (xc, yc + end)])

    # VSS: the guard ring's bottom side down both ends of the row to its VSS rail
    ring = g.ring_out
    rail = 480
    for x0 in (left - STRAP_GAP - STRAP, x_m + STRAP_GAP):
        cell.paint("m1", Rect(x0, y_s, x0 + STRAP, ring.y0 + g.ring_w))
    cell.paint("m1", Rect(left - STRAP_GAP - STRAP, y_s, x_m + STRAP_GAP + STRAP, y_s + rail))

    # ports on metal of this cell
    pieces = {}
    for name in ("VDD", "PH1", "PH2"):
        r = placed(_port(switch, name))
        layer = [l for text, l, _, _ in switch.labels if text == name][0]
        piece = Rect(max(r.x0, r.x1 - 1000), r.y0, r.x1, r.y1)
        cell.paint(layer, piece)
        pieces[name] = (layer, piece)
    pieces["VSS"] = ("m1", Rect(left - STRAP_GAP - STRAP, y_s, left - STRAP_GAP, y_s + rail))
    pieces["VMID"] = ("m4", Rect(vmid_x - WIRE // 2, y_v - WIRE // 2, vmid_x + WIRE // 2, y_v + WIRE // 2))
    for k, (name, _) in enumerate(PORTS, start=1):
        layer, r = pieces[name]
        cell.label(name, layer, r, port=k)
    return cell


def cells(c: Converter) -> list[Cell]:
    """Every cell to draw, subcells first."""
    unit = unit_cell(c)
    caps = caps_cell(c, unit)
    switch = switch_cell(c)
    return [unit, caps, switch, top_cell(c, caps, switch)]
