"""The slice's datasheet: pins, conditions, the specification with the last sign-off run's
figures, the figures that the views alone give, the layout and the loop's spectrum."""
from __future__ import annotations

import csv
import datetime
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cace, weights as weights_mod
from .blocks.scdac import PIN_MEANING, SWITCH_PORTS, slice_ports
from .description import Description
from .dsm import bench as loop_bench, loop
from .revision import commit

# The slice's conditions when no limits file gives a tt corner (Rimtile architecture, 2.2 and 2.4).
NOMINAL = {"vdd": 1.8, "temp": 27.0, "vrefp": 1.35, "vrefn": 0.45}
BOLTZMANN = 1.380649e-23
VDROP = 5e-3
SWITCH_DECK = Path(__file__).resolve().parent.parent / "benches" / "switch_ron.sp"
NGSPICE_TIMEOUT = 300


class DatasheetError(Exception):
    pass


def read_values(path: Path) -> dict[tuple[str, str], tuple[str, str]]:
    """(row, where) -> (value, unit) from signoff's spec/values.csv."""
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            out[(rec["row"], rec["where"])] = (rec["value"], rec["unit"])
    return out


def typical_conditions(limits: dict | None) -> tuple[dict, str]:
    """VDD, temperature and references of the tt corner, and where they came from."""
    for c in (limits or {}).get("corner", []):
        if c.get("process") == "tt":
            p = c.get("params", {})
            found = {"vdd": c["vdd"], "temp": c["temp"], "vrefp": p.get("vrefp"), "vrefn": p.get("vrefn")}
            if None not in found.values():
                return {k: float(v) for k, v in found.items()}, f"corner {c['name']} of the limits"
    return dict(NOMINAL), "the slice's nominal conditions (no tt corner in the limits)"


# layout and its picture

def slice_size(gds: Path, cell: str) -> tuple[float, float]:
    """Width and height (um) of a cell's bounding box in a GDS."""
    import klayout.db as kdb
    if not gds.is_file():
        raise DatasheetError(f"no GDS at {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise DatasheetError(f"{gds} has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"cell {cell} of {gds} is empty")
    return box.width(), box.height()


def scale_bar_um(width_um: float) -> float:
    """The largest 1, 2 or 5 times a power of ten that is at most a quarter of the width."""
    if not (width_um > 0 and math.isfinite(width_um)):
        raise DatasheetError(f"no scale bar for a width of {width_um} um")
    target = width_um / 4
    decade = 10.0 ** math.floor(math.log10(target))
    return max(step * decade for step in (1, 2, 5) if step * decade <= target * (1 + 1e-9))


def layout_png(gds: Path, png: Path, cell: str) -> float:
    """The cell drawn by KLayout with a labelled scale bar under it; returns the bar's length (um)."""
    import klayout.db as kdb
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise DatasheetError(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()

    # KLayout's own grid ruler carries no length when drawn without a window, so a ruler
    # annotation with its length as text stands in for it.
    view.set_config("grid-show-ruler", "false")
    view.set_config("grid-visible", "false")
    box = layout.cell(cell).dbbox()
    bar = scale_bar_um(box.width())
    margin = 0.04 * max(box.width(), box.height())
    ruler = lay.Annotation()
    ruler.p1 = kdb.DPoint(box.left, box.bottom - 1.5 * margin)
    ruler.p2 = kdb.DPoint(box.left + bar, box.bottom - 1.5 * margin)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar:g} um"
    view.insert_annotation(ruler)
    view.zoom_box(kdb.DBox(box.left - margin / 2, box.bottom - 2 * margin, box.right + margin / 2,
                           box.top + margin / 2))
    view.save_image(str(png), 900, 1000)
    return bar


# extracted capacitance outside the elements

@dataclass
class Outside:
    """Capacitance of TOP and of each BOTi to everything but the elements, by the other net
    (farads); MIM devices there, and the transistor terminals whose capacitance is in their models."""
    top: dict[str, float] = field(default_factory=dict)
    bots: list[dict[str, float]] = field(default_factory=list)
    top_mims: list[tuple[str, weights_mod.Device]] = field(default_factory=list)
    bot_mims: list[list[tuple[str, weights_mod.Device]]] = field(default_factory=list)
    top_terminals: int = 0
    bot_terminals: list[int] = field(default_factory=list)


def outside(cell: weights_mod.Subckt, units: int, top: str = "TOP", bot: str = "BOT") -> Outside:
    """TOP to every net but BOT0..BOTn-1, and each BOTi to every net but TOP, from a parsed
    netlist; the TOP-BOTi pairs are the elements (rimtile/weights.py)."""
    mim_models = {m.lower() for m in weights_mod.MIM_MODELS}
    top_net = top.lower()
    bots = {f"{bot.lower()}{i}": i for i in range(units)}
    names: dict[str, str] = {}
    result = Outside(bots=[{} for _ in range(units)], bot_mims=[[] for _ in range(units)],
                     bot_terminals=[0] * units)
    seen: set[str] = set()
    for dev in cell.devices:
        nets = []
        for node in dev.nodes:
            net = weights_mod.net_of(node)
            names.setdefault(net, node.split("__", 1)[0])
            nets.append(net)
        seen.update(nets)
        kind = dev.name[0].upper()
        mim = kind == "X" and dev.model.lower() in mim_models
        if kind == "R":
            continue
        if kind != "C" and not mim:
            result.top_terminals += nets.count(top_net)
            for net in nets:
                if net in bots:
                    result.bot_terminals[bots[net]] += 1
            continue
        if len(nets) != 2 or nets[0] == nets[1]:
            continue
        for here, there in (nets, nets[::-1]):
            if here == top_net and there not in bots:
                if mim:
                    result.top_mims.append((names[there], dev))
                else:
                    result.top[names[there]] = result.top.get(names[there], 0.0) + dev.value
            elif here in bots and there != top_net:
                i = bots[here]
                if mim:
                    result.bot_mims[i].append((names[there], dev))
                else:
                    result.bots[i][names[there]] = result.bots[i].get(names[there], 0.0) + dev.value
    missing = [n for n in [top_net, *bots] if n not in seen]
    if missing:
        raise weights_mod.WeightsError(f"cell {cell.name}: no net {', '.join(missing)} in the netlist")
    return result


@dataclass
class Extraction:
    w: list[float]
    top: dict[str, float]
    bots: list[dict[str, float]]
    top_terminals: int
    bot_terminals: list[int]

    @property
    def elements(self) -> float:
        return sum(self.w)

    @property
    def top_outside(self) -> float:
        return sum(self.top.values())

    @property
    def top_total(self) -> float:
        return self.elements + self.top_outside

    @property
    def share(self) -> float:
        return self.elements / self.top_total

    def bot_outside(self, i: int) -> float:
        return sum(self.bots[i].values())


def extraction(netlist: Path, d: Description, header: Path, workdir: Path) -> Extraction:
    """The weights and the capacitance outside the elements, MIM devices at the header's corner."""
    cell = weights_mod.read_cell(netlist, d.name)
    w, _ = weights_mod.weights_of(cell, d.units, header, workdir)
    found = outside(cell, d.units)
    mims = found.top_mims + [pair for group in found.bot_mims for pair in group]
    if mims:
        caps = iter(weights_mod.model_capacitance([dev for _, dev in mims], header, workdir / "outside"))
        for net, _ in found.top_mims:
            found.top[net] = found.top.get(net, 0.0) + next(caps)
        for i, group in enumerate(found.bot_mims):
            for net, _ in group:
                found.bots[i][net] = found.bots[i].get(net, 0.0) + next(caps)
    return Extraction(w, found.top, found.bots, found.top_terminals, found.bot_terminals)


# switch on-resistance

def write_switch_dut(d: Description, netlist: Path, header: Path, conditions: dict, workdir: Path) -> Path:
    """switch_ron_dut.spice: the header, the switch cell wrapped as subcircuit dut with the
    ports of SWITCH_PORTS in that order, and the deck's parameters."""
    cell = f"{d.name}_switch"
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise DatasheetError(f"cannot read the switch cell's netlist: {e}") from None
    cells = weights_mod.parse(text, str(netlist))
    if cell.lower() not in cells:
        raise DatasheetError(f"{netlist}: no subcircuit {cell}")
    ports = [p.upper() for p in cells[cell.lower()].ports]
    wanted = [name for name, _ in SWITCH_PORTS]
    if sorted(ports) != sorted(wanted):
        raise DatasheetError(f"{cell} has ports {' '.join(ports)}, not {' '.join(wanted)}")
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {cell} for the on-resistance deck", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".param vdd={conditions['vdd']:g} vrefp={conditions['vrefp']:g} vrefn={conditions['vrefn']:g} "
             f"vdrop={VDROP:g}",
             f".subckt dut {' '.join(wanted)}", f"xswitch {' '.join(ports)} {cell}", ".ends dut", ""]
    dut = workdir / "switch_ron_dut.spice"
    dut.write_text("\n".join(lines))
    return dut


def run_ngspice(deck: Path, names: list[str]) -> dict[str, float]:
    """Run a deck in its own folder and read `name = value` for each name; a failed run, a
    missing value or one that is not a positive number is an error."""
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise DatasheetError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"ngspice did not finish {deck} within {NGSPICE_TIMEOUT} s") from None
    log = deck.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
        raise DatasheetError(f"ngspice failed on {deck} (see {log})")
    out = {}
    for name in names:
        m = re.search(rf"^{name}\s*=\s*(\S+)", run.stdout, re.M)
        value = float(m.group(1)) if m else math.nan
        if not (value > 0 and math.isfinite(value)):
            raise DatasheetError(f"{deck}: {name} is {m.group(1) if m else 'missing'}, not a positive number "
                                 f"(see {log})")
        out[name] = value
    return out


def on_resistance(d: Description, netlist: Path, header: Path, conditions: dict, workdir: Path) -> dict[str, float]:
    """TGP's and TGN's resistance (ohm) at a DC operating point, VDROP across each."""
    write_switch_dut(d, netlist, header, conditions, workdir)
    if not SWITCH_DECK.is_file():
        raise DatasheetError(f"no deck at {SWITCH_DECK}")
    deck = workdir / SWITCH_DECK.name
    shutil.copy(SWITCH_DECK, deck)
    found = run_ngspice(deck, ["ron_tgp", "ron_tgn"])
    return {"tgp": found["ron_tgp"], "tgn": found["ron_tgn"]}


# kT/C noise

def ktc_noise(w: list[float], levels: int, vrefp: float, vrefn: float, temp_c: float, top_total: float,
              osr: int) -> dict[str, float]:
    """Hand figures: the noise charge that TOP's whole capacitance samples in one phase against
    the full-scale charge, the same per cycle and in band, and the voltage noise on TOP."""
    kt = BOLTZMANN * (temp_c + 273.15)
    charge = math.sqrt(kt * top_total)
    full_scale = (levels - 1) * sum(w) / len(w) * (vrefp - vrefn)
    phase_db = 20 * math.log10(charge / full_scale)
    cycle_db = phase_db + 10 * math.log10(2)
    return {"sampled": top_total, "charge": charge, "full_scale": full_scale, "phase_db": phase_db,
            "sine_db": phase_db + 10 * math.log10(2),
            "cycle_db": cycle_db, "band_db": cycle_db - 10 * math.log10(osr),
            "top_volts": math.sqrt(kt / top_total)}


# the document

def _ff(farads: float) -> str:
    return f"{farads * 1e15:.2f}"


def _by_net(caps: dict[str, float]) -> str:
    return ", ".join(f"{net} {_ff(c)}" for net, c in sorted(caps.items(), key=lambda kv: -kv[1]))


def spec_lines(d: Description, root: Path, limits: dict, values: dict, values_csv: Path, command: str) -> list[str]:
    corners = [c["name"] for c in limits.get("corner", [])]
    if values:
        stamp = datetime.datetime.fromtimestamp(values_csv.stat().st_mtime, datetime.timezone.utc)
        source = (f"Figures from `{command}`, `{_shown(values_csv, root)}` of {stamp:%Y-%m-%d %H:%M UTC}. "
                  f"A row that reads \"not measured\" had no figure in that run.")
    else:
        source = (f"There is no sign-off run in this tree yet, so every row reads \"not measured\". "
                  f"`{command}` measures them (`make test` runs it and writes this datasheet again).")
    lines = ["## Specification", "", source, "",
             "| row | limit | " + " | ".join(corners) + " | measured by | about |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in limits.get("spec", []):
        bound = (f"at most {row['max']}" if "max" in row else f"at least {row['min']}") + f" {row.get('unit', '')}"
        if row.get("stretch"):
            bound += " (stretch)"
        cells = []
        for c in corners:
            found = [v for (r, where), (v, _) in values.items() if r == row["name"] and where.startswith(c)]
            if not found:
                where_any = [v for (r, where), (v, _) in values.items() if r == row["name"]]
                found = where_any[:1] if row["name"] == "area" else []
            if row.get("samples") and found:
                worst = max(found, key=float) if "max" in row else min(found, key=float)
                cells.append(f"{float(worst):.4g} (worst of {len(found)})")
            else:
                cells.append(f"{float(found[0]):.4g}" if found else "not measured")
        bench, _, _ = row.get("figure", "").partition(".")
        part = f"cell `{bench}`" if bench in (d.name, f"{d.name}_array", f"{d.name}_switch") else f"bench `{bench}`"
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| `{row['name']}` | {bound} | " + " | ".join(cells) + f" | `{command}`, {part} | {about} |")
    return lines


def _shown(path: Path, root: Path) -> str:
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


@dataclass
class Views:
    """What the datasheet measures on the built views, without a sign-off run."""
    gds: Path
    netlist: Path
    width: float
    height: float
    x: Extraction
    ron: dict[str, float]
    noise: dict[str, float]
    bar: float
    conditions: dict
    conditions_from: str


def measure_views(d: Description, root: Path, out: Path, conditions: dict, conditions_from: str) -> Views:
    gds = root / "build" / d.name / f"{d.name}.gds"
    netlist = root / "build" / "extracted" / f"{d.name}.spice"
    width, height = slice_size(gds, d.name)
    header = out / "tt_header.spice"
    header.write_text(weights_mod.kit_header("tt", "nom", conditions["temp"]))
    x = extraction(netlist, d, header, out / "weights")
    ron = on_resistance(d, root / "build" / d.name / f"{d.name}_switch.spice", header, conditions, out / "switch_ron")
    noise = ktc_noise(x.w, d.levels, conditions["vrefp"], conditions["vrefn"], conditions["temp"], x.top_total, d.osr)
    bar = layout_png(gds, out / "layout.png", d.name)
    return Views(gds, netlist, width, height, x, ron, noise, bar, conditions, conditions_from)


def views_lines(d: Description, root: Path, v: Views, area_note: str) -> list[str]:
    x, ron, noise, cond = v.x, v.ron, v.noise, v.conditions
    mean = x.elements / d.units
    drop = f"{VDROP * 1e3:g} mV"
    top_devices = (f" TOP also reaches {x.top_terminals} transistor terminals, whose capacitance is in their models "
                   f"and not in these figures." if x.top_terminals else "")
    lines = ["## Figures from the views alone", "",
             f"`make` writes these without a sign-off run, from the slice's GDS, its extracted netlist "
             f"(`{_shown(v.netlist, root)}`, Magic, parasitic capacitance only) and the switch cell's schematic "
             f"netlist, with the kit's tt models at {cond['temp']:g} C ({v.conditions_from}). No limit applies "
             f"to them.", "",
             "| figure | value | how it was made |", "|---|---|---|",
             f"| slice area | {v.width:.3f} um x {v.height:.3f} um = {v.width * v.height:.1f} um2 | bounding box of "
             f"cell `{d.name}` in `{_shown(v.gds, root)}` (klayout.db){area_note} |",
             f"| TOP, all capacitance | {_ff(x.top_total)} fF | every capacitor on TOP in the extracted netlist, "
             f"and its MIM devices at tt (ngspice, kit model) |",
             f"| TOP, the elements' part | {_ff(x.elements)} fF | the sum of the weights w0 .. w{d.units - 1} "
             f"below: MIM devices and couplings between TOP and each BOTi |",
             f"| TOP, outside the elements | {_ff(x.top_outside)} fF ({_by_net(x.top) or 'none'}) | TOP to every "
             f"net but BOT0 .. BOT{d.units - 1}, by net (fF) |",
             f"| feedback factor of the array | {x.share:.4f} | elements' part over all of TOP, sum(w) / C_TOP |",
             f"| on-resistance of TGP at VREFP = {cond['vrefp']:g} V | {ron['tgp']:.0f} ohm, "
             f"{ron['tgp'] * mean * 1e9:.2f} ns with mean(w) | DC operating point at tt, VDD {cond['vdd']:g} V, "
             f"PH2 and D high, {drop} from VREFP to BOT (`benches/switch_ron.sp`) |",
             f"| on-resistance of TGN at VREFN = {cond['vrefn']:g} V | {ron['tgn']:.0f} ohm, "
             f"{ron['tgn'] * mean * 1e9:.2f} ns with mean(w) | the same, PH1 high and D low, {drop} from BOT "
             f"to VREFN |",
             f"| kT/C noise charge on TOP's capacitance, one phase | {noise['charge'] * 1e18:.1f} aC rms, "
             f"{noise['phase_db']:.1f} dB against the full-scale charge {noise['full_scale'] * 1e12:.3f} pC "
             f"({noise['sine_db']:.1f} dB against a full-scale sine's rms) | hand figure, sqrt(k T C_TOP) |",
             f"| the same, two phases, in band | {noise['cycle_db']:.1f} dB a cycle, {noise['band_db']:.1f} dB in "
             f"band | hand figure, x sqrt(2), then 1/OSR of it |",
             f"| kT/C voltage noise on TOP | {noise['top_volts'] * 1e6:.1f} uV rms | hand figure, sqrt(k T / C_TOP) |",
             "",
             f"The feedback factor of the array is the fraction of TOP's capacitance that is the elements'. It is "
             f"the part of a step on the plates that reaches TOP while TOP floats, and it shows what the parasitic "
             f"part costs the integrator. With an integrating capacitor C_I the operational amplifier's feedback "
             f"factor in PH2 is C_I / (C_I + C_TOP + C_in), C_in being its own input capacitance, against "
             f"C_I / (C_I + sum(w) + C_in) for bare elements.{top_devices}", "",
             f"The kT/C figures are worked out by hand from the extraction, not simulated. Every element is "
             f"switched in both phases, selected or not, so the end of each phase leaves a noise charge "
             f"sqrt(k T C_TOP) on TOP's whole capacitance (C_TOP = {noise['sampled'] * 1e15:.1f} fF, "
             f"T = {cond['temp'] + 273.15:.2f} K). It is compared with the full-scale charge "
             f"Q_FS = (levels - 1) mean(w) (VREFP - VREFN), a peak, as 20 log10(q / Q_FS). The pair's differential charge "
             f"swings by +-Q_FS, so a full-scale sine's rms is Q_FS / sqrt(2) and the figure against it reads "
             f"3.0 dB higher. PH1 and PH2 each sample it once, so a cycle carries sqrt(2) times as much, and "
             f"its white spectrum puts 1/OSR of the power (OSR {d.osr}) in band. sqrt(k T / C_TOP) is the noise "
             f"left on TOP when a switch on TOP opens.", "",
             f"The switches' on-resistance is their small-signal resistance at the reference they connect. A "
             f"source holds BOT {drop} off the reference, so the switch carries the current that charges the "
             f"element at the end of its phase. Times the mean weight it gives the settling time constant of the "
             f"switch alone, without the routes and the plate's other capacitance.", "",
             "### Capacitance of each plate net outside its element", "",
             f"All capacitance of BOTi in the extracted netlist except to TOP (fF). The references drive BOTi, "
             f"so this capacitance draws charge from them every cycle but moves none into TOP. Each BOTi also "
             f"reaches {_terminals(x.bot_terminals)} transistor terminals of its switches, whose junction and "
             f"overlap capacitance is in their models and not in these figures.", "",
             "| element | outside | to VSS | to other plates | to the rest |", "|---|---|---|---|---|"]
    plates = {f"bot{i}" for i in range(d.units)}
    for i, caps in enumerate(x.bots):
        vss = sum(c for net, c in caps.items() if net.lower() == "vss")
        others = sum(c for net, c in caps.items() if net.lower() in plates)
        lines.append(f"| BOT{i} | {_ff(x.bot_outside(i))} | {_ff(vss)} | {_ff(others)} | "
                     f"{_ff(x.bot_outside(i) - vss - others)} |")
    largest = max(range(d.units), key=x.bot_outside)
    least = min(range(d.units), key=x.bot_outside)
    return lines + ["", f"Largest on BOT{largest} ({_ff(x.bot_outside(largest))} fF), least on BOT{least} "
                        f"({_ff(x.bot_outside(least))} fF).", ""]


def cace_lines(d: Description, root: Path, limits_path: Path, config_path: Path, values: dict,
               folder: Path | None = None) -> list[str]:
    """CACE's figures of its last run beside the sign-off's, and the rows CACE does not run."""
    folder = Path(folder) if folder else root / "build" / d.name / "cace"
    signoff_dir = root / "build" / "signoff" / d.name
    try:
        result = cace.read_result(d, root, folder, limits_path, config_path,
                                  signoff_dir if (signoff_dir / "spec" / "values.csv").is_file() else None)
    except cace.CaceError as e:
        raise DatasheetError(f"CACE: {e}") from None
    doc = folder / "doc"
    lines = ["## CACE", "",
             f"CACE 2.13 characterised the extracted slice in run `{_shown(result.run, root)}`, with the netlist that "
             f"`signoff extract` writes as its pex netlist. Its own datasheet is `{_shown(doc / (d.name + '.md'), root)}`, "
             f"with its summary and plot in `{_shown(doc / (d.name + '_pex.md'), root)}`. Its testbenches are the "
             f"project's decks, included by the templates that `rimtile cace` writes into "
             f"`{_shown(folder / 'templates', root)}`.", ""]
    corners = sorted({c for runs in result.planned.values() for c, _ in runs if c})
    samples = max((n for runs in result.planned.values() for _, n in runs), default=0)
    lines += [f"The run covers the corners {', '.join(corners) or 'none'}"
              + (f" and mismatch samples 1 to {samples}" if samples else "")
              + ". `make datasheet` gives CACE every corner and sample of the specification, and `make test` "
              "the typical corner and the first sample, which the sign-off run has simulated already.", ""]
    if result.comparisons and result.same_netlist:
        lines += ["Each figure beside the sign-off run's, with the tolerance `rimtile cace-compare` holds it to in "
                  "`make test`.", "",
                  "| row | figure | corner | CACE | sign-off | unit | within | agree |",
                  "|---|---|---|---|---|---|---|---|"]
        for c in result.comparisons:
            if c.sample:
                continue
            shown = lambda v: "missing" if v is None else f"{v:.4g}"
            lines.append(f"| `{c.row}` | {c.figure} | {c.corner or 'the cell'} | {shown(c.cace)} | {shown(c.signoff)} | "
                         f"{c.unit} | {c.tolerance} | {'yes' if c.agrees else 'NO'} |")
        samples = [c for c in result.comparisons if c.sample]
        if samples:
            differ = [c for c in samples if not c.agrees]
            lines += ["", f"Mismatch samples compared one by one: {len(samples) - len(differ)} of {len(samples)} agree."]
    else:
        why = ("The sign-off run in this tree simulated another netlist of the slice, so CACE's figures stand alone:"
               if result.comparisons else "There is no sign-off run in this tree, so CACE's figures stand alone:")
        lines += [why, "", "| row | corner | sample | CACE |", "|---|---|---|---|"]
        for f in result.figures:
            lines.append(f"| `{f.row}` | {f.corner or 'the cell'} | {f.sample or ''} | {f.value:.4g} |")
    skipped = [r for p in result.params if not p.name for r in p.rows]
    if skipped:
        lines += ["", "Rows CACE does not run, with the sign-off run's figure:", "",
                  "| row | why not | sign-off |", "|---|---|---|"]
        for r in skipped:
            found = ", ".join(f"{where} {float(value):.4g} {unit}" for (row, where), (value, unit) in values.items()
                              if row == r.name)
            lines.append(f"| `{r.name}` | {r.reason} | {found or 'not measured'} |")
    return lines + [""]


def write(d: Description, root: Path, out: Path, limits: str | Path | None = None,
          config: str | Path | None = None, cace: str | Path | None = None) -> Path:
    root = Path(root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    limits_path = Path(limits) if limits else root / "signoff" / f"{d.name}.limits.toml"
    if not limits_path.is_absolute():
        limits_path = root / limits_path
    if limits and not limits_path.is_file():
        raise DatasheetError(f"no limits file {limits_path}")
    spec = tomllib.loads(limits_path.read_text()) if limits_path.is_file() else None
    config_path = Path(config) if config else limits_path.parent / f"{d.name}.toml"
    command = f"signoff run {_shown(config_path if config_path.is_absolute() else root / config_path, root)}"
    values_csv = root / "build" / "signoff" / d.name / "spec" / "values.csv"
    values = read_values(values_csv) if spec and values_csv.is_file() else {}
    v = measure_views(d, root, out, *typical_conditions(spec))
    try:
        loop.Modulator.of(d)
        served = ""
    except loop.LoopError as e:
        served = str(e)
    sndr = None if served else loop_bench.spectrum_png(d, v.x.w, out / "spectrum.png")[1]

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {d.name} datasheet", "",
             f"One slice of a {d.levels}-level switched-capacitor feedback DAC for a third-order delta-sigma "
             f"modulator: {d.units} unit elements of {d.unit_cap:g} fF (each {d.split} MIM sub-units in a "
             f"common-centroid array with a dummy ring and a guard ring), selected by data weighted averaging "
             f"({d.dwa_kind}). A differential DAC is two slices on the same references, P at code k and N at "
             f"{d.levels - 1} - k.", "",
             f"Written {when} by `python -m rimtile datasheet` (`rimtile/datasheet.py`) at commit {commit(root)}.", "",
             "## Pins", "", "| pin | direction | meaning |", "|---|---|---|"]
    for name, direction in slice_ports(d):
        meaning = PIN_MEANING.get(name) or (f"selection of element {name[1:]}, CMOS 0/VDD, changes only while PH1 "
                                            "is high, at least 2 ns clear of both of its ramps")
        lines.append(f"| {name} | {direction} | {meaning} |")

    # specification
    area_note = ""
    if spec:
        lines += ["", "## Operating conditions and corners", "",
                  "| corner | process | VDD (V) | temperature (C) | resistors and capacitors | VREFP, VREFN, vcm (V) | "
                  "fs (MHz) | phase (ns) |", "|---|---|---|---|---|---|---|---|"]
        for c in spec.get("corner", []):
            p = c["params"]
            lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nominal')} | "
                         f"{p['vrefp']}, {p['vrefn']}, {p['vcm']} | {p['fs'] / 1e6:g} | {p['tphase'] * 1e9:g} |")
        lines += [""] + spec_lines(d, root, spec, values, values_csv, command)
        signed = [value for (r, _), (value, _) in values.items() if r == "area"]
        area_note = f"; the row `area` takes signoff's figure `{d.name}.area_um2`, "
        if signed:
            same = abs(float(signed[0]) - v.width * v.height) < 0.01
            area_note += f"{float(signed[0]):.1f} um2 in the last run, " + ("the same" if same else "which differs")
        else:
            area_note += "not measured without a sign-off run"
    else:
        lines += ["", "## Specification", "",
                  f"This design has no limits: `{_shown(limits_path, root)}` does not exist, so the datasheet has "
                  f"no corners and no rows of a specification. The figures from the views below need none."]

    if cace:
        lines += [""] + cace_lines(d, root, limits_path, config_path if config_path.is_absolute() else root / config_path,
                                   values, Path(cace) if Path(cace).is_absolute() else root / cace)
    else:
        lines += ["", "## CACE", "", "`make datasheet` runs CACE on the extracted slice and adds its figures here.", ""]

    lines += [""] + views_lines(d, root, v, area_note)
    lines += [f"## Extracted unit weights (tt, {v.conditions['temp']:g} C)", "",
              "| element | " + " | ".join(str(i) for i in range(d.units)) + " |",
              "|---|" + "---|" * d.units,
              "| w (fF) | " + " | ".join(f"{w * 1e15:.3f}" for w in v.x.w) + " |", "",
              f"Spread {weights_mod.spread_pct(v.x.w):.4f}% (`rimtile/weights.py` on `{_shown(v.netlist, root)}`).",
              "", "## Layout", "", "![layout](layout.png)", "",
              f"`{_shown(v.gds, root)}`, drawn by KLayout. The ruler under the slice is {v.bar:g} um long.", "",
              "## Loop output at -45 dBFS", ""]
    if served:
        lines += [f"No spectrum: the behavioural loop cannot serve this design ({served}).", ""]
    else:
        lines += ["![spectrum](spectrum.png)", "",
                  f"The behavioural third-order loop (`rimtile/dsm/`) with these weights, 2^16 samples, fs/2048 "
                  f"input, 4-term Blackman-Harris window: SNDR {sndr:.1f} dB. The dashed line is the band edge.", ""]
    md = out / "datasheet.md"
    md.write_text("\n".join(lines))
    return md


def _terminals(counts: list[int]) -> str:
    low, high = min(counts), max(counts)
    return f"{low}" if low == high else f"{low} to {high}"


def main(d: Description, root: str = ".", out: str | None = None, limits: str | None = None,
         config: str | None = None, cace: str | None = None) -> int:
    import sys
    try:
        md = write(d, Path(root).resolve(), Path(out or f"build/{d.name}/datasheet"), limits, config, cace)
    except (OSError, DatasheetError, weights_mod.WeightsError, KeyError, ValueError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    print(f"datasheet: {md}")
    return 0
