#!/usr/bin/env python3
"""Unit weights by position in the extracted scdac9 array, with and without the core's VSS shield."""
from __future__ import annotations

import argparse
import statistics
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from rimtile import tech  # noqa: E402
from rimtile.design import load_design  # noqa: E402
from rimtile.primitives.cap_array import ArrayGeometry  # noqa: E402
from rimtile.magic.tcl import MagicError, Rect, box, run  # noqa: E402
from rimtile.weights import WeightsError, parse  # noqa: E402

FLAT = "flat"
VIA2_GDS = (69, 44)
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Magic gives every via2 cut inside a plate about 1 aF of coupling to TOP of its own, so a
# split element, with its eight cuts gone, sums about 8 aF under its joined net. The
# spare_cuts variant measures that term. The limit is 0.004% of a weight.
SUM_TOLERANCE_FF = 0.01


@dataclass(frozen=True)
class Variant:
    name: str
    split: bool
    shield: bool
    title: str
    spare_cuts_only: bool = False


VARIANTS = (
    Variant("joined", False, True, "As drawn"),
    Variant("split", True, True, "As drawn, plates split"),
    Variant("joined_unshielded", False, False, "No shield over the core"),
    Variant("split_unshielded", True, False, "No shield over the core, plates split"),
    Variant("spare_cuts", False, True, "As drawn, the unused pads' cuts erased", spare_cuts_only=True),
)
PAIRS = (("split", "joined"), ("split_unshielded", "joined_unshielded"))


class StudyError(RuntimeError):
    pass


# ---- layout ----------------------------------------------------------------------------


def core_windows(g: ArrayGeometry):
    """(core row, core column, element, window x, window y) of every core unit."""
    for r in range(g.n):
        for c in range(g.n):
            x, y = g.window(r + g.dr, c + g.dr)
            yield r, c, g.d.element_at(r, c), x, y


def plate_name(r: int, c: int) -> str:
    return f"plate_{r}_{c}"


def via2_pads(g: ArrayGeometry, spare_only: bool = False) -> list[tuple[int, int, str, Rect]]:
    """The core's via2 pads; spare_only keeps the one of each unit that no route leaves by."""
    pads = []
    for r, c, _, x, y in core_windows(g):
        # columns left of the centre leave by the left pad (rimtile.primitives.router)
        spare = "right" if c < g.n // 2 else "left"
        for side, pad in (("left", g.via2_left), ("right", g.via2_right)):
            if not spare_only or side == spare:
                pads.append((r, c, side, pad.moved(x, y)))
    return pads


def shield_rects(g: ArrayGeometry, x: int, y: int) -> list[Rect]:
    """The window minus the unit's own top plate."""
    t, P = g.top, g.P
    rects = (Rect(0, 0, P, t.y0), Rect(0, t.y1, P, P), Rect(0, t.y0, t.x0, t.y1), Rect(t.x1, t.y0, P, t.y1))
    return [r.moved(x, y) for r in rects]


def layout_script(g: ArrayGeometry, build: Path, variant: Variant) -> str:
    lines = [
        "drc off",
        "locking disable",
        f'addpath "{build}"',
        f"load {g.d.name}_array",
        "select top cell",
        "expand",
        f"flatten {FLAT}",
        f"load {FLAT}",
    ]

    if variant.split or variant.spare_cuts_only:
        # Erasing a cut in Magic clears its met2 and met3 too, so both are painted back to
        # keep the pad and the plate whole.
        for r, c, side, pad in via2_pads(g, variant.spare_cuts_only):
            lines += [
                box(pad),
                "select clear",
                "select area via2",
                f'if {{[lsearch -exact [lindex [what -list] 0] via2] >= 0}} {{puts "VIA2-ERASED {r} {c} {side}"}}',
                "select clear",
                "erase via2",
                "paint m3",
                "paint m2",
            ]
    if variant.split:
        for r, c, _, x, y in core_windows(g):
            px = tech.mid(g.plate.x0, g.capm.x0) + x
            py = tech.mid(g.plate.y0, g.plate.y1) + y
            lines += [box(Rect(px, py, px, py)), f"label {plate_name(r, c)} FreeSans 0.1 0 0 0 c m3"]

    if not variant.shield:
        for _, _, _, x, y in core_windows(g):
            for rect in shield_rects(g, x, y):
                lines += [box(rect), "erase m4"]

    lines += ["select top cell", "gds write layout.gds"]
    return wrap(lines, "layout")


def extract_script() -> str:
    # signoff's extraction commands, in its order
    lines = [
        "drc off",
        "gds read layout.gds",
        f'if {{[cellname list exists "{FLAT}"] eq 0}} {{ error {{the cell was not read}} }}',
        f'load "{FLAT}"',
        "select top cell",
        "expand",
        "extract do local",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        f"ext2spice -o {FLAT}.spice",
    ]
    return wrap(lines, "extract")


def wrap(lines: list[str], step: str) -> str:
    body = "\n".join("    " + line for line in lines)
    return (f"crashbackups stop\nif {{[catch {{\n{body}\n}} err]}} {{\n    puts stderr \"RIMTILE-ERROR: $err\"\n"
            f"    exit 1\n}}\nputs \"RIMTILE-DONE {step}\"\nquit -noprompt\n")


def run_variant(g: ArrayGeometry, build: Path, work: Path, variant: Variant) -> dict:
    folder = work / variant.name
    folder.mkdir(parents=True, exist_ok=True)
    times = {}

    layout = folder / "layout.tcl"
    layout.write_text(layout_script(g, build, variant))
    start = time.monotonic()
    log = run(layout, folder, [folder / "layout.gds"], folder / "layout.log")
    times["layout"] = time.monotonic() - start
    # Magic only warns about a subcell it cannot read, and goes on without it
    unread = [line for line in log.splitlines() if "couldn't be read" in line or "is unavailable" in line]
    if unread:
        raise MagicError(f"{variant.name}: {unread[0]} (log {folder / 'layout.log'})")

    extract = folder / "extract.tcl"
    extract.write_text(extract_script())
    start = time.monotonic()
    run(extract, folder, [folder / f"{FLAT}.spice"], folder / "extract.log")
    times["extract"] = time.monotonic() - start

    erased = [line.split()[1:] for line in log.splitlines() if line.startswith("VIA2-ERASED")]
    return {"variant": variant, "folder": folder, "times": times, "erased": erased}


# ---- GDS cut count ---------------------------------------------------------------------


def via2_cuts(gds: Path, pads: list[Rect]) -> tuple[int, int]:
    """via2 cuts in the whole cell and inside the core's pads."""
    try:
        import klayout.db as db
    except ImportError:
        raise StudyError("klayout.db is not installed: run with the project's .venv python") from None

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(FLAT)
    if top is None:
        raise StudyError(f"{gds} holds no cell {FLAT}")
    index = layout.find_layer(*VIA2_GDS)
    if index is None:
        raise StudyError(f"{gds} has no via2 layer {VIA2_GDS}")
    to_nm = layout.dbu * 1000
    total = inside = 0
    for shape in top.shapes(index).each():
        b = shape.bbox()
        cx, cy = b.center().x * to_nm, b.center().y * to_nm
        total += 1
        if any(p.x0 <= cx <= p.x1 and p.y0 <= cy <= p.y1 for p in pads):
            inside += 1
    return total, inside


# ---- netlist ---------------------------------------------------------------------------

def read_netlist(path: Path):
    """Coupling in fF by pair of nets, and the MIM devices as (net, net, w, l)."""
    try:
        cells = parse(path.read_text(), str(path))
    except (OSError, WeightsError) as err:
        raise StudyError(str(err)) from None
    coupling = defaultdict(float)
    mims = []
    nets = set()
    for cell in cells.values():
        for dev in cell.devices:
            nets.update(dev.nodes)
            if dev.name[0].upper() == "C":
                coupling[frozenset(dev.nodes)] += dev.value * 1e15
            elif dev.model == MIM_MODEL:
                mims.append((*dev.nodes, float(dev.params["w"]), float(dev.params["l"])))
    return coupling, mims, nets


def pair(coupling, a: str, b: str) -> float:
    return coupling.get(frozenset((a, b)), 0.0)


# ---- figures ---------------------------------------------------------------------------


def check_netlist(g: ArrayGeometry, variant: Variant, path: Path):
    coupling, mims, nets = read_netlist(path)
    d = g.d
    wanted = ["TOP", "VSS"] + [f"BOT{e}" for e in range(d.units)]
    if variant.split:
        wanted += [plate_name(r, c) for r, c, *_ in core_windows(g)]
    missing = [n for n in wanted if n not in nets]
    if missing:
        raise StudyError(f"{path}: no net {', '.join(missing)}")

    # every core plate on its own net (or its element's) against TOP, every dummy on VSS alone
    expected = defaultdict(int)
    for r, c, e, *_ in core_windows(g):
        expected[frozenset(("TOP", plate_name(r, c) if variant.split else f"BOT{e}"))] += 1
    expected[frozenset(("VSS",))] = g.g * g.g - g.n * g.n
    found = defaultdict(int)
    for a, b, w, l in mims:
        found[frozenset((a, b))] += 1
    wrong = sorted(" ".join(sorted(k)) for k in set(found) | set(expected) if found[k] != expected[k])
    if wrong:
        raise StudyError(f"{path}: MIM devices not on the expected nets ({'; '.join(wrong[:4])})")
    side = d.cap_side_nm / 1000
    if any(abs(w - side) > 1e-6 or abs(l - side) > 1e-6 for _, _, w, l in mims):
        raise StudyError(f"{path}: a MIM device is not {side} um square")
    return coupling


def weights(g: ArrayGeometry, coupling, split: bool):
    d = g.d
    plates = {}
    if split:
        for r, c, e, *_ in core_windows(g):
            plates[(r, c)] = pair(coupling, "TOP", plate_name(r, c))
    routes = {e: pair(coupling, "TOP", f"BOT{e}") for e in range(d.units)}
    return plates, routes


def outer(g: ArrayGeometry, r: int, c: int) -> bool:
    return r in (0, g.n - 1) or c in (0, g.n - 1)


def place(g: ArrayGeometry, r: int, c: int) -> str:
    end_row, side_column = r in (0, g.n - 1), c in (0, g.n - 1)
    if end_row and side_column:
        return "corner"
    if side_column:
        return "side column"
    return "end row" if end_row else "inner"


def report(g: ArrayGeometry, results: dict, signoff: dict | None) -> str:
    d = g.d
    mim = d.nominal_sub_cap_ff()
    out = []
    out.append(f"MIM part of every weight: {d.split} x {mim:.2f} fF, the kit's tt nominal model "
               f"(2 fF/um2 x ({d.cap_side_nm / 1000:.2f} + {tech.MIM_DW_UM}) um squared per sub-unit).\n")

    # joined extractions
    out.append("### Joined plates: coupling TOP-BOTi (fF)\n")
    head = "| element | as drawn | no shield over the core |"
    rule = "|---|---|---|"
    if signoff:
        head += " signoff slice netlist |"
        rule += "---|"
    out += [head, rule]
    for e in range(d.units):
        row = (f"| {e} | {results['joined']['routes'][e]:.4f} | "
               f"{results['joined_unshielded']['routes'][e]:.4f} |")
        if signoff:
            row += f" {signoff[e]:.4f} |"
        out.append(row)
    out.append("")

    per_cut = [(results["joined"]["routes"][e] - results["spare_cuts"]["routes"][e]) / d.split * 1000
               for e in range(d.units)]
    out.append(f"Magic's own TOP coupling per via2 cut, from the joined copy less the one with the unused "
               f"pads' cuts erased: {min(per_cut):.3f} to {max(per_cut):.3f} aF per cut, so a split element "
               f"(eight cuts gone) sums about {2 * d.split * statistics.fmean(per_cut) / 1000:.4f} fF "
               f"under its joined net.\n")

    summary = []
    for split_name, joined_name in PAIRS:
        res, ref = results[split_name], results[joined_name]
        title = res["variant"].title
        plates, routes = res["plates"], res["routes"]

        out.append(f"### {title}: TOP-plate coupling by unit (fF)\n")
        out += ["| row | column | element | place | TOP-plate |", "|---|---|---|---|---|"]
        for r, c, e, *_ in core_windows(g):
            out.append(f"| {r} | {c} | {e} | {place(g, r, c)} | {plates[(r, c)]:.4f} |")
        out.append("")

        totals = {}
        for e in range(d.units):
            totals[e] = sum(plates[p] for p in d.positions(e)) + routes[e]
        mean_total = statistics.fmean(totals.values())
        mean_weight = d.split * mim + mean_total
        out.append(f"### {title}: by element (fF)\n")
        out += ["| element | four plates | route | total | joined net | total - joined | weight | deviation (%) |",
                "|---|---|---|---|---|---|---|---|"]
        for e in range(d.units):
            four = sum(plates[p] for p in d.positions(e))
            joined = ref["routes"][e]
            deviation = (totals[e] - mean_total) / mean_weight * 100
            out.append(f"| {e} | {four:.4f} | {routes[e]:.4f} | {totals[e]:.4f} | {joined:.4f} | "
                       f"{totals[e] - joined:+.5f} | {d.split * mim + totals[e]:.3f} | {deviation:+.4f} |")
        spread = max(abs((d.split * mim + t) / mean_weight - 1) for t in totals.values()) * 100
        out.append("")

        outer_units = [v for (r, c), v in plates.items() if outer(g, r, c)]
        inner_units = [v for (r, c), v in plates.items() if not outer(g, r, c)]
        edge = statistics.fmean(outer_units) - statistics.fmean(inner_units)
        unit_weight = mean_weight / d.split
        by_place = defaultdict(list)
        for (r, c), v in plates.items():
            by_place[place(g, r, c)].append(v)
        summary.append((title, statistics.fmean(outer_units), statistics.fmean(inner_units), edge,
                        edge / unit_weight * 100, spread,
                        {k: statistics.fmean(v) for k, v in by_place.items()}))

    out.append("### Edge term\n")
    out.append(f"Outer ring of the core ({len(outer_units)} units, next to the dummies) against the inner "
               f"{len(inner_units)} units, in fF and in % of a sub-unit's mean weight (mean w_i / {d.split}). "
               f"Spread is max |w_i / mean - 1|.\n")
    out += ["| variant | outer | inner | edge term | edge term (%) | corner | side column | end row | spread (%) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for title, outer_mean, inner_mean, edge, percent, spread, means in summary:
        out.append(f"| {title} | {outer_mean:.4f} | {inner_mean:.4f} | {edge:+.4f} | {percent:+.4f} | "
                   f"{means['corner']:.4f} | {means['side column']:.4f} | {means['end row']:.4f} | {spread:.4f} |")
    return "\n".join(out) + "\n"


def signoff_couplings(path: Path, units: int) -> dict | None:
    if not path.is_file():
        return None
    coupling, _, nets = read_netlist(path)
    names = {n.upper(): n for n in nets}
    if "TOP" not in names or any(f"BOT{e}" not in names for e in range(units)):
        return None
    return {e: pair(coupling, names["TOP"], names[f"BOT{e}"]) for e in range(units)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", type=Path, default=REPO / "designs" / "scdac9.py")
    parser.add_argument("--build", type=Path, default=REPO / "build" / "scdac9")
    parser.add_argument("--work", type=Path, default=REPO / "build" / "weights_position")
    parser.add_argument("--signoff-netlist", type=Path,
                        default=REPO / "build" / "signoff" / "scdac9.extract.scdac9" / "netlists" / "scdac9.spice")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    d = load_design(args.design)
    g = ArrayGeometry(d.array_params())
    build = args.build.resolve()
    if not (build / f"{d.name}_array.mag").is_file():
        print(f"error: no {d.name}_array.mag in {build}", file=sys.stderr)
        return 1
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda v: run_variant(g, build, work, v), VARIANTS))
        results = {r["variant"].name: r for r in runs}

        # erased cuts, by Magic's selection and by the GDS
        pad_rects = [p for *_, p in via2_pads(g)]
        cuts = {name: via2_cuts(results[name]["folder"] / "layout.gds", pad_rects) for name in results}
        checks = [(name, joined, len(via2_pads(g))) for name, joined in PAIRS]
        checks.append(("spare_cuts", "joined", len(via2_pads(g, spare_only=True))))
        for name, joined, expected in checks:
            seen = len(results[name]["erased"])
            removed = cuts[joined][0] - cuts[name][0]
            left = cuts[joined][1] - cuts[name][1]
            print(f"{name}: via2 areas erased {seen}, GDS via2 cuts {cuts[joined][0]} -> {cuts[name][0]} "
                  f"(removed {removed}, {left} of them in the core's pads)")
            if not seen == removed == left == expected:
                raise StudyError(f"{name}: expected {expected} via2 cuts erased, found {seen} by Magic "
                                 f"and {removed} in the GDS")

        for name, res in results.items():
            coupling = check_netlist(g, res["variant"], res["folder"] / f"{FLAT}.spice")
            res["plates"], res["routes"] = weights(g, coupling, res["variant"].split)

        for name, joined in PAIRS:
            res = results[name]
            for e in range(d.units):
                total = sum(res["plates"][p] for p in d.positions(e)) + res["routes"][e]
                if abs(total - results[joined]["routes"][e]) > SUM_TOLERANCE_FF:
                    raise StudyError(f"{name}: element {e}'s route and plates sum to {total:.5f} fF, "
                                     f"the joined net {results[joined]['routes'][e]:.5f} fF")
    except (MagicError, StudyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    text = report(g, results, signoff_couplings(args.signoff_netlist, d.units))
    text += f"\nSplit sums agree with the joined nets within {SUM_TOLERANCE_FF} fF for every element.\n"
    text += "\n| variant | layout (s) | extraction (s) |\n|---|---|---|\n"
    for name, res in results.items():
        text += f"| {name} | {res['times']['layout']:.1f} | {res['times']['extract']:.1f} |\n"
    text += f"\nWall time {time.monotonic() - start:.1f} s with {args.jobs} Magic processes at a time.\n"
    print(text)
    (work / "weights_position.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
