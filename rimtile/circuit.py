"""Circuits as the schematic writer draws them: devices of the kit and the project's cells."""
from __future__ import annotations

from dataclasses import dataclass, field

from .primitives.params import Mos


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
