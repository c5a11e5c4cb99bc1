"""Unit weights of a slice from its extracted netlist.

w_i is all capacitance between the pieces of net BOTi and the pieces of net TOP: the MIM
devices' model capacitance at the corner (ngspice evaluates each device under the corner's
model header) plus every coupling capacitor between the two nets.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
ELEMENT_LETTERS = "CDMRX"
AC_FREQ = 1e3

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?$", re.I)
_INLINE_COMMENT = re.compile(r"\s[$;].*$")
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


class WeightsError(Exception):
    pass


def spice_number(text: str) -> float:
    m = _NUMBER.match(text)
    if not m:
        raise ValueError(f"'{text}' is not a number")
    return float(m.group(1)) * _SCALE[m.group(2).lower() if m.group(2) else None]


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str = ""
    value: float = 0.0
    params: dict[str, str] = field(default_factory=dict)
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)


def parse(text: str, source: str = "netlist") -> dict[str, Subckt]:
    """Every subcircuit of a netlist; a line that does not parse is an error."""
    cells: dict[str, Subckt] = {}
    current: Subckt | None = None
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        # Magic marks capacitors on floating nets with an inline "$ **FLOATING"
        line = _INLINE_COMMENT.sub("", raw).strip()
        if line.startswith("+"):
            if not lines:
                raise WeightsError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    for number, line in lines:
        where = f"{source}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None or len(tokens) < 2:
                raise WeightsError(f"{where}: unexpected '{line}'")
            current = Subckt(tokens[1], tokens[2:])
            cells[tokens[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise WeightsError(f"{where}: .ends outside a subcircuit")
            current = None
        elif head in (".end", ".global"):
            continue
        elif head[0] in ELEMENT_LETTERS.lower():
            if current is None:
                raise WeightsError(f"{where}: device outside a subcircuit")
            current.devices.append(_device(tokens, where, number))
        else:
            raise WeightsError(f"{where}: cannot parse '{line}'")
    if current is not None:
        raise WeightsError(f"{source}: subcircuit {current.name} has no .ends")
    return cells


def _device(tokens: list[str], where: str, number: int) -> Device:
    name = tokens[0]
    plain = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for t in tokens[1:]:
        if "=" in t:
            key, _, value = t.partition("=")
            if not key or not value:
                raise WeightsError(f"{where}: cannot parse parameter '{t}'")
            params[key.lower()] = value
    kind = name[0].upper()
    try:
        if kind in "CR":
            if len(plain) != 3:
                raise ValueError(f"{name} needs two nodes and a value")
            return Device(name, plain[:2], value=spice_number(plain[2]), params=params, line=number)
        if kind == "X":
            if len(plain) < 2:
                raise ValueError(f"{name} needs nodes and a subcircuit")
            for value in params.values():
                spice_number(value)
            return Device(name, plain[:-1], model=plain[-1], params=params, line=number)
        # D, M: nodes then a model
        if len(plain) < 3:
            raise ValueError(f"{name} needs nodes and a model")
        return Device(name, plain[:-1], model=plain[-1], params=params, line=number)
    except ValueError as e:
        raise WeightsError(f"{where}: cannot parse '{' '.join(tokens)}': {e}") from None


def net_of(node: str) -> str:
    """The net a node belongs to: with "rc" a net's pieces are NET__*."""
    return node.split("__", 1)[0].lower()


@dataclass
class Pairs:
    """The capacitance between TOP and each BOTi, split by origin."""
    mims: list[list[Device]]
    coupling: list[float]


def collect(cell: Subckt, units: int, top: str = "TOP", bot: str = "BOT") -> Pairs:
    top_net = top.lower()
    bots = {f"{bot.lower()}{i}": i for i in range(units)}
    seen: set[str] = set()
    mims: list[list[Device]] = [[] for _ in range(units)]
    coupling = [0.0] * units
    for dev in cell.devices:
        nets = [net_of(n) for n in dev.nodes]
        seen.update(nets)
        kind = dev.name[0].upper()
        if kind == "X" and dev.model.lower() not in {m.lower() for m in MIM_MODELS}:
            continue
        if kind not in "CX" or len(nets) != 2:
            continue
        a, b = nets
        if a == top_net and b in bots:
            i = bots[b]
        elif b == top_net and a in bots:
            i = bots[a]
        else:
            continue
        if kind == "C":
            coupling[i] += dev.value
        else:
            mims[i].append(dev)
    missing = [n for n in [top_net, *bots] if n not in seen]
    if missing:
        raise WeightsError(f"cell {cell.name}: no net {', '.join(missing)} in the netlist")
    nomim = [f"{bot}{i}" for i in range(units) if not mims[i]]
    if nomim:
        raise WeightsError(f"cell {cell.name}: no MIM device between {top} and {', '.join(nomim)}")
    return Pairs(mims, coupling)


def model_capacitance(devices: list[Device], header: Path, workdir: Path, timeout: int = 300) -> list[float]:
    """Each MIM device's capacitance (F) under a model header: ngspice's small-signal current at
    AC_FREQ, one source per device, so a mismatch draw in the header reaches every device."""
    workdir.mkdir(parents=True, exist_ok=True)
    lines = ["weights: MIM model capacitance", f".include {Path(header).resolve()}"]
    for k, dev in enumerate(devices):
        params = " ".join(f"{key}={value}" for key, value in dev.params.items())
        lines += [f"vsrc{k} n{k} 0 dc 0 ac 1", f"xdev{k} n{k} 0 {dev.model} {params}".rstrip()]
    lines += [".control", f"ac lin 1 {AC_FREQ} {AC_FREQ}", "set numdgt=15"]
    lines += [f"let cap{k} = -imag(i(vsrc{k}))/(2*pi*{AC_FREQ})" for k in range(len(devices))]
    lines += [f"print cap{k}" for k in range(len(devices))]
    lines += [".endc", ".end", ""]
    deck = workdir / "weights_mim.sp"
    deck.write_text("\n".join(lines))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                             timeout=timeout)
    except FileNotFoundError:
        raise WeightsError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise WeightsError(f"ngspice did not finish within {timeout} s") from None
    (workdir / "weights_mim.log").write_text(run.stdout + run.stderr)
    found = dict(re.findall(r"^cap(\d+)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I) \
            or len(found) != len(devices):
        raise WeightsError(f"ngspice failed on {deck} (see weights_mim.log in {workdir})")
    caps = [float(found[str(k)]) for k in range(len(devices))]
    bad = [devices[k].name for k, c in enumerate(caps) if not (c > 0 and math.isfinite(c))]
    if bad:
        raise WeightsError(f"model capacitance of {', '.join(bad)} is not positive")
    return caps


def weights(netlist: Path, cell: str, units: int, header: Path, workdir: Path) -> tuple[list[float], Pairs]:
    """w_i in farads, and the pieces they were summed from."""
    return weights_of(read_cell(netlist, cell), units, header, workdir)


def subckt(text: str, name: str) -> list[str]:
    """The lines of one subcircuit, without comments."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(line.rstrip())
            if words[0].lower() == ".ends":
                return lines
    return lines


def read_cell(netlist: Path, cell: str) -> Subckt:
    """One subcircuit of a netlist file, parsed."""
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise WeightsError(f"cannot read the netlist: {e}") from None
    cells = parse(text, str(netlist))
    if cell.lower() not in cells:
        raise WeightsError(f"{netlist}: no subcircuit {cell}")
    return cells[cell.lower()]


def weights_of(cell: Subckt, units: int, header: Path, workdir: Path) -> tuple[list[float], Pairs]:
    """w_i of a parsed subcircuit, and the pieces they were summed from."""
    pairs = collect(cell, units)
    flat = [dev for group in pairs.mims for dev in group]
    caps = iter(model_capacitance(flat, Path(header), Path(workdir)))
    w = [sum(next(caps) for _ in group) + pairs.coupling[i] for i, group in enumerate(pairs.mims)]
    return w, pairs


def spread_pct(w: list[float]) -> float:
    """max_i |w_i / mean(w) - 1| in %."""
    if not w or any(not math.isfinite(x) or x <= 0 for x in w):
        raise WeightsError(f"weights must be positive numbers, got {w!r}")
    mean = sum(w) / len(w)
    return 100 * max(abs(x / mean - 1) for x in w)


def kit_header(process: str, rescap: str, temp: float, pdk_root: str | None = None, cap: str | None = None,
               mismatch_switch: bool = True) -> str:
    """A model header for sky130A like the sign-off's: process tt/ss/ff/sf/fs, resistors
    'nom', 'low' or 'high', capacitors the same unless cap is given, no mismatch. Without
    mismatch_switch the header leaves MC_MM_SWITCH to the deck that includes it."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not root.is_dir():
        raise WeightsError(f"no sky130A kit at {root}")
    cap = cap or rescap
    if process not in ("tt", "ss", "ff", "sf", "fs") or {rescap, cap} - {"nom", "low", "high"}:
        raise WeightsError(f"unknown corner {process}/{rescap}/{cap}")
    cont = root / "continuous"
    rc = "res_typical__cap_typical" if rescap == cap == "nom" else f"res_{rescap}__cap_{cap}"
    lines = [".param MC_MM_SWITCH=0"] if mismatch_switch else []
    lines += [".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
              ".param mismatch_factor=1"]
    incs = [cont / f"parameters_fet_{process}.spice", cont / f"parameters_res_{rescap}.spice",
            cont / f"parameters_cap_{cap}.spice"]
    incs += [cont / f"models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    incs += [root / f"corners/{process}.spice", root / f"corners/{process}/specialized_cells.spice",
             root / f"rescap/{rc}.spice", root / f"rescap/{rc}__lin.spice"]
    missing = [str(p) for p in incs if not p.is_file()]
    if missing:
        raise WeightsError(f"kit files missing: {', '.join(missing)}")
    lines += [f".include {p}" for p in incs] + [f".temp {temp}"]
    return "\n".join(lines) + "\n"


def typical(netlist: Path, d, workdir: Path) -> list[float]:
    """The weights of a design's extracted slice under the kit's typical corner, for the
    views made outside signoff (the Verilog-A model, the datasheet)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "tt_header.spice"
    header.write_text(kit_header("tt", "nom", 27))
    return weights(Path(netlist), d.name, d.units, header, workdir)[0]


def main(d, netlist: str | None, header: str | None, workdir: str | None) -> int:
    """The weights bench of description d: prints w0_ff .. w{n-1}_ff, mean_ff and spread_pct."""
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not netlist or not header:
        print("weights: give --netlist and --header, or run under signoff ($SIGNOFF_NETLIST, "
              "$SIGNOFF_HEADER)", file=sys.stderr)
        return 2
    work = Path(workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="weights"))
    try:
        w, pairs = weights(Path(netlist), d.name, d.units, Path(header), work)
        spread = spread_pct(w)
    except WeightsError as e:
        print(f"weights: {e}", file=sys.stderr)
        return 1
    mean = sum(w) / len(w)
    for i, x in enumerate(w):
        print(f"w{i}_ff = {x * 1e15:.6f}")
        print(f"coupling{i}_ff = {pairs.coupling[i] * 1e15:.6f}")
    print(f"mean_ff = {mean * 1e15:.6f}")
    print(f"spread_pct = {spread:.6f}")
    worst = max(range(len(w)), key=lambda i: abs(w[i] / mean - 1))
    print(f"# largest deviation on element {worst}: {100 * (w[worst] / mean - 1):+.4f} %")
    return 0
