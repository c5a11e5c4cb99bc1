#!/usr/bin/env python3
"""The crossings' figures as an RST table: row, crossing, figure, limit and margin."""
from __future__ import annotations

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limits() -> dict[str, dict]:
    rows = {}
    for name in ("scdac9.limits.toml", "scdac9.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def main(values: Path) -> int:
    if not values.is_file():
        print(f"crossings_table: no {values}; run make crossings", file=sys.stderr)
        return 1
    spec = limits()
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Row (bench figure)", "     - Crossing",
           "     - Figure", "     - Limit", "     - Margin"]
    with open(values, newline="") as f:
        for rec in csv.DictReader(f):
            row = spec.get(rec["row"])
            if row is None:
                print(f"crossings_table: unknown row {rec['row']}", file=sys.stderr)
                return 1
            value = float(rec["value"])
            if "max" in row:
                limit, margin = f"at most {row['max']:g}", row["max"] - value
            else:
                limit, margin = f"at least {row['min']:g}", value - row["min"]
            out += [f"   * - ``{rec['row']}`` (``{row['figure']}``)", f"     - {rec['where']}",
                    f"     - {value:.6g} {rec['unit']}", f"     - {limit}", f"     - {margin:.6g}"]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "crossings" / "spec" / "values.csv"))
