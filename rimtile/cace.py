"""The slice's CACE datasheet: its description, testbench templates and post-processing scripts,
written from the design, its limits and its sign-off configuration."""
from __future__ import annotations

import csv
import os
import re
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import inl as inl_mod, weights as weights_mod
from .description import Description

CACE_FORMAT = 5.2

# limit units as CACE reads them, and the factor from the figure as printed to CACE's unit
UNITS = {
    "%": ("%", 0.01),
    "% of full scale": ("%", 0.01),
    "uA": ("µA", 1e-6),
    "dB": ("dB", 1.0),
    "dBFS": ("dBFS", 1.0),
    "um2": ("µm²", 1e-12),
    "mV": ("mV", 1e-3),
}

# The weights and loop benches are Python commands that read the netlist's capacitors. CACE
# simulates instead: the one-hot deck gives the nine weights at each corner, and the
# parameter's script takes the spread and the loop's figures from them.
WEIGHTS_DECK = "benches/weights_onehot.sp"
WEIGHTS_BENCHES = ("weights", "loop")

# Figures a deck prints beside its row's, shown in CACE's table without a limit. The settling
# error reads at the simulator's floor after 150 ns, so its 10 ns value is the one to compare.
ALSO = {"settle": {"error_10ns_pct": "%"}}

PINS = {
    "TOP": ("inout", "summing node, to the integrator's virtual ground"),
    "VREFP": ("inout", "upper reference"),
    "VREFN": ("inout", "lower reference"),
    "PH1": ("input", "reset phase, every BOTi to VREFN"),
    "PH2": ("input", "transfer phase, BOTi to VREFP where Di is high"),
    "VDD": ("inout", "supply of the switch drivers"),
    "VSS": ("inout", "ground, the only net that taps the substrate"),
}


class CaceError(Exception):
    pass


@dataclass
class Row:
    """One row of the specification and how CACE measures it, or why it does not."""
    name: str
    figure: str
    unit: str
    limit: dict
    stretch: bool = False
    samples: int = 0
    parameter: str = ""
    result: str = ""
    reason: str = ""
    about: str = ""


@dataclass
class Parameter:
    name: str
    deck: str = ""
    bench: str = ""
    echo: dict[str, tuple[str, float]] = field(default_factory=dict)
    script: str = ""
    script_results: list[str] = field(default_factory=list)
    samples: int = 0
    rows: list[Row] = field(default_factory=list)
    also: dict[str, str] = field(default_factory=dict)


def read_config(config: Path, limits: Path) -> tuple[dict, list[dict], list[dict]]:
    """(limits, benches, rows): the limits file and the configuration's own benches and rows."""
    try:
        lim = tomllib.loads(Path(limits).read_text())
        cfg = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CaceError(f"cannot read the limits or the configuration: {e}") from None
    if not lim.get("corner"):
        raise CaceError(f"{limits} has no corners")
    return lim, cfg.get("bench", []), lim.get("spec", []) + cfg.get("spec", [])


def deck_cells(text: str) -> set[str]:
    """The subcircuits a deck instantiates (last word of each X line)."""
    cells = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 2:
            cells.add(next(w for w in reversed(words) if "=" not in w))
    return cells


def deck_body(text: str, root: Path) -> str:
    """A deck without its title line and its .end, for inclusion in a template."""
    lines = text.splitlines()
    if not lines:
        raise CaceError("empty deck")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise CaceError("the deck does not end in .end")
    return "\n".join(body[:-1]).replace("$ROOT", str(root)) + "\n"


def plan(d: Description, root: Path, limits: dict, benches: list[dict], rows: list[dict]) -> list[Parameter]:
    """CACE's parameters for the rows it can run; every other row keeps its reason."""
    by_name = {b["name"]: b for b in benches}
    params: dict[str, Parameter] = {}
    for spec in rows:
        unit = spec.get("unit", "")
        limit = {k: spec[k] for k in ("min", "max") if k in spec}
        row = Row(spec["name"], spec["figure"], unit, limit, bool(spec.get("stretch")), int(spec.get("samples", 0)),
                  about=spec.get("about", ""))
        bench_name, _, figure = spec["figure"].partition(".")
        if unit not in UNITS:
            row.reason = f"CACE has no unit for '{unit}'"
        elif bench_name == d.name and figure == "area_um2":
            row.parameter, row.result = "area", "area"
            params.setdefault("area", Parameter("area")).rows.append(row)
        elif bench_name not in by_name:
            row.reason = f"the configuration has no bench {bench_name}"
        elif bench_name in WEIGHTS_BENCHES and deck_cells((root / WEIGHTS_DECK).read_text()) != {d.name}:
            row.reason = (f"its CACE deck {WEIGHTS_DECK} instantiates "
                          f"{', '.join(sorted(deck_cells((root / WEIGHTS_DECK).read_text())))}, not {d.name}")
        elif bench_name in WEIGHTS_BENCHES:
            p = params.setdefault("weights", Parameter(
                "weights", WEIGHTS_DECK, bench_name, echo={f"w{i}": (f"w{i}_ff", 1e-15) for i in range(d.units)},
                script="weights", script_results=["spread", "sndr", "spur"]))
            result = {"spread_pct": "spread", "sndr_db": "sndr", "spur_dbfs": "spur"}.get(figure)
            if result is None:
                row.reason = f"the one-hot deck gives no {figure}"
            else:
                row.parameter, row.result = "weights", result
                p.rows.append(row)
        else:
            bench = by_name[bench_name]
            deck = bench.get("deck")
            if not deck:
                row.reason = f"bench {bench_name} is a command, not a deck"
            else:
                cells = deck_cells((root / deck).read_text())
                if cells != {d.name}:
                    row.reason = (f"its deck instantiates {', '.join(sorted(cells))}; CACE simulates one netlist, "
                                  f"the slice {d.name}")
                elif bench.get("post") and "rimtile inl" not in bench["post"]:
                    row.reason = f"CACE has no script for the post '{bench['post']}'"
                else:
                    name = bench_name + ("_mismatch" if row.samples else "")
                    p = params.setdefault(name, Parameter(name, deck, bench_name, samples=row.samples))
                    if bench.get("post"):
                        p.echo = {"cycles": ("cs_cycles", 1.0)}
                        p.script, p.script_results = "inl", [figure, "inl_in_percent"]
                    else:
                        p.echo[figure] = (figure, UNITS[unit][1])
                        for extra, extra_unit in ALSO.get(bench_name, {}).items():
                            p.echo[extra] = (extra, UNITS[extra_unit][1])
                            p.also[extra] = extra_unit
                    row.parameter, row.result = name, figure
                    p.rows.append(row)
        if not row.parameter:
            params.setdefault("", Parameter("")).rows.append(row)
    return list(params.values())


def corner_header(corner: dict, pdk_root: str | None) -> str:
    """Models, temperature, supply and parameters of one corner, without the mismatch switch
    and the seed, which the template sets."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res != cap:
        raise CaceError(f"corner {corner['name']}: the kit pairs res and cap, got {res} and {cap}")
    try:
        header = weights_mod.kit_header(corner["process"], res, corner["temp"], pdk_root)
    except weights_mod.WeightsError as e:
        raise CaceError(f"corner {corner['name']}: {e}") from None
    lines = [l for l in header.splitlines() if not l.startswith(".param MC_MM_SWITCH")]
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def template(p: Parameter, d: Description) -> str:
    """An xschem testbench whose code block includes the corner, the slice and the project's deck."""
    code = [
        ".param MC_MM_SWITCH=CACE\\{mismatch=0\\}",
        ".option seed=CACE\\{seed=1\\}",
        ".include CACE\\{templates\\}/corners/CACE\\{corner\\}.spice",
        ".include CACE\\{DUT_path\\}",
        f".include CACE\\{{templates\\}}/decks/{p.name}.spice",
        ".control",
    ]
    names = []
    for i, (result, (printed, scale)) in enumerate(p.echo.items()):
        code.append(f"let cace_{i} = {printed} * {scale!r}")
        names.append(f"$&cace_{i}")
    code.append(f"echo {' '.join(names)} > CACE\\{{simpath\\}}/CACE\\{{filename\\}}_CACE\\{{N\\}}.data")
    code.append(".endc")
    value = "\n".join(code)
    return (
        "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        f"T {{CACE testbench of {d.name}: the project's deck {p.deck}}} 0 -60 0 0 0.4 0.4 {{}}\n"
        f"C {{devices/code.sym}} 0 0 0 0 {{name=DECK only_toplevel=false value=\"\n{value}\n\"}}\n"
    )


SCRIPT = '''# generated by rimtile/cace.py for {design}; write it again with `rimtile cace`
from rimtile import cace


def postprocess(results, conditions):
    return cace.post_{kind}({design!r}, results, conditions)
'''


def _limit(row: Row) -> dict:
    out = {}
    for key, entry in (("min", "minimum"), ("max", "maximum")):
        if key in row.limit:
            out[entry] = {"value": row.limit[key]} | ({"fail": False} if row.stretch else {})
    return out


def datasheet(d: Description, params: list[Parameter], limits: dict, schematic: str, netlist: str) -> dict:
    corners = [c["name"] for c in limits["corner"]]
    typical = next((c["name"] for c in limits["corner"] if c.get("process") == "tt"), corners[0])
    pins = {name: {"description": meaning, "direction": direction} for name, (direction, meaning) in PINS.items()}
    for i in range(d.units):
        pins[f"D{i}"] = {"description": f"selection of element {i}, CMOS 0/VDD, changes only in PH1",
                         "direction": "input"}
    sheet = {
        "name": d.name,
        "description": f"{d.levels}-level switched-capacitor DAC slice with DWA over {d.units} unit elements",
        "PDK": "sky130A",
        "cace_format": CACE_FORMAT,
        "paths": {"root": ".", "schematic": schematic, "magic": schematic, "layout": "layout",
                  "netlist": netlist, "templates": "templates", "scripts": "scripts", "runs": "runs",
                  "documentation": "doc"},
        "pins": pins,
        "default_conditions": {
            "corner": {"display": "corner", "description": "process, supply, temperature and passives of the limits",
                       "enumerate": corners},
            "mismatch": {"display": "mismatch", "description": "the kit's mismatch switch", "typical": 0},
            "seed": {"display": "seed", "description": "ngspice's seed", "typical": 1},
        },
        "parameters": {},
    }
    for p in params:
        if not p.name:
            continue
        if p.name == "area":
            spec = {r.result: {"display": r.name, "description": r.about, "unit": UNITS[r.unit][0], **_limit(r)}
                    for r in p.rows}
            sheet["parameters"]["area"] = {"display": "area", "description": "the slice's bounding box",
                                           "spec": spec, "tool": "magic_area"}
            continue
        tool = {"template": f"{p.name}.sch", "format": "ascii", "suffix": ".data",
                "variables": list(p.echo), "spiceinit_path": "templates/spiceinit"}
        if p.script:
            tool |= {"script": f"{p.script}.py", "script_variables": p.script_results}
        spec = {r.result: {"display": r.name, "description": r.about, "unit": UNITS[r.unit][0], **_limit(r)}
                for r in p.rows}
        for extra, unit in p.also.items():
            spec[extra] = {"display": extra, "unit": UNITS[unit][0], "maximum": {"value": "any"}}
        param = {"display": p.name, "description": f"the project's deck {p.deck}", "spec": spec,
                 "tool": {"ngspice": tool}}
        if p.samples:
            param["conditions"] = {"corner": {"enumerate": [typical]}, "mismatch": {"enumerate": [1]},
                                   "seed": {"enumerate": list(range(1, p.samples + 1))}}
            # CACE plots a figure in its base unit under the label of the shown one, so the plot
            # takes the script's figure in percent, which has no unit of its own
            shown = "inl_in_percent" if "inl_in_percent" in p.script_results else p.rows[0].result
            param["plot"] = {f"{p.name}_by_seed": {"type": "xyplot", "xaxis": "seed", "yaxis": shown}}
        sheet["parameters"][p.name] = param
    return sheet


def write(d: Description, design: str, root: Path, out: Path, limits_path: Path, config_path: Path,
          build: Path, netlist: Path, pdk_root: str | None = None) -> list[Parameter]:
    """Everything CACE reads, under out; returns the plan with each row's parameter or reason."""
    limits, benches, rows = read_config(config_path, limits_path)
    params = plan(d, root, limits, benches, rows)
    if not netlist.is_file():
        raise CaceError(f"no extracted netlist at {netlist}")
    for name in (f"{d.name}.sch", f"{d.name}.sym", f"{d.name}.mag"):
        if not (build / name).is_file():
            raise CaceError(f"no {name} in {build}")
    # CACE exits 0 on a description it cannot read, so an earlier run must not stay behind to be read
    for old in ("runs", "doc"):
        shutil.rmtree(out / old, ignore_errors=True)
    templates = out / "templates"
    for sub in ("decks", "corners"):
        (templates / sub).mkdir(parents=True, exist_ok=True)
    (out / "scripts").mkdir(exist_ok=True)
    (out / "netlist" / "pex").mkdir(parents=True, exist_ok=True)

    # CACE skips its own extraction when the pex netlist is newer than the layout
    shutil.copyfile(netlist, out / "netlist" / "pex" / f"{d.name}.spice")
    for corner in limits["corner"]:
        (templates / "corners" / f"{corner['name']}.spice").write_text(corner_header(corner, pdk_root))
    (templates / "spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    design_path = str(Path(design).resolve())
    for p in params:
        if not p.deck:
            continue
        (templates / "decks" / f"{p.name}.spice").write_text(deck_body((root / p.deck).read_text(), root.resolve()))
        (templates / f"{p.name}.sch").write_text(template(p, d))
        if p.script:
            (out / "scripts" / f"{p.script}.py").write_text(SCRIPT.format(design=design_path, kind=p.script))
    sheet = datasheet(d, params, limits, os.path.relpath(build, out), "netlist")
    (out / f"{d.name}.yaml").write_text(
        f"# generated by rimtile/cace.py from {design}, {limits_path} and {config_path}; do not edit\n"
        + yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))
    return params


# post-processing, called by the generated scripts inside CACE

def _single(results: dict, name: str) -> float:
    values = results.get(name)
    if not values or len(values) != 1:
        raise CaceError(f"expected one value of {name}, got {values!r}")
    return float(values[0])


def post_weights(design: str, results: dict, conditions: dict) -> dict:
    """Spread, SNDR and worst spur from the nine one-hot weights of one corner."""
    from .description import load_design
    from .dsm import bench
    d = load_design(design)
    w = [_single(results, f"w{i}") for i in range(d.units)]
    figures = bench.figures(d, w)
    return {"spread": [weights_mod.spread_pct(w) * 0.01], "sndr": [figures["sndr_db"]],
            "spur": [figures["spur_dbfs"]]}


def post_inl(design: str, results: dict, conditions: dict) -> dict:
    """Endpoint INL of one run from the charges the inl deck wrote into its folder."""
    from .description import load_design
    d = load_design(design)
    folder = conditions.get("simpath")
    if not folder:
        raise CaceError("the run's folder is not among the conditions")
    q = inl_mod.read_charges(Path(folder) / "inl_charges.txt", d.units * d.levels).reshape(d.units, d.levels)
    inl, _, _ = inl_mod.endpoint_inl(q)
    return {"inl_pct_fs": [inl * 0.01], "inl_in_percent": [inl]}


# CACE's figures, read back from its run, beside the sign-off's

DB_UNITS = ("dB", "dBFS")
RATIO = 1.5
DB = 4.0
STATUS = {"Pass": "pass", "Fail": "fail", "Error": "error", "Skip": "skip", "Unknown": "unknown", "Cancel": "cancel"}


@dataclass
class Figure:
    row: str
    corner: str
    value: float
    sample: int = 0


def latest_run(out: Path) -> Path:
    runs = sorted((Path(out) / "runs").glob("RUN_*"))
    if not runs:
        raise CaceError(f"no CACE run under {Path(out) / 'runs'}")
    return runs[-1]


def read_summary(run: Path) -> dict[str, dict]:
    """CACE's summary table: display name -> status and the values as shown."""
    path = run / "summary.md"
    try:
        text = path.read_text()
    except OSError as e:
        raise CaceError(f"cannot read CACE's summary: {e}") from None
    rows, header = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip().replace("\u200b", "") for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line) <= set("|:- "):
            continue
        if len(cells) != len(header):
            raise CaceError(f"{path}:{number}: {len(cells)} cells under a header of {len(header)}")
        entry = dict(zip(header, cells))
        status = STATUS.get(entry.get("Status", "").split(" ")[0])
        if status is None:
            raise CaceError(f"{path}:{number}: unknown status '{entry.get('Status')}'")
        rows[entry["Parameter"]] = {**entry, "status": status}
    if header is None:
        raise CaceError(f"{path} has no table")
    return rows


def _number(text: str, where: str) -> float:
    try:
        value = float(text.split()[0])
    except (ValueError, IndexError):
        raise CaceError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CaceError(f"{where}: '{text}' is not finite")
    return value


def read_figures(run: Path, params: list[Parameter], typical: str) -> list[Figure]:
    """Every row's figure at each corner (and each sample) from CACE's run, in the row's unit."""
    summary = read_summary(run)
    figures = []
    for p in params:
        for row in p.rows if p.name else []:
            shown = summary.get(row.name)
            if shown is None:
                raise CaceError(f"CACE's summary has no row {row.name}")
            if shown["status"] not in ("pass", "fail"):
                raise CaceError(f"CACE's {row.name}: {shown['Status']}")
            if p.name == "area":
                figures.append(Figure(row.name, "", _number(shown["Max Value"], f"CACE's {row.name}")))
                continue
            path = run / "parameters" / p.name / "simulation_summary.csv"
            try:
                records = list(csv.DictReader(path.open(newline="")))
            except OSError as e:
                raise CaceError(f"cannot read {path}: {e}") from None
            if not records:
                raise CaceError(f"{path} is empty")
            scale = UNITS[row.unit][1]
            columns = [(row.name, row.result, scale)]
            if row is p.rows[0]:
                columns += [(extra, extra, UNITS[unit][1]) for extra, unit in p.also.items()]
            for number, rec in enumerate(records, 2):
                for name, column, factor in columns:
                    if rec.get(column) is None:
                        raise CaceError(f"{path}:{number}: no column {column}")
                    value = _number(rec[column], f"{path}:{number}") / factor
                    figures.append(Figure(name, rec.get("corner", typical), value, int(rec.get("seed", 0) or 0)))
    return figures


def worst(figures: list[Figure], row: Row) -> Figure:
    """The figure that comes closest to the row's limit, or goes furthest past it."""
    if not figures:
        raise CaceError(f"no figure of {row.name}")
    return (min if "min" in row.limit else max)(figures, key=lambda f: f.value)


def agree(cace: float, signoff: float, unit: str) -> bool:
    """Within 4 dB, or within a factor of 1.5; a factor of 2 or 6 dB never passes."""
    if unit in DB_UNITS:
        return abs(cace - signoff) <= DB
    if cace == signoff:
        return True
    if cace == 0 or signoff == 0 or (cace > 0) != (signoff > 0):
        return False
    return 1 / RATIO <= cace / signoff <= RATIO


_SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_signoff(values_csv: Path, corners: list[str]) -> list[Figure]:
    """The sign-off run's figures from its values table; a cell figure has no corner."""
    try:
        records = list(csv.DictReader(Path(values_csv).open(newline="")))
    except OSError as e:
        raise CaceError(f"cannot read the sign-off's figures: {e}") from None
    figures = []
    for number, rec in enumerate(records, 2):
        if not rec.get("row") or rec.get("where") is None or rec.get("value") is None:
            raise CaceError(f"{values_csv}:{number}: not a row of figures")
        where, sample = rec["where"], 0
        m = _SAMPLE.match(where)
        if m:
            where, sample = m.group(1), int(m.group(2))
        if where not in corners:
            where = ""
        figures.append(Figure(rec["row"], where, _number(rec["value"], f"{values_csv}:{number}"), sample))
    return figures


def read_printed(log: Path, name: str) -> float:
    """A figure that a deck printed as 'name = value' in the sign-off run's log."""
    try:
        text = Path(log).read_text()
    except OSError as e:
        raise CaceError(f"cannot read {log}: {e}") from None
    found = [v for n, v in _PRINTED.findall(text) if n == name]
    if len(found) != 1:
        raise CaceError(f"{log}: {len(found)} lines '{name} = ...'")
    return _number(found[0], str(log))


@dataclass
class Comparison:
    row: str
    figure: str
    corner: str
    sample: int
    cace: float | None
    signoff: float | None
    unit: str

    @property
    def agrees(self) -> bool:
        return self.cace is not None and self.signoff is not None and agree(self.cace, self.signoff, self.unit)


def compare(params: list[Parameter], cace: list[Figure], signoff: list[Figure], signoff_dir: Path,
            corners: list[str]) -> list[Comparison]:
    """Every figure of every row CACE runs beside the sign-off's, corner by corner and sample by sample;
    a figure that one side lacks is a comparison that fails."""
    out = []
    for p in params:
        if not p.name:
            continue
        for row in p.rows:
            ours = {(f.corner, f.sample): f.value for f in cace if f.row == row.name}
            theirs = {(f.corner, f.sample): f.value for f in signoff if f.row == row.name}
            for key in sorted(set(ours) | set(theirs)):
                out.append(Comparison(row.name, row.result, key[0], key[1], ours.get(key), theirs.get(key), row.unit))
            if row.samples and ours and theirs:
                pick = min if "min" in row.limit else max
                corner = min(key[0] for key in ours)
                out.append(Comparison(row.name, f"worst of {len(ours)} and {len(theirs)} samples", corner, 0,
                                      pick(ours.values()), pick(theirs.values()), row.unit))
        for extra, unit in p.also.items():
            for corner in corners:
                ours = [f.value for f in cace if f.row == extra and f.corner == corner]
                try:
                    theirs = read_printed(signoff_dir / "spec" / p.bench / corner / "run.log", extra)
                except CaceError:
                    theirs = None
                out.append(Comparison(p.rows[0].name, extra, corner, 0, ours[0] if len(ours) == 1 else None,
                                      theirs, unit))
    return out


@dataclass
class Result:
    """A CACE run read back: its folder, the plan, its figures and their comparison with the sign-off's."""
    run: Path
    params: list[Parameter]
    figures: list[Figure]
    comparisons: list[Comparison]


def read_result(d: Description, root: Path, out: Path, limits_path: Path, config_path: Path,
                signoff_dir: Path | None) -> Result:
    limits, benches, rows = read_config(config_path, limits_path)
    corners = [c["name"] for c in limits["corner"]]
    typical = next((c["name"] for c in limits["corner"] if c.get("process") == "tt"), corners[0])
    params = plan(d, root, limits, benches, rows)
    run = latest_run(out)
    figures = read_figures(run, params, typical)
    comparisons = []
    if signoff_dir is not None:
        signoff = read_signoff(signoff_dir / "spec" / "values.csv", corners)
        order = {c: i for i, c in enumerate(corners)}
        rows = {r["name"]: i for i, r in enumerate(rows)}
        comparisons = sorted(compare(params, figures, signoff, signoff_dir, corners),
                             key=lambda c: (rows.get(c.row, len(rows)), c.figure, order.get(c.corner, -1), c.sample))
    return Result(run, params, figures, comparisons)


def main_compare(d: Description, root: Path, out: Path, limits_path: Path, config_path: Path,
                 signoff_dir: Path) -> int:
    """Every figure CACE made beside the sign-off run's; exits 1 unless each pair agrees."""
    import sys
    try:
        result = read_result(d, root, out, limits_path, config_path, signoff_dir)
    except CaceError as e:
        print(f"cace-compare: {e}", file=sys.stderr)
        return 1
    if not result.comparisons:
        print("cace-compare: nothing to compare", file=sys.stderr)
        return 1
    bad = 0
    for c in result.comparisons:
        where = c.corner + (f" sample {c.sample}" if c.sample else "")
        shown = lambda v: "missing" if v is None else f"{v:.6g}"
        verdict = "agree" if c.agrees else "DIFFER"
        bad += not c.agrees
        print(f"{c.row:20s} {c.figure:28s} {where:16s} CACE {shown(c.cace):>12s}  sign-off {shown(c.signoff):>12s}  "
              f"{c.unit:16s} {verdict}")
    print(f"cace-compare: {len(result.comparisons) - bad} of {len(result.comparisons)} agree "
          f"(within a factor of {RATIO}, or {DB} dB), CACE run {result.run.name}")
    return 1 if bad else 0
