"""python -m rimtile COMMAND ...

  name DESIGN.py                                               the design's name (its cells' and build folder's)
  kind DESIGN.py                                               dac (a DAC slice) or converter
  picture GDS --out PNG                                        a picture of a layout
  build DESIGN.py [--out DIR] [--views schematic,layout,lef]   write the design's views
  variant-config DESIGN.py [--out DIR]                         a sign-off configuration for a design without one
  weights DESIGN.py [--netlist F] [--header F] [--workdir D]   the weights bench (under signoff)
  check-layout GDS --design DESIGN.py                          the array's layout invariants
  check-tones                                                  the DWA tone cases of the reference paper
  loop [DESIGN.py] [--peak | --study | --budget | --extra-element]  the behavioural modulator (bench under signoff)
  inl DESIGN.py [CHARGES] [--full]                             endpoint INL from the inl (or inl_full) bench's charges
  inl-compare DESIGN.py --limits F --cut D --full D --where W  the inl bench against inl_full, run by run
  veriloga DESIGN.py --netlist F [--out DIR]                   Verilog-A model with the extracted weights, and its OSDI
  datasheet DESIGN.py [--out D] [--limits F] [--config F] [--cace D]  the datasheet (last sign-off and CACE runs)
  cace DESIGN.py --limits F --config F [--views D] [--out D] [--corners C] [--samples N]
                                                               CACE's datasheet description, templates and scripts
  cace-compare DESIGN.py --limits F --config F [--out DIR]     CACE's last run against the last sign-off run
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .primitives.params import DescriptionError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="rimtile")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("name", help="print the design's name").add_argument("design")
    sub.add_parser("kind", help="print dac or converter").add_argument("design")
    pic = sub.add_parser("picture", help="a PNG of a layout's GDS")
    pic.add_argument("gds")
    pic.add_argument("--out", required=True)
    vc = sub.add_parser("variant-config", help="a sign-off configuration for a design the project has none for")
    vc.add_argument("design")
    vc.add_argument("--out", default=None, help="folder (default build/NAME)")
    b = sub.add_parser("build", help="write every view of a design")
    b.add_argument("design")
    b.add_argument("--out", default=None, help="folder (default build/NAME)")
    b.add_argument("--views", default="schematic,layout,lef")
    w = sub.add_parser("weights", help="unit weights and their spread from an extracted netlist")
    w.add_argument("design")
    w.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    w.add_argument("--header", help="model header of the corner, default $SIGNOFF_HEADER")
    w.add_argument("--workdir", help="default $SIGNOFF_DIR")
    c = sub.add_parser("check-layout", help="units, dummy ring, common centroid, guard ring, matched routes, labels")
    c.add_argument("gds")
    c.add_argument("--design", help="the description whose guard-ring contact pitch the ring is held to")
    sub.add_parser("check-tones", help="DAC noise period and tones of DWA for the paper's five cases")
    lp = sub.add_parser("loop", help="the behavioural third-order modulator with the slice pair as its DAC")
    lp.add_argument("design", nargs="?")
    lp.add_argument("--peak", action="store_true", help="peak SNDR of the kept structure beside the paper's 121 dB")
    lp.add_argument("--study", action="store_true", help="the table of candidate loop structures")
    lp.add_argument("--budget", action="store_true", help="SNDR at 0.2%% and 0.05%% spread, and throughput")
    lp.add_argument("--extra-element", action="store_true",
                    help="eight against nine elements under the kit's MIM mismatch and the paper's section V case")
    lp.add_argument("--out", default=None, help="with --extra-element, the spectra's folder (default build/NAME/extra)")
    lp.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    lp.add_argument("--header", help="default $SIGNOFF_HEADER, else the kit's typical corner")
    lp.add_argument("--workdir", help="default $SIGNOFF_DIR")
    il = sub.add_parser("inl", help="endpoint INL from the inl bench's charges (its post)")
    il.add_argument("design")
    il.add_argument("charges", nargs="?", help="default $SIGNOFF_DIR/inl_charges.txt")
    il.add_argument("--full", action="store_true", help="the charges of every code at every pointer (inl_full)")
    ic = sub.add_parser("inl-compare", help="the inl bench's charges against the inl_full bench's, run by run")
    ic.add_argument("design")
    ic.add_argument("--limits", required=True, help="limits file whose inl row sets the tolerance (a tenth of it)")
    ic.add_argument("--cut", required=True, metavar="DIR", help="the inl bench's run folders (signoff's spec/inl)")
    ic.add_argument("--full", required=True, metavar="DIR", help="the inl_full bench's run folders")
    ic.add_argument("--where", required=True, help="run folders to compare, with commas (tt,ss_hot,tt_sample_1)")
    va = sub.add_parser("veriloga", help="Verilog-A model with the extracted weights, compiled by OpenVAF")
    va.add_argument("design")
    va.add_argument("--netlist", required=True)
    va.add_argument("--out", default=None, help="folder (default build/NAME)")
    ds = sub.add_parser("datasheet", help="the datasheet, with the figures of the last sign-off run")
    ds.add_argument("design")
    ds.add_argument("--out", default=None, help="folder (default build/NAME/datasheet)")
    ds.add_argument("--limits", default=None, help="limits file (default signoff/NAME.limits.toml)")
    ds.add_argument("--config", default=None, help="sign-off configuration that measures the rows")
    ds.add_argument("--cace", default=None, metavar="DIR", help="add CACE's last run in DIR, which must exist")
    ca = sub.add_parser("cace", help="CACE's datasheet description, testbench templates and scripts")
    cc = sub.add_parser("cace-compare", help="every figure of CACE's last run beside the last sign-off run's")
    for p in (ca, cc):
        p.add_argument("design")
        p.add_argument("--limits", required=True)
        p.add_argument("--config", required=True)
    ca.add_argument("--out", default=None, help="folder (default VIEWS/cace)")
    ca.add_argument("--views", default=None, help="the design's built views (default build/NAME)")
    ca.add_argument("--corners", default=None, help="only these corners, with commas between them (default all)")
    ca.add_argument("--samples", type=int, default=None, help="at most this many mismatch samples (default all)")
    cc.add_argument("--out", default=None, help="CACE's folder (default build/NAME/cace)")
    cc.add_argument("--signoff", default=None, help="the sign-off run (default build/signoff/NAME)")
    args = ap.parse_args(argv)
    if args.cmd == "loop" and (args.peak or args.study or args.budget):
        from .dsm import bench, study
        return bench.peak() if args.peak else study.main() if args.study else bench.budget()
    if args.cmd == "loop" and not args.design:
        print("rimtile loop: give a design, or --peak, --study or --budget", file=sys.stderr)
        return 2
    if args.cmd == "check-tones":
        from .tones import main as tones_main
        return tones_main()
    if args.cmd == "picture":
        from .views.picture import main as picture_main
        return picture_main(args.gds, args.out)
    from .design import kind, load_design
    design = getattr(args, "design", None)
    try:
        d = load_design(design) if design else None
    except (DescriptionError, FileNotFoundError, TypeError) as e:
        print(f"rimtile: {design}: {e}", file=sys.stderr)
        return 2
    converter = d is not None and kind(d) == "converter"
    if args.cmd == "check-layout":
        from .check_layout import Gaps, main as check_main
        pitch = round(d.guard_ring.contact_pitch * 1000) if d else None
        gaps = Gaps.of_core(d.array_params().core) if converter else None
        return check_main(args.gds, pitch, matched=not converter, gaps=gaps)
    if args.cmd == "name":
        print(d.name)
        return 0
    if args.cmd == "kind":
        print(kind(d))
        return 0
    if converter and args.cmd not in ("build", "variant-config"):
        print(f"rimtile: {args.cmd} takes a DAC slice, and {d.name} is a converter", file=sys.stderr)
        return 2
    if args.cmd == "variant-config":
        from .variant import write_config
        try:
            path = write_config(d, design, Path("."), Path(args.out or f"build/{d.name}"))
        except (OSError, ValueError, KeyError) as e:
            print(f"rimtile: variant-config of {d.name}: {e}", file=sys.stderr)
            return 1
        print(f"rimtile: {path}")
        return 0
    if args.cmd == "weights":
        from .weights import main as weights_main
        return weights_main(d, args.netlist, args.header, args.workdir)
    if args.cmd == "datasheet":
        from .datasheet import main as datasheet_main
        return datasheet_main(d, ".", args.out, args.limits, args.config, args.cace)
    if args.cmd == "cace":
        from .cace import CaceError, Selection, write as cace_write
        build = Path(args.views or f"build/{d.name}")
        out = Path(args.out or build / "cace")
        try:
            params = cace_write(d, design, Path("."), out, Path(args.limits), Path(args.config), build,
                                Path(f"build/extracted/{d.name}.spice"),
                                selection=Selection.parse(args.corners, args.samples))
        except (CaceError, OSError) as e:
            print(f"rimtile: cace of {d.name}: {e}", file=sys.stderr)
            return 1
        for p in params:
            for row in p.rows:
                print(f"{row.name}: " + (f"CACE parameter {p.name}" if p.name else f"not run by CACE, {row.reason}"))
        print(f"rimtile: {out / (d.name + '.yaml')}")
        return 0
    if args.cmd == "cace-compare":
        from .cace import main_compare
        return main_compare(d, Path("."), Path(args.out or f"build/{d.name}/cace"), Path(args.limits),
                            Path(args.config), Path(args.signoff or f"build/signoff/{d.name}"))
    if args.cmd == "veriloga":
        from .views.veriloga import main as va_main
        return va_main(d, args.netlist, args.out or f"build/{d.name}", f"build/{d.name}/veriloga")
    if args.cmd == "inl":
        from .inl import main as inl_main
        return inl_main(d, args.charges, args.full)
    if args.cmd == "inl-compare":
        from .inl import main_compare
        return main_compare(d, Path(args.limits), Path(args.cut), Path(args.full), args.where.split(","))
    if args.cmd == "loop" and args.extra_element:
        from .dsm.extra import main as extra_main
        return extra_main(d, args.netlist or f"build/extracted/{d.name}.spice", args.out or f"build/{d.name}/extra")
    if args.cmd == "loop":
        from .dsm.bench import bench
        return bench(d, args.netlist, args.header, args.workdir)
    if args.cmd == "build":
        from .build import build
        out = Path(args.out or f"build/{d.name}")
        views = tuple(v for v in args.views.split(",") if v)
        unknown = set(views) - {"schematic", "layout", "lef"}
        if unknown:
            print(f"rimtile: unknown views {sorted(unknown)}", file=sys.stderr)
            return 2
        try:
            build(d, out, views)
        except Exception as e:  # a failed tool run: say which and stop with an error
            print(f"rimtile: build of {d.name} failed: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
