"""The circuits of the cells, from the description (what the schematic writer draws).

This module and the layout generators both read the Description; neither reads the other.
LVS then holds the two views to each other.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .description import Description, Mos


@dataclass(frozen=True)
class Device:
    name: str                 # instance name without the spice prefix, e.g. "MTGPN"
    kind: str                 # kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1) or a project cell
    pins: tuple               # ((pin, net), ...) in the symbol's pin names
    params: tuple = ()        # ((key, value), ...)
    cell: bool = False        # kind is a project cell whose <kind>.sym is written beside this one

    def pin(self, name: str) -> str:
        return dict(self.pins)[name]


@dataclass
class Circuit:
    name: str
    ports: list[tuple[str, str]]            # (name, direction in|out|inout) in port order
    devices: list[Device] = field(default_factory=list)

    @property
    def nets(self) -> set[str]:
        return {n for d in self.devices for _, n in d.pins}


def _mos(name: str, kind: str, m: Mos, d: str, g: str, s: str, b: str) -> Device:
    # A multi-finger device is drawn as `fingers` parallel devices of one finger each; the
    # schematic gives W per finger and m = fingers (only m multiplies in LVS).
    return Device(name, kind, (("D", d), ("G", g), ("S", s), ("B", b)),
                  (("W", _fmt(m.finger_w)), ("L", _fmt(m.l)), ("nf", "1"), ("mult", str(m.fingers))))


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".")


SWITCH_PORTS = [("BOT", "inout"), ("VREFP", "inout"), ("VREFN", "inout"), ("D", "in"),
                ("PH1", "in"), ("PH2", "in"), ("VDD", "inout"), ("VSS", "inout")]


def switch_circuit(d: Description) -> Circuit:
    """One element's reference switches and their break-before-make driver.

    TGP (BOT to VREFP) conducts when ENP = PH2 & D; TGN (BOT to VREFN) when ENN = PH1 | !D.
    ENPB = NAND(PH2, D), ENP = !ENPB; PH1B = !PH1, ENN = NAND(PH1B, D), ENNB = !ENN.
    """
    s, drv = d.switch, d.driver
    c = Circuit(f"{d.name}_switch", list(SWITCH_PORTS))
    n, p = "nfet_01v8", "pfet_01v8"
    c.devices += [
        _mos("MTGPN", n, s.tgp.n, "BOT", "ENP", "VREFP", "VSS"),
        _mos("MTGPP", p, s.tgp.p, "BOT", "ENPB", "VREFP", "VDD"),
        _mos("MTGNN", n, s.tgn.n, "BOT", "ENN", "VREFN", "VSS"),
        _mos("MTGNP", p, s.tgn.p, "BOT", "ENNB", "VREFN", "VDD"),
    ]
    # NAND2 gates: parallel pMOS to VDD, series nMOS to VSS (input A nearest the output)
    for tag, a, b, out in (("P", "PH2", "D", "ENPB"), ("N", "PH1B", "D", "ENN")):
        c.devices += [
            _mos(f"MNAND{tag}PA", p, drv.nand_p, out, a, "VDD", "VDD"),
            _mos(f"MNAND{tag}PB", p, drv.nand_p, out, b, "VDD", "VDD"),
            _mos(f"MNAND{tag}NA", n, drv.nand_n, out, a, f"X{tag}", "VSS"),
            _mos(f"MNAND{tag}NB", n, drv.nand_n, f"X{tag}", b, "VSS", "VSS"),
        ]
    for tag, i, o in (("ENP", "ENPB", "ENP"), ("PH1B", "PH1", "PH1B"), ("ENNB", "ENN", "ENNB")):
        c.devices += [
            _mos(f"MINV{tag}P", p, drv.inv_p, o, i, "VDD", "VDD"),
            _mos(f"MINV{tag}N", n, drv.inv_n, o, i, "VSS", "VSS"),
        ]
    return c


def array_ports(d: Description) -> list[tuple[str, str]]:
    return [("TOP", "inout")] + [(f"BOT{e}", "inout") for e in range(d.units)] + [("VSS", "inout")]


def array_circuit(d: Description) -> Circuit:
    """The unit-capacitor array: each element's sub-units between its plate net BOTi and TOP
    (top plate first), and the dummy ring's units with both plates on VSS."""
    c = Circuit(f"{d.name}_array", array_ports(d))
    side = _fmt(d.cap_side_nm / 1000)
    params = (("W", side), ("L", side), ("MF", "1"))
    n = d.core_side
    for e in range(d.units):
        for k, (r, col) in enumerate(d.positions(e)):
            c.devices.append(Device(f"C{e}_{k}", "cap_mim_m3_1", (("c0", "TOP"), ("c1", f"BOT{e}")), params))
    g = d.grid_side
    k = 0
    for gr in range(g):
        for gc in range(g):
            core = d.dummy_rings <= gr < d.dummy_rings + n and d.dummy_rings <= gc < d.dummy_rings + n
            if not core:
                c.devices.append(Device(f"CDUM{k}", "cap_mim_m3_1", (("c0", "VSS"), ("c1", "VSS")), params))
                k += 1
    return c


def slice_ports(d: Description) -> list[tuple[str, str]]:
    return ([("TOP", "inout"), ("VREFP", "inout"), ("VREFN", "inout")]
            + [(f"D{e}", "in") for e in range(d.units)]
            + [("PH1", "in"), ("PH2", "in"), ("VDD", "inout"), ("VSS", "inout")])


def slice_circuit(d: Description) -> Circuit:
    """The slice: the array and one switch per element, BOTe and De on switch e."""
    c = Circuit(d.name, slice_ports(d))
    array = f"{d.name}_array"
    c.devices.append(Device("ARRAY", array, tuple((p, p) for p, _ in array_ports(d)), cell=True))
    shared = {"VREFP", "VREFN", "PH1", "PH2", "VDD", "VSS"}
    for e in range(d.units):
        nets = {"BOT": f"BOT{e}", "D": f"D{e}"}
        pins = tuple((p, p if p in shared else nets[p]) for p, _ in SWITCH_PORTS)
        c.devices.append(Device(f"SW{e}", f"{d.name}_switch", pins, cell=True))
    return c
