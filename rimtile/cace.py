"""The slice's CACE datasheet: its description, testbench templates and post-processing scripts,
written from the design, its limits and its sign-off configuration, and CACE's run read back."""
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
from .blocks.scdac import PIN_MEANING, slice_ports
from .description import Description
from .revision import commit

CACE_FORMAT = 5.2

# The weights and loop benches are Python commands that read the netlist's capacitors. CACE
# simulates instead: the one-hot deck gives the nine weights at each corner, and the
# parameter's script takes the spread and the loop's figures from them.
WEIGHTS_DECK = "benches/weights_onehot.sp"
WEIGHTS_BENCHES = ("weights", "loop")

# Figures a deck prints beside its row's, shown in CACE's table without a limit. The settling
# error reads at the simulator's floor after 150 ns, so its 10 ns value is the one to compare.
ALSO = {"settle": {"error_10ns_pct": "%"}}

# Agreement with the sign-off run. The decks simulate the sign-off's own netlist, so their
# figures agree to CACE's four digits; the one-hot spread lies 2 to 3% under the netlist sum,
# and the chaotic loop moves by up to 1.8 dB under a change in the weights' 13th digit. Each
# is tighter than a factor of 2 (3 dB on a power ratio) and than the step between corners.
DECK_RATIO = 1.01
SPREAD_RATIO = 1.05
LOOP_DB = 2.5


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
    ratio: float = DECK_RATIO
    db: float = 0.0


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


def _prefix(unit: str) -> float:
    from cace.parameter.parameter_manager import ParameterManager  # noqa: F401, CACE's own import order
    from cace.common.spiceunits import spice_unit_convert
    return float(spice_unit_convert((unit, "1")))


def cace_unit(unit: str) -> tuple[str, float]:
    """The unit CACE shows a row in, and the factor from the figure as printed to CACE's base
    unit. CACE scales a limit by its unit's prefix and prints three decimals, so percentages
    go to ppm, where those decimals still hold the figure."""
    if unit in ("%", "% of full scale"):
        return "ppm", 0.01
    shown = {"um2": "µm²"}.get(unit) or (("µ" + unit[1:]) if unit.startswith("u") and len(unit) > 1 else unit)
    return shown, _prefix(shown)


def cace_limit(value: float, unit: str) -> float:
    shown, scale = cace_unit(unit)
    limit = float(f"{value * scale / _prefix(shown):.12g}")
    return int(limit) if limit.is_integer() else limit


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


def _other_cells(cells: set[str], d: Description) -> str:
    return (f"its deck instantiates {', '.join(sorted(cells))}, and CACE simulates the slice's extracted "
            f"netlist {d.name} alone")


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
        if bench_name == d.name and figure == "area_um2":
            row.parameter, row.result = "area", "area"
            params.setdefault("area", Parameter("area")).rows.append(row)
        elif bench_name not in by_name:
            row.reason = f"the configuration has no bench {bench_name}"
        elif bench_name in WEIGHTS_BENCHES:
            cells = deck_cells((root / WEIGHTS_DECK).read_text())
            result = {"spread_pct": "spread", "sndr_db": "sndr", "spur_dbfs": "spur"}.get(figure)
            if cells != {d.name}:
                row.reason = _other_cells(cells, d)
            elif result is None:
                row.reason = f"the one-hot deck gives no {figure}"
            else:
                p = params.setdefault("weights", Parameter(
                    "weights", WEIGHTS_DECK, bench_name,
                    echo={f"w{i}": (f"w{i}_ff", 1e-15) for i in range(d.units)},
                    script="weights", script_results=["spread", "sndr", "spur"]))
                row.parameter, row.result = "weights", result
                row.ratio, row.db = (SPREAD_RATIO, 0.0) if result == "spread" else (0.0, LOOP_DB)
                p.rows.append(row)
        else:
            bench = by_name[bench_name]
            deck = bench.get("deck")
            cells = deck_cells((root / deck).read_text()) if deck else set()
            if not deck:
                row.reason = f"bench {bench_name} is a command, not a deck"
            elif cells != {d.name}:
                row.reason = _other_cells(cells, d)
            elif bench.get("post") and "rimtile inl" not in bench["post"]:
                row.reason = f"CACE has no script for the post '{bench['post']}'"
            else:
                name = bench_name + ("_mismatch" if row.samples else "")
                p = params.setdefault(name, Parameter(name, deck, bench_name, samples=row.samples))
                if bench.get("post"):
                    p.echo = {"cycles": ("cs_cycles", 1.0)}
                    p.script = "inl"
                    p.script_results = list(dict.fromkeys(p.script_results + [figure, "inl_in_percent"]))
                else:
                    p.echo[figure] = (figure, cace_unit(unit)[1])
                    for extra, extra_unit in ALSO.get(bench_name, {}).items():
                        p.echo[extra] = (extra, cace_unit(extra_unit)[1])
                        p.also[extra] = extra_unit
                row.parameter, row.result = name, figure
                p.rows.append(row)
        if not row.parameter:
            params.setdefault("", Parameter("")).rows.append(row)
    for p in params.values():
        if p.deck:
            # the corner's supply and temperature as the simulation saw them, held to the label
            p.echo |= {"vdd": ("cace_vdd", 1.0), "temp": ("cace_temp", 1.0)}
    return list(params.values())


def corner_header(corner: dict, pdk_root: str | None) -> str:
    """Models, temperature, supply and parameters of one corner, without the mismatch switch
    and the seed, which the template sets."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    try:
        header = weights_mod.kit_header(corner["process"], res, corner["temp"], pdk_root, cap=cap,
                                        mismatch_switch=False)
    except weights_mod.WeightsError as e:
        raise CaceError(f"corner {corner['name']}: {e}") from None
    lines = header.splitlines()
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    lines += [".csparam cace_vdd={vdd}", f".csparam cace_temp={corner['temp']}"]
    return "\n".join(lines) + "\n"


def corner_words(corner: dict) -> str:
    passives = corner.get("res", "nom") if corner.get("res", "nom") == corner.get("cap", "nom") else \
        f"res {corner.get('res', 'nom')}, cap {corner.get('cap', 'nom')}"
    params = ", ".join(f"{k} {v:g}" for k, v in corner.get("params", {}).items())
    return f"{corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, passives {passives}, {params}"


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
    return {entry: {"value": cace_limit(row.limit[key], row.unit)}
            for key, entry in (("min", "minimum"), ("max", "maximum")) if key in row.limit}


def _spec(row: Row) -> dict:
    shown = row.name + (" (stretch)" if row.stretch else "")
    bound = " and ".join(f"{'at least' if k == 'min' else 'at most'} {v} {row.unit}" for k, v in row.limit.items())
    return {"display": shown, "description": f"{row.about} (limit {bound})".strip(), "unit": cace_unit(row.unit)[0],
            **_limit(row)}


@dataclass(frozen=True)
class Selection:
    """The corners and the number of mismatch samples CACE runs; None keeps every one the
    specification names. make test runs the typical corner and the first sample, since the
    sign-off run has simulated them all and CACE repeats it only as a second reading."""
    corners: tuple[str, ...] | None = None
    samples: int | None = None

    @classmethod
    def parse(cls, corners: str | None, samples: int | None) -> "Selection":
        names = tuple(c for c in (corners or "").split(",") if c) or None
        if samples is not None and samples < 1:
            raise CaceError(f"--samples {samples}: CACE runs at least one sample of a mismatch row")
        return cls(names, samples)

    def corners_of(self, limits: dict) -> list[str]:
        names = [c["name"] for c in limits["corner"]]
        if self.corners is None:
            return names
        unknown = [c for c in self.corners if c not in names]
        if unknown:
            raise CaceError(f"corners {', '.join(unknown)} are not in the limits ({', '.join(names)})")
        return [c for c in names if c in self.corners]

    def samples_of(self, row_samples: int) -> int:
        return row_samples if self.samples is None else min(row_samples, self.samples)


def datasheet(d: Description, params: list[Parameter], limits: dict, schematic: str, netlist: str,
              root: Path | None = None, selection: Selection = Selection()) -> dict:
    corners = selection.corners_of(limits)
    typical = next((c["name"] for c in limits["corner"] if c.get("process") == "tt"), limits["corner"][0]["name"])
    pins = {}
    for name, direction in slice_ports(d):
        meaning = PIN_MEANING.get(name) or f"selection of element {name[1:]}, CMOS 0/VDD, changes only while PH1 is high"
        pins[name] = {"description": meaning, "direction": direction}
    skipped = [r for p in params if not p.name for r in p.rows]
    description = f"{d.levels}-level switched-capacitor DAC slice with DWA over {d.units} unit elements."
    if skipped:
        description += " Not run by CACE: " + "; ".join(f"{r.name}, {r.reason}" for r in skipped) + "."
    sheet = {
        "name": d.name,
        "description": description,
        "commit": commit(root) if root else "unknown",
        "PDK": os.environ.get("PDK", "sky130A"),
        "cace_format": CACE_FORMAT,
        "paths": {"root": ".", "schematic": schematic, "magic": schematic, "layout": "layout",
                  "netlist": netlist, "templates": "templates", "scripts": "scripts", "runs": "runs",
                  "documentation": "doc"},
        "pins": pins,
        "default_conditions": {
            "corner": {"display": "corner",
                       "description": "; ".join(corner_words(c) for c in limits["corner"] if c["name"] in corners),
                       "enumerate": corners},
            "mismatch": {"display": "mismatch", "description": "the kit's mismatch switch MC_MM_SWITCH",
                         "typical": 0},
            "seed": {"display": "seed", "description": "ngspice's seed", "typical": 1},
        },
        "parameters": {},
    }
    for p in params:
        if not p.name:
            continue
        spec = {r.result: _spec(r) for r in p.rows}
        if p.name == "area":
            sheet["parameters"]["area"] = {"display": "area", "description": "the slice's bounding box",
                                           "spec": spec, "tool": "magic_area"}
            continue
        tool = {"template": f"{p.name}.sch", "format": "ascii", "suffix": ".data",
                "variables": list(p.echo), "spiceinit_path": "templates/spiceinit"}
        if p.script:
            tool |= {"script": f"{p.script}.py", "script_variables": p.script_results}
        for extra, unit in p.also.items():
            spec[extra] = {"display": extra, "unit": cace_unit(unit)[0], "maximum": {"value": "any"}}
        param = {"display": p.name, "description": f"the project's deck {p.deck}", "spec": spec,
                 "tool": {"ngspice": tool}}
        if p.samples:
            param["conditions"] = {"corner": {"enumerate": [typical]}, "mismatch": {"enumerate": [1]},
                                   "seed": {"enumerate": list(range(1, selection.samples_of(p.samples) + 1))}}
            # CACE plots a figure in its base unit under the label of the shown one, so the plot
            # takes the script's figure in percent, which has no unit of its own
            shown = "inl_in_percent" if "inl_in_percent" in p.script_results else p.rows[0].result
            param["plot"] = {f"{p.name}_by_seed": {"type": "xyplot", "xaxis": "seed", "yaxis": shown}}
        sheet["parameters"][p.name] = param
    return sheet


def write(d: Description, design: str, root: Path, out: Path, limits_path: Path, config_path: Path,
          build: Path, netlist: Path, pdk_root: str | None = None, selection: Selection = Selection()) -> list[Parameter]:
    """Everything CACE reads, under out; returns the plan with each row's parameter or reason."""
    limits, benches, rows = read_config(config_path, limits_path)
    params = plan(d, root, limits, benches, rows)
    # an unknown corner stops before anything is written
    selection.corners_of(limits)
    if not netlist.is_file():
        raise CaceError(f"no extracted netlist at {netlist}")
    for name in (f"{d.name}.sch", f"{d.name}.sym", f"{d.name}.mag"):
        if not (build / name).is_file():
            raise CaceError(f"no {name} in {build}")
    newer = [m.name for m in build.glob("*.mag") if m.stat().st_mtime > netlist.stat().st_mtime]
    if newer:
        raise CaceError(f"{netlist} is older than {', '.join(sorted(newer))}: extract the slice again (make views)")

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
    sheet = datasheet(d, params, limits, os.path.relpath(build, out), "netlist", root, selection)
    (out / f"{d.name}.yaml").write_text(
        f"# generated by rimtile/cace.py from {design}, {limits_path} and {config_path}; do not edit\n"
        + yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True, width=100))
    return params


# post-processing, called by the generated scripts inside CACE

def _single(results: dict, name: str) -> float:
    values = results.get(name)
    if not values or len(values) != 1:
        raise CaceError(f"expected one value of {name}, got {values!r}")
    return float(values[0])


def post_weights(design: str, results: dict, conditions: dict) -> dict:
    """Spread, SNDR and worst spur from the nine one-hot weights of one corner."""
    from .design import load_design
    from .dsm import bench
    d = load_design(design)
    w = [_single(results, f"w{i}") for i in range(d.units)]
    figures = bench.figures(d, w)
    return {"spread": [weights_mod.spread_pct(w) * 0.01], "sndr": [figures["sndr_db"]],
            "spur": [figures["spur_dbfs"]]}


def post_inl(design: str, results: dict, conditions: dict) -> dict:
    """Endpoint INL of one run from the charges the inl deck wrote into its folder."""
    from .design import load_design
    d = load_design(design)
    folder = conditions.get("simpath")
    if not folder:
        raise CaceError("the run's folder is not among the conditions")
    charges = inl_mod.read_charges(Path(folder) / "inl_charges.txt", inl_mod.cut_count(d.units, d.levels))
    # an aborted transient leaves ngspice's index vector 0, 1, 2 ... in place of the charges
    if abs(charges).max() >= 1e-9:
        raise CaceError(f"{folder}: charges up to {abs(charges).max():g} C are not a slice's (under 1 nC)")
    q, composition = inl_mod.compose(charges, d.units, d.levels)
    inl, _, _ = inl_mod.endpoint_inl(q)
    return {"inl_pct_fs": [inl * 0.01], "inl_in_percent": [inl], "composition_pct_fs": [composition * 0.01]}


# CACE's figures, read back from its run, beside the sign-off's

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
    """CACE's summary table: shown row name -> status and the values as shown."""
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
        rows[entry["Parameter"].removesuffix(" (stretch)")] = {**entry, "status": status}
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


def _conditions(folder: Path) -> dict:
    path = folder / "conditions.yaml"
    try:
        found = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise CaceError(f"cannot read {path}: {e}") from None
    if not isinstance(found, dict) or not found.get("corner"):
        raise CaceError(f"{path} names no corner")
    return found


def read_figures(run: Path, params: list[Parameter], limits: dict) -> list[Figure]:
    """Every row's figure at each corner (and each sample) from CACE's run, in the row's unit.
    Each run's corner and sample come from its own conditions, and its echoed supply and
    temperature must be the corner's."""
    corners = {c["name"]: c for c in limits["corner"]}
    summary = read_summary(run)
    figures = []
    for p in params:
        if not p.name:
            continue
        for row in p.rows:
            shown = summary.get(row.name)
            if shown is None:
                raise CaceError(f"CACE's summary has no row {row.name}")
            if shown["status"] not in ("pass", "fail"):
                raise CaceError(f"CACE's {row.name}: {shown['Status']}")
        if p.name == "area":
            for row in p.rows:
                value = _number(summary[row.name]["Max Value"], f"CACE's {row.name}")
                figures.append(Figure(row.name, "", value * _prefix(cace_unit(row.unit)[0]) / cace_unit(row.unit)[1]))
            continue
        path = run / "parameters" / p.name / "simulation_summary.csv"
        try:
            records = list(csv.DictReader(path.open(newline="")))
        except OSError as e:
            raise CaceError(f"cannot read {path}: {e}") from None
        if not records:
            raise CaceError(f"{path} is empty")
        columns = [(row.name, row.result, cace_unit(row.unit)[1]) for row in p.rows]
        columns += [(extra, extra, cace_unit(unit)[1]) for extra, unit in p.also.items()]
        for number, rec in enumerate(records, 2):
            where = f"{path}:{number}"
            cond = _conditions(path.parent / rec.get("run", ""))
            corner = corners.get(str(cond["corner"]))
            if corner is None:
                raise CaceError(f"{where}: corner {cond['corner']} is not in the limits")
            for name, want in (("vdd", corner["vdd"]), ("temp", corner["temp"])):
                got = _number(rec.get(name) or "", f"{where}: {name}")
                if abs(got - float(want)) > 1e-6 * max(1.0, abs(float(want))):
                    raise CaceError(f"{where}: simulated at {name} {got:g}, but corner {corner['name']} has {want}")
            mismatch = str(cond.get("mismatch", "0"))
            if mismatch != ("1" if p.samples else "0"):
                raise CaceError(f"{where}: mismatch switch {mismatch} in a run {'with' if p.samples else 'without'} "
                                f"samples")
            sample = int(cond.get("seed", 1)) if p.samples else 0
            for name, column, factor in columns:
                if rec.get(column) is None:
                    raise CaceError(f"{where}: no column {column}")
                figures.append(Figure(name, corner["name"], _number(rec[column], where) / factor, sample))
    return figures


def planned_runs(out: Path, name: str, params: list[Parameter]) -> dict[str, set[tuple[str, int]]]:
    """The (corner, sample) of every run that the description `rimtile cace` wrote asks CACE
    for, by parameter; the area has one, without a corner."""
    path = Path(out) / f"{name}.yaml"
    try:
        sheet = yaml.safe_load(path.read_text())
        default = [str(c) for c in sheet["default_conditions"]["corner"]["enumerate"]]
        described = sheet["parameters"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise CaceError(f"cannot read the corners CACE was given from {path}: {e!r}") from None
    runs = {}
    for p in params:
        if not p.name:
            continue
        if p.name not in described:
            raise CaceError(f"{path} has no parameter {p.name}")
        if p.name == "area":
            runs[p.name] = {("", 0)}
            continue
        conditions = described[p.name].get("conditions") or {}
        corners = [str(c) for c in conditions.get("corner", {}).get("enumerate", default)]
        seeds = [int(s) for s in conditions.get("seed", {}).get("enumerate", [])] if p.samples else [0]
        runs[p.name] = {(c, s) for c in corners for s in seeds}
    return runs


def agree(cace: float, signoff: float, ratio: float, db: float = 0.0) -> bool:
    """Within db decibels, or within the ratio either way; a zero agrees only with a zero."""
    if db:
        return abs(cace - signoff) <= db
    if cace == signoff:
        return True
    if cace == 0 or signoff == 0 or (cace > 0) != (signoff > 0):
        return False
    return 1 / ratio <= cace / signoff <= ratio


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


def same_netlist(signoff_dir: Path, netlist: Path, name: str) -> bool:
    """Whether the sign-off run simulated the netlist CACE did, as far as its benches' cells show."""
    ours = weights_mod.subckt(netlist.read_text(), name)
    if not ours:
        raise CaceError(f"{netlist} has no subcircuit {name}")
    seen = 0
    for cells in sorted(Path(signoff_dir).glob("spec/*/*/cells.spice")):
        theirs = weights_mod.subckt(cells.read_text(), name)
        if theirs:
            seen += 1
            if theirs != ours:
                return False
    if not seen:
        raise CaceError(f"no bench of the sign-off run in {signoff_dir} shows which netlist of {name} it simulated")
    return True


@dataclass
class Comparison:
    row: str
    figure: str
    corner: str
    sample: int
    cace: float | None
    signoff: float | None
    unit: str
    ratio: float = DECK_RATIO
    db: float = 0.0

    @property
    def agrees(self) -> bool:
        return self.cace is not None and self.signoff is not None and agree(self.cace, self.signoff, self.ratio, self.db)

    @property
    def tolerance(self) -> str:
        return f"{self.db:g} dB" if self.db else f"{100 * (self.ratio - 1):.3g} %"


def compare(params: list[Parameter], cace: list[Figure], signoff: list[Figure], signoff_dir: Path,
            planned: dict[str, set[tuple[str, int]]]) -> list[Comparison]:
    """Every figure of every run CACE was given, and of every run it made, beside the sign-off's,
    corner by corner and sample by sample; a figure that one side lacks is a comparison that
    fails. The sign-off's other corners and samples are not CACE's to repeat."""
    out = []
    for p in params:
        if not p.name:
            continue
        for row in p.rows:
            ours = {(f.corner, f.sample): f.value for f in cace if f.row == row.name}
            keys = planned[p.name] | set(ours)
            theirs = {(f.corner, f.sample): f.value for f in signoff if f.row == row.name and (f.corner, f.sample) in keys}
            for key in sorted(keys):
                out.append(Comparison(row.name, row.result, key[0], key[1], ours.get(key), theirs.get(key), row.unit,
                                      row.ratio, row.db))
            if row.samples and ours and theirs:
                pick = min if "min" in row.limit else max
                corner = min(key[0] for key in ours)
                out.append(Comparison(row.name, f"worst of {len(ours)} and {len(theirs)} samples", corner, 0,
                                      pick(ours.values()), pick(theirs.values()), row.unit, row.ratio, row.db))
        for extra, unit in p.also.items():
            for corner in sorted({c for c, _ in planned[p.name]}):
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
    same_netlist: bool | None = None
    planned: dict[str, set[tuple[str, int]]] = field(default_factory=dict)


def read_result(d: Description, root: Path, out: Path, limits_path: Path, config_path: Path,
                signoff_dir: Path | None) -> Result:
    limits, benches, rows = read_config(config_path, limits_path)
    corners = [c["name"] for c in limits["corner"]]
    params = plan(d, root, limits, benches, rows)
    run = latest_run(out)
    figures = read_figures(run, params, limits)
    planned = planned_runs(out, d.name, params)
    if signoff_dir is None:
        return Result(run, params, figures, [], planned=planned)
    same = same_netlist(signoff_dir, Path(out) / "netlist" / "pex" / f"{d.name}.spice", d.name)
    signoff = read_signoff(signoff_dir / "spec" / "values.csv", corners)
    order = {c: i for i, c in enumerate(corners)}
    rows = {r["name"]: i for i, r in enumerate(rows)}
    comparisons = sorted(compare(params, figures, signoff, signoff_dir, planned),
                         key=lambda c: (rows.get(c.row, len(rows)), c.figure, order.get(c.corner, -1), c.sample))
    return Result(run, params, figures, comparisons, same, planned)


def main_compare(d: Description, root: Path, out: Path, limits_path: Path, config_path: Path,
                 signoff_dir: Path) -> int:
    """Every figure CACE made beside the sign-off run's; exits 1 unless each pair agrees."""
    import sys
    try:
        result = read_result(d, root, out, limits_path, config_path, signoff_dir)
    except CaceError as e:
        print(f"cace-compare: {e}", file=sys.stderr)
        return 1
    if not result.same_netlist:
        print(f"cace-compare: the sign-off run in {signoff_dir} simulated another netlist of {d.name} than CACE's",
              file=sys.stderr)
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
              f"{c.unit:16s} within {c.tolerance:8s} {verdict}")
    print(f"cace-compare: {len(result.comparisons) - bad} of {len(result.comparisons)} agree, CACE run {result.run.name}")
    return 1 if bad else 0
