"""Sizes that the primitives take: transistors, transmission gates, drivers and guard rings.

Lengths are in micrometres. A check raises DescriptionError whose message starts with the
dotted name of the field, so that a block's description reports the field it holds.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, fields
from typing import Any, Callable, Mapping

from .. import tech


class DescriptionError(ValueError):
    """A description that cannot be drawn; the message starts with the field's name."""

    def __init__(self, field_name: str, reason: str):
        super().__init__(f"{field_name}: {reason}")
        self.field = field_name


def number(name: str, value: Any, *, integer: bool = False) -> float:
    # bool is an int in Python; a flag is never a size.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(name, f"must be a number, got {value!r}")
    if integer and not isinstance(value, int):
        raise DescriptionError(name, f"must be a whole number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DescriptionError(name, f"must be positive, got {value!r}")
    return value


def on_grid(name: str, value_um: float, grid_nm: int = tech.GRID) -> None:
    nm = value_um * 1000.0
    if abs(nm - round(nm / grid_nm) * grid_nm) > 1e-6:
        raise DescriptionError(name, f"{value_um} um is off the kit's {grid_nm} nm grid")


def from_table(cls, data: Any, prefix: str, nested: Mapping[tuple[str, str], type],
               convert: Callable[[str, Any], Any] | None = None):
    """A dataclass from plain data (a TOML or JSON table), tables within it by `nested`
    (class name and field to class); a missing, unknown or malformed field is named."""
    if not isinstance(data, Mapping):
        raise DescriptionError(prefix.rstrip(".") or cls.__name__, f"must be a table, got {data!r}")
    known = {f.name: f for f in fields(cls)}
    unknown = sorted(set(data) - set(known))
    if unknown:
        raise DescriptionError(prefix + unknown[0], "is not a field of " + cls.__name__)
    kwargs = {}
    for name, f in known.items():
        if name not in data:
            if f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING:
                raise DescriptionError(prefix + name, "is missing")
            continue
        sub = nested.get((cls.__name__, name))
        if sub is not None:
            kwargs[name] = from_table(sub, data[name], prefix + name + ".", nested, convert)
        else:
            kwargs[name] = convert(name, data[name]) if convert else data[name]
    return cls(**kwargs)


@dataclass(frozen=True)
class Mos:
    """One transistor: total width w over `fingers` equal fingers, length l (um)."""

    w: float
    l: float
    fingers: int = 1

    def check(self, name: str, min_w: float, min_l: float) -> None:
        number(f"{name}.w", self.w)
        number(f"{name}.l", self.l)
        number(f"{name}.fingers", self.fingers, integer=True)
        if self.w / self.fingers < min_w - 1e-9:
            raise DescriptionError(
                f"{name}.w", f"{self.w / self.fingers:g} um per finger is under the kit's minimum {min_w} um")
        if self.l < min_l - 1e-9:
            raise DescriptionError(f"{name}.l", f"{self.l} um is under the kit's minimum {min_l} um")
        on_grid(f"{name}.w", self.w / self.fingers)
        on_grid(f"{name}.l", self.l)

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers


@dataclass(frozen=True)
class TransmissionGate:
    """nfet_01v8 and pfet_01v8 in parallel between two nets."""

    n: Mos
    p: Mos

    def check(self, name: str) -> None:
        self.n.check(f"{name}.n", tech.NFET_MIN_W, tech.NFET_MIN_L)
        self.p.check(f"{name}.p", tech.PFET_MIN_W, tech.PFET_MIN_L)


@dataclass(frozen=True)
class Driver:
    """Break-before-make driver: ENP = PH2 & D, ENN = PH1 | !D (NAND2 gates and inverters)."""

    inv_n: Mos
    inv_p: Mos
    nand_n: Mos
    nand_p: Mos

    def check(self, name: str) -> None:
        for part in ("inv", "nand"):
            for kind, min_w, min_l in (("n", tech.NFET_MIN_W, tech.NFET_MIN_L), ("p", tech.PFET_MIN_W, tech.PFET_MIN_L)):
                mos = getattr(self, f"{part}_{kind}")
                mos.check(f"{name}.{part}_{kind}", min_w, min_l)
                if mos.fingers != 1:
                    raise DescriptionError(f"{name}.{part}_{kind}.fingers", f"the driver is drawn with one finger "
                                                                            f"per device, got {mos.fingers}")


@dataclass(frozen=True)
class GuardRing:
    """Closed tap ring (tap, implant, licon, li, met1) around a rectangle."""

    width: float
    contact_pitch: float

    def check(self, name: str) -> None:
        number(f"{name}.width", self.width)
        number(f"{name}.contact_pitch", self.contact_pitch)
        on_grid(f"{name}.width", self.width)
        on_grid(f"{name}.contact_pitch", self.contact_pitch)
        if self.width < tech.TAP_RING_MIN_W / 1000 - 1e-9:
            raise DescriptionError(f"{name}.width",
                                   f"{self.width} um is under {tech.TAP_RING_MIN_W / 1000} um, the narrowest tap ring with a contact")
        if self.contact_pitch < tech.TAP_CONTACT_PITCH_MIN / 1000 - 1e-9:
            raise DescriptionError(f"{name}.contact_pitch", f"{self.contact_pitch} um is under the contact pitch "
                                   f"{tech.TAP_CONTACT_PITCH_MIN / 1000} um (mcon 0.17 um plus mcon.2 spacing)")
