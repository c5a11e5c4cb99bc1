"""Verilog-A model of a slice with its extracted unit weights, compiled to OSDI by OpenVAF.

Each element is its weight w_i between an internal node BOTi and TOP, a conductance to
VREFP while ENP = PH2 & Di, and one to VREFN while ENN = PH1 | !Di, the gates' logic taken
at half of VDD with a smooth edge. The weights default to the extracted ones at the typical
corner; a netlist can set w0.. per corner.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from ..description import Description


class VerilogAError(Exception):
    pass


def text(d: Description, weights: list[float], ron: float = 2e3, roff: float = 1e12) -> str:
    if len(weights) != d.units or any(not w > 0 for w in weights):
        raise VerilogAError(f"need {d.units} positive weights, got {weights!r}")
    n = d.units
    d_pins = [f"D{i}" for i in range(n)]
    pins = ["TOP", "VREFP", "VREFN", *d_pins, "PH1", "PH2", "VDD", "VSS"]
    lines = [
        f"// {d.name}: one DAC slice, {n} elements with the extracted weights.",
        f"// Written by rimtile.views.veriloga from the extracted netlist; do not edit, run make.",
        '`include "disciplines.vams"',
        "",
        f"module {d.name}({', '.join(pins)});",
        "    inout TOP, VREFP, VREFN, VDD, VSS;",
        f"    input {', '.join(d_pins)}, PH1, PH2;",
        f"    electrical {', '.join(pins)};",
        f"    electrical {', '.join(f'BOT{i}' for i in range(n))};",
        "",
    ]
    for i, w in enumerate(weights):
        lines.append(f"    parameter real w{i} = {w:.9e} from (0:inf);")
    lines += [
        f"    parameter real ron = {ron:g} from (0:inf);",
        f"    parameter real roff = {roff:g} from (0:inf);",
        "    parameter real vedge = 0.02 from (0:inf);",
        "",
        "    real vth, ph1, ph2, sel, enp, enn;",
        "",
        "    analog begin",
        "        vth = 0.5 * V(VDD, VSS);",
        "        ph1 = 0.5 * (1 + tanh((V(PH1, VSS) - vth) / vedge));",
        "        ph2 = 0.5 * (1 + tanh((V(PH2, VSS) - vth) / vedge));",
    ]
    for i in range(n):
        lines += [
            "",
            f"        sel = 0.5 * (1 + tanh((V(D{i}, VSS) - vth) / vedge));",
            "        enp = ph2 * sel;",
            "        enn = 1 - (1 - ph1) * sel;",
            f"        I(BOT{i}, TOP) <+ w{i} * ddt(V(BOT{i}, TOP));",
            f"        I(BOT{i}, VREFP) <+ V(BOT{i}, VREFP) * (1 / roff + enp * (1 / ron - 1 / roff));",
            f"        I(BOT{i}, VREFN) <+ V(BOT{i}, VREFN) * (1 / roff + enn * (1 / ron - 1 / roff));",
        ]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def compile_osdi(va: Path, osdi: Path, timeout: int = 300) -> Path:
    if shutil.which("openvaf") is None:
        raise VerilogAError("openvaf is not on PATH")
    run = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True, timeout=timeout)
    if run.returncode or not osdi.is_file():
        said = re.sub(r"\x1b\[[0-9;]*m", "", run.stdout + run.stderr).strip()
        raise VerilogAError(f"openvaf failed on {va}:\n{said}")
    return osdi


def build(d: Description, weights: list[float], out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    va = out / f"{d.name}.va"
    va.write_text(text(d, weights))
    return va, compile_osdi(va, out / f"{d.name}.osdi")


def main(d: Description, netlist: str, out: str, workdir: str | None = None) -> int:
    """Weights of the extracted slice at the typical corner, then the model and its OSDI."""
    import sys
    import tempfile

    from .. import weights as weights_mod
    work = Path(workdir or tempfile.mkdtemp(prefix="veriloga"))
    try:
        w = weights_mod.typical(Path(netlist), d, work)
        va, osdi = build(d, w, Path(out))
    except (weights_mod.WeightsError, VerilogAError) as e:
        print(f"veriloga: {e}", file=sys.stderr)
        return 1
    print(f"veriloga: {va} and {osdi}, w0..w{d.units - 1} from {min(w) * 1e15:.4f} to {max(w) * 1e15:.4f} fF")
    return 0
