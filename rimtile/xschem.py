"""xschem schematic and symbol writer, and the batch netlister.

A Circuit (rimtile.circuit) becomes a .sch with the kit's device symbols, or the .sym of a
project cell written beside it, each pin named by a lab_pin on its net, port pins from
xschem's ipin/opin/iopin, and a .sym whose pins are in port order. xschem netlists the .sch
in batch with the kit's xschemrc into the SPICE that LVS compares; the netlist is read back
and must hold every device and port, or the build fails.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .circuit import Circuit, Device

KIT_SYMBOLS = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
               "cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym"}
HEADER = "v {xschem version=3.4.4 file_version=1.2}\n"


class XschemError(RuntimeError):
    pass


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set: the kit's xschem symbols cannot be found")
    d = Path(root) / "sky130A" / "libs.tech" / "xschem"
    if not (d / "xschemrc").is_file():
        raise XschemError(f"the kit's xschemrc is missing under {d}")
    return d


def symbol_pins(sym: Path) -> dict[str, tuple[float, float]]:
    """Pin name -> centre, read from the kit symbol's pin boxes."""
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*name=(\w+)", sym.read_text(), re.M):
        x0, y0, x1, y1 = map(float, m.groups()[:4])
        pins[m.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    if not pins:
        raise XschemError(f"no pins found in {sym}")
    return pins


def _num(v: float) -> str:
    return f"{v:g}"


def _symbol_file(dev: Device, outdir: Path | None) -> tuple[str, Path]:
    if not dev.cell:
        return KIT_SYMBOLS[dev.kind], kit_dir() / KIT_SYMBOLS[dev.kind]
    if outdir is None:
        raise XschemError(f"{dev.name}: an instance of {dev.kind} needs the folder of its symbol")
    sym = outdir / f"{dev.kind}.sym"
    if not sym.is_file():
        raise XschemError(f"{dev.name}: {sym} is not written yet; write {dev.kind} first")
    return sym.name, sym


def _attributes(dev: Device) -> str:
    params = dict(dev.params)
    if dev.cell:
        return f"name=X{dev.name}"
    if dev.kind.endswith("fet_01v8"):
        return (f"name={dev.name} L={params['L']} W={params['W']} nf={params['nf']} mult={params['mult']} "
                f"model={dev.kind} spiceprefix=X\nad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0")
    return f"name={dev.name} model={dev.kind} W={params['W']} L={params['L']} MF={params['MF']} spiceprefix=X"


def schematic(c: Circuit, outdir: Path | None = None) -> str:
    """The .sch text; instances of project cells take their symbols from outdir."""
    lines = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n",
             f"T {{{c.name}: written by rimtile.xschem from the design's description; do not edit}} 0 -200 0 0 0.4 0.4 {{}}\n"]
    for i, (name, direction) in enumerate(c.ports):
        sym = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
        lines.append(f"C {{{sym}}} -300 {i * 20} 0 0 {{name=p{i + 1} lab={name}}}\n")

    symbols = {}
    for dev in c.devices:
        if dev.kind not in symbols:
            ref, path = _symbol_file(dev, outdir)
            symbols[dev.kind] = ref, symbol_pins(path)

    # Pitch from the widest symbol, so that no pin or label of one instance lands on another's.
    spans = [(max(x for x, _ in p.values()) - min(x for x, _ in p.values()),
              max(y for _, y in p.values()) - min(y for _, y in p.values())) for _, p in symbols.values()]
    pitch_x = max([260] + [round(w) + 220 for w, _ in spans])
    pitch_y = max([200] + [round(h) + 100 for _, h in spans])
    cols = 8
    labels = 0
    for k, dev in enumerate(c.devices):
        x, y = (k % cols) * pitch_x, (k // cols) * pitch_y
        sym, pins = symbols[dev.kind]
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{_attributes(dev)}}}\n")
        for pin, net in dev.pins:
            if pin not in pins:
                raise XschemError(f"{dev.name}: {sym} has no pin {pin}")
            px, py = pins[pin]
            flip = 1 if px > 0 else 0
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {_num(x + px)} {_num(y + py)} 0 {flip} {{name=l{labels} lab={net}}}\n")
    return "".join(lines)


def symbol(c: Circuit) -> str:
    """A box symbol: inputs on the left, the other ports on the right, in port order."""
    left = [p for p in c.ports if p[1] == "in"]
    right = [p for p in c.ports if p[1] != "in"]
    h = max(len(left), len(right)) * 20 + 20
    lines = [HEADER, "G {}\n",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
             "V {}\nS {}\nE {}\n", f"B 4 -100 -20 100 {h - 20} {{}}\n",
             f"T {{@symname}} -90 -40 0 0 0.3 0.3 {{}}\nT {{@name}} -90 {h - 15} 0 0 0.3 0.3 {{}}\n"]
    pos = {}
    for i, (n, _) in enumerate(left):
        pos[n] = (-120, i * 20)
    for i, (n, _) in enumerate(right):
        pos[n] = (120, i * 20)
    for n, direction in c.ports:   # pin boxes in port order: @pinlist follows them
        x, y = pos[n]
        edge = -100 if x < 0 else 100
        lines.append(f"L 7 {x} {y} {edge} {y} {{}}\n")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={n} dir={direction}}}\n")
        tx = edge + 5 if x < 0 else edge - 5
        lines.append(f"T {{{n}}} {tx} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}\n")
    return "".join(lines)


def netlist(sch: Path, outdir: Path, timeout: int = 300) -> Path:
    """xschem in batch with the kit's xschemrc: .sch -> .subckt SPICE (LVS format), with the
    .subckt of every project cell it instantiates from the .sym and .sch beside it."""
    kd = kit_dir()
    home = os.environ.get("HOME") or tempfile.mkdtemp()
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)   # xschem exits 1 without it
    out = outdir / (sch.stem + ".spice")
    if out.exists():
        out.unlink()
    # --tcl runs after the kit's xschemrc has set the library path, so the schematic's own
    # folder is appended there: the kit's path alone leaves project cells "IS MISSING".
    here = sch.parent.resolve()
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kd / "xschemrc"),
           "--tcl", f"set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; "
                    f"append XSCHEM_LIBRARY_PATH {{:{here}}}",
           "-o", str(outdir.resolve()), str(sch.resolve())]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, HOME=home))
    except FileNotFoundError as e:
        raise XschemError(f"xschem is not on PATH: {e}") from None
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not netlist {sch.name} in {timeout} s") from None
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or not out.is_file():
        raise XschemError(f"xschem failed on {sch.name} (exit {proc.returncode}):\n" + "\n".join(text.splitlines()[-20:]))
    return out


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """.subckt name -> (ports, element lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1], (words[2:], []))[1]
        elif key == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            current.append(line)
    return found


def check_netlist(spice: Path, c: Circuit) -> None:
    """The netlist holds the subcircuit with every port in order and every device once; an
    instance of a project cell is on its nets in the cell's port order, and that cell's
    .subckt is in the same file with as many ports."""
    text = spice.read_text()
    missing_symbols = re.findall(r"^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if missing_symbols:
        raise XschemError(f"{spice}: xschem found no symbol for {missing_symbols[0][0]} ({missing_symbols[0][1]})")
    blocks = subcircuits(text)
    if c.name not in blocks:
        raise XschemError(f"{spice}: no .subckt {c.name}")
    ports, body = blocks[c.name]
    want = [p for p, _ in c.ports]
    if ports != want:
        raise XschemError(f"{spice}: ports {ports} differ from {want}")

    elements = {}
    for line in body:
        if line[:1] in "Xx":
            words = line.split()
            elements.setdefault(words[0][1:], []).append(words)
    names = [n for n, found in elements.items() for _ in found]
    missing = sorted({d.name for d in c.devices} - set(names))
    if missing or len(names) != len(c.devices):
        raise XschemError(f"{spice}: {len(names)} devices for {len(c.devices)} drawn; missing {missing[:5]}")

    for dev in (d for d in c.devices if d.cell):
        words = elements[dev.name][0]
        nets = [n for _, n in dev.pins]
        if words[-1] != dev.kind or words[1:-1] != nets:
            raise XschemError(f"{spice}: X{dev.name} is {' '.join(words[1:])}, not {' '.join(nets + [dev.kind])}")
        if dev.kind not in blocks:
            raise XschemError(f"{spice}: X{dev.name} instantiates {dev.kind}, which has no .subckt in the file")
        if len(blocks[dev.kind][0]) != len(nets):
            raise XschemError(f"{spice}: .subckt {dev.kind} has {len(blocks[dev.kind][0])} ports, X{dev.name} {len(nets)}")


def write(c: Circuit, outdir: Path) -> Path:
    """Write NAME.sch and NAME.sym into outdir, netlist NAME.spice; return its path. The cells
    that c instantiates must be written into outdir first."""
    outdir.mkdir(parents=True, exist_ok=True)
    sch = outdir / f"{c.name}.sch"
    sch.write_text(schematic(c, outdir))
    (outdir / f"{c.name}.sym").write_text(symbol(c))
    spice = netlist(sch, outdir)
    check_netlist(spice, c)
    return spice
