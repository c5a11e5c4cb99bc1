"""The slice's datasheet: pins, operating conditions, corners, every row of the specification
with the figures of the last sign-off run, a picture of the layout and the loop's spectrum."""
from __future__ import annotations

import csv
import datetime
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import circuit, weights as weights_mod
from .description import Description
from .dsm import bench as loop_bench

PIN_MEANING = {
    "TOP": "summing node, to the integrator's virtual ground",
    "VREFP": "upper reference, 1.35 V",
    "VREFN": "lower reference, 0.45 V",
    "PH1": "reset phase: every BOTi to VREFN",
    "PH2": "transfer phase: BOTi to VREFP where Di is high",
    "VDD": "1.8 V supply of the switch drivers",
    "VSS": "ground, the only net that taps the substrate",
}


def commit(root: Path) -> str:
    run = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return run.stdout.strip() or "unknown"


def read_values(path: Path) -> dict[tuple[str, str], tuple[str, str]]:
    """(row, where) -> (value, unit) from signoff's spec/values.csv."""
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            out[(rec["row"], rec["where"])] = (rec["value"], rec["unit"])
    return out


def layout_png(gds: Path, png: Path) -> Path:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 1000)
    return png


def write(d: Description, root: Path, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    limits = tomllib.loads((root / "signoff" / f"{d.name}.limits.toml").read_text())
    values_csv = root / "build" / "signoff" / d.name / "spec" / "values.csv"
    values = read_values(values_csv) if values_csv.is_file() else {}
    w = weights_mod.typical(root / "build" / "extracted" / f"{d.name}.spice", d, out / "weights")
    layout_png(root / "build" / d.name / f"{d.name}.gds", out / "layout.png")
    _, sndr = loop_bench.spectrum_png(d, w, out / "spectrum.png")

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {d.name} datasheet", "",
             f"One slice of a {d.levels}-level switched-capacitor feedback DAC for a third-order delta-sigma "
             f"modulator: {d.units} unit elements of {d.unit_cap:g} fF (each {d.split} MIM sub-units in a "
             f"common-centroid array with a dummy ring and a guard ring), selected by data weighted averaging "
             f"({d.dwa_kind}). A differential DAC is two slices on the same references, P at code k and N at "
             f"{d.levels - 1} - k.", "",
             f"Written {when} by `make datasheet` (`rimtile/datasheet.py`) at commit {commit(root)}.", "",
             "## Pins", "", "| pin | direction | meaning |", "|---|---|---|"]
    for name, direction in circuit.slice_ports(d):
        meaning = PIN_MEANING.get(name) or (f"selection of element {name[1:]}, CMOS 0/VDD, changes only while PH1 "
                                            "is high, at least 2 ns clear of both of its ramps")
        lines.append(f"| {name} | {direction} | {meaning} |")
    lines += ["", "## Operating conditions and corners", "",
              "| corner | process | VDD (V) | temperature (C) | resistors and capacitors | VREFP, VREFN, vcm (V) | "
              "fs (MHz) | phase (ns) |", "|---|---|---|---|---|---|---|---|"]
    for c in limits["corner"]:
        p = c["params"]
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'nominal')} | "
                     f"{p['vrefp']}, {p['vrefn']}, {p['vcm']} | {p['fs'] / 1e6:g} | {p['tphase'] * 1e9:g} |")
    corners = [c["name"] for c in limits["corner"]]
    source = (f"`signoff run signoff/{d.name}.toml`, `{values_csv.relative_to(root)}` of "
              f"{datetime.datetime.fromtimestamp(values_csv.stat().st_mtime, datetime.timezone.utc):%Y-%m-%d %H:%M UTC}"
              if values else "no sign-off run in this tree yet (`make test` makes one)")
    lines += ["", "## Specification", "", f"Figures from {source}.", "",
              "| row | limit | " + " | ".join(corners) + " | about |", "|---|---|" + "---|" * len(corners) + "---|"]
    for row in limits["spec"]:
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
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| `{row['name']}` | {bound} | " + " | ".join(cells) + f" | {about} |")
    lines += ["", "## Extracted unit weights (tt)", "",
              "| element | " + " | ".join(str(i) for i in range(d.units)) + " |",
              "|---|" + "---|" * d.units,
              "| w (fF) | " + " | ".join(f"{x * 1e15:.3f}" for x in w) + " |", "",
              f"Spread {weights_mod.spread_pct(w):.4f}% (`rimtile/weights.py` on `build/extracted/{d.name}.spice`).",
              "", "## Layout", "", "![layout](layout.png)", "",
              f"`build/{d.name}/{d.name}.gds`, drawn by KLayout.", "",
              "## Loop output at -45 dBFS", "", "![spectrum](spectrum.png)", "",
              f"The behavioural third-order loop (`rimtile/dsm/`) with these weights, 2^16 samples, fs/2048 input, "
              f"4-term Blackman-Harris window: SNDR {sndr:.1f} dB. The dashed line is the 20 kHz band edge.", ""]
    md = out / "datasheet.md"
    md.write_text("\n".join(lines))
    return md


def main(d: Description, root: str = ".", out: str | None = None) -> int:
    import sys
    try:
        md = write(d, Path(root).resolve(), Path(out or f"build/{d.name}/datasheet"))
    except (OSError, weights_mod.WeightsError, KeyError, ValueError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    print(f"datasheet: {md}")
    return 0
