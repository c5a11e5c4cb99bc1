"""Static endpoint INL of the slice from the charges of the inl bench.

Q(k, p) is the charge of code k at DWA pointer p. For each pointer the endpoint line runs
through Q(0, p) and Q(levels - 1, p); the INL is the largest distance of any code from its
pointer's line, in % of that pointer's full-scale step, worst over codes and pointers.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


class InlError(Exception):
    pass


def read_charges(path: Path, count: int) -> np.ndarray:
    """The charges printed by the deck (ngspice's `print charge > FILE` table)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise InlError(f"cannot read the charges: {e}") from None
    rows = {}
    table = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Index"):
            table = True
            continue
        if not table or not line.strip() or line.startswith("-"):
            continue
        m = _ROW.match(line)
        if not m:
            raise InlError(f"{path}:{number}: cannot parse '{line.strip()}'")
        try:
            value = float(m.group(2))
        except ValueError:
            raise InlError(f"{path}:{number}: '{m.group(2)}' is not a number") from None
        if not np.isfinite(value):
            raise InlError(f"{path}:{number}: charge {m.group(2)} is not finite")
        rows[int(m.group(1))] = value
    # a vector of one element prints as "charge = value"
    single = re.findall(r"^charge\s*=\s*(\S+)\s*$", text, re.M)
    if not table and len(single) == 1:
        try:
            rows[0] = float(single[0])
        except ValueError:
            raise InlError(f"{path}: '{single[0]}' is not a number") from None
    if sorted(rows) != list(range(count)):
        raise InlError(f"{path}: {len(rows)} charges, not {count} (indices 0..{count - 1})")
    return np.array([rows[i] for i in range(count)])


def endpoint_inl(q: np.ndarray) -> tuple[float, int, int]:
    """(INL in % of full scale, code, pointer) of the worst point; q[p, k]."""
    q = np.asarray(q, float)
    if q.ndim != 2 or q.shape[1] < 3 or not np.all(np.isfinite(q)):
        raise InlError(f"charges must be a finite table of pointers x codes (3 codes or more), got {q.shape}")
    codes = q.shape[1] - 1
    span = q[:, -1] - q[:, 0]
    if np.any(span == 0):
        raise InlError("a pointer's full-scale step is zero")
    k = np.arange(codes + 1)
    line = q[:, :1] + np.outer(span, k / codes)
    error = np.abs(q - line) / np.abs(span)[:, None]
    p, code = np.unravel_index(int(np.argmax(error)), error.shape)
    return 100 * float(error[p, code]), int(code), int(p)


def main(d, path: str | None) -> int:
    """The inl bench's post: reads $SIGNOFF_DIR/inl_charges.txt unless given a file."""
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("inl: give the charges file, or run under signoff ($SIGNOFF_DIR)", file=sys.stderr)
            return 2
        path = str(Path(folder) / "inl_charges.txt")
    pointers, codes = d.units, d.levels
    try:
        q = read_charges(Path(path), pointers * codes).reshape(pointers, codes)
        inl, code, pointer = endpoint_inl(q)
    except InlError as e:
        print(f"inl: {e}", file=sys.stderr)
        return 1
    full = q[:, -1] - q[:, 0]
    print(f"inl_pct_fs = {inl:.6f}")
    print(f"inl_code = {code}")
    print(f"inl_pointer = {pointer}")
    print(f"q_fs_fc = {1e15 * float(np.mean(full)):.4f}")
    print(f"# full scale by pointer from {1e15 * full.min():.4f} to {1e15 * full.max():.4f} fC")
    return 0
