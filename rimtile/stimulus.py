"""PWL stimulus lines for the slice's ngspice benches: clocks and selection bits.

Times are ngspice expressions in the corner's parameters fs, tphase and vdd, so one file
serves every corner. A phase lasts tphase from the start of its rising ramp to the start
of its falling ramp, with 1 ns ramps; D moves inside PH1's window, 2 ns after PH1's rise
ends on odd cycles and ending 2 ns before PH1's fall starts on even cycles.
"""
from __future__ import annotations

GAP = "(1/fs-2*tphase)/2"


def edge_start(n: int) -> str:
    """Start of D's 1 ns ramp in cycle n."""
    if n % 2:
        return f"{n}/fs+3n"
    return f"{n}/fs+tphase-3n"


def wrap(points: list[str], width: int = 100) -> str:
    lines, line = [], "+ PWL("
    for p in points:
        if len(line) + len(p) > width:
            lines.append(line.rstrip())
            line = "+ "
        line += p + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def selection_pwl(levels_per_cycle) -> str:
    """A D source's PWL: high in the cycles given, moving inside PH1 only."""
    points = ["0 0"]
    prev = False
    for n, high in enumerate(levels_per_cycle):
        high = bool(high)
        if high == prev:
            continue
        start = edge_start(n)
        v0, v1 = ("0", "{vdd}") if high else ("{vdd}", "0")
        points.append(f"{{{start}}} {v0} {{{start}+1n}} {v1}")
        prev = high
    return wrap(points)


def phase_pwl(phase: int, cycles: int, hold: str | None = None) -> str:
    """PH1 (phase 1) or PH2 (phase 2) for the given cycles. With hold, the last cycle's pulse
    stays high for that long (an ngspice expression) and nothing follows it."""
    offset = "0" if phase == 1 else f"tphase+{GAP}"
    points = [] if phase == 1 else ["0 0"]
    for n in range(cycles):
        rise = f"{n}/fs+{offset}"
        width = hold if (hold and n == cycles - 1) else "tphase"
        points.append(f"{{{rise}}} 0 {{{rise}+1n}} {{vdd}} {{{rise}+{width}}} {{vdd}} {{{rise}+{width}+1n}} 0")
    return wrap(points)
