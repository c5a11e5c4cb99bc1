"""Static endpoint INL of the slice from the charges of the inl bench.

Q(k, p) is the charge of code k at DWA pointer p. For each pointer the endpoint line runs
through Q(0, p) and Q(levels - 1, p); the INL is the largest distance of any code from its
pointer's line, in % of that pointer's full-scale step, worst over codes and pointers.

The inl bench simulates a cycle with no element selected and one with each element alone,
and Q(k, p) is composed from those; the inl_full bench simulates every code at every pointer.
"""
from __future__ import annotations

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .weights import subckt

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


def one_hot_table(charges, units: int, levels: int) -> np.ndarray:
    """q[p, k] from the empty cycle's charge and each element's charge alone: the empty
    cycle's charge plus the excess of every element p..p+k-1 (mod units)."""
    charges = np.asarray(charges, float)
    if charges.shape != (units + 1,):
        raise InlError(f"expected {units + 1} charges (no element, then each alone), got {charges.shape}")
    if levels > units + 1:
        raise InlError(f"{levels} levels cannot be selected from {units} elements")
    empty, excess = charges[0], charges[1:] - charges[0]
    q = np.empty((units, levels))
    for p in range(units):
        for k in range(levels):
            q[p, k] = empty + sum(excess[(p + j) % units] for j in range(k))
    return q


def checked_cycles(units: int, levels: int) -> list[tuple[int, int]]:
    """(code, pointer) of the cycles the inl bench simulates after its one-hot cycles, to
    hold the composition to real codes: the largest code at pointer 0, where an error that
    grows with the code is largest, and the middle code across the wrap."""
    return [(levels - 1, 0), (levels // 2, units - 1)]


def composition_pct(q: np.ndarray, measured: np.ndarray, units: int, levels: int) -> float:
    """Largest difference between a checked cycle's charge and the composed table's, in % of
    that pointer's full-scale step."""
    worst = 0.0
    for (k, p), value in zip(checked_cycles(units, levels), measured):
        span = abs(q[p, -1] - q[p, 0])
        if span == 0:
            raise InlError(f"pointer {p}'s full-scale step is zero")
        worst = max(worst, abs(value - q[p, k]) / span)
    return 100 * worst


def cut_count(units: int, levels: int) -> int:
    """Charges the inl bench writes: no element, each element alone, the checked cycles."""
    return units + 1 + len(checked_cycles(units, levels))


def compose(charges, units: int, levels: int) -> tuple[np.ndarray, float]:
    """q[p, k] composed from the inl bench's charges, and the composition's largest error on
    its checked cycles in % of full scale."""
    charges = np.asarray(charges, float)
    if charges.shape != (cut_count(units, levels),):
        raise InlError(f"expected {cut_count(units, levels)} charges of the inl bench, got {charges.shape}")
    q = one_hot_table(charges[:units + 1], units, levels)
    return q, composition_pct(q, charges[units + 1:], units, levels)


def cut_charges(path: Path, units: int, levels: int) -> tuple[np.ndarray, float]:
    """compose() of the inl bench's charges file."""
    return compose(read_charges(path, cut_count(units, levels)), units, levels)


def charge_table(path: Path, units: int, levels: int, full: bool = False) -> np.ndarray:
    """q[p, k] from the charges file of the inl bench, or of the inl_full bench with full."""
    if full:
        return read_charges(path, units * levels).reshape(units, levels)
    return cut_charges(path, units, levels)[0]


def code_error_pct(q: np.ndarray, reference: np.ndarray) -> float:
    """Largest difference of any code's step from code 0, Q(k, p) - Q(0, p), between two
    tables, in % of the reference's full-scale step at that pointer."""
    q, reference = np.asarray(q, float), np.asarray(reference, float)
    if q.shape != reference.shape:
        raise InlError(f"tables of {q.shape} and {reference.shape} charges")
    span = np.abs(reference[:, -1] - reference[:, 0])
    if np.any(span == 0):
        raise InlError("a pointer's full-scale step is zero")
    steps = (q - q[:, :1]) - (reference - reference[:, :1])
    return 100 * float(np.max(np.abs(steps) / span[:, None]))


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


def main(d, path: str | None, full: bool = False) -> int:
    """The post of the inl bench (or of inl_full): reads $SIGNOFF_DIR/inl_charges.txt unless
    given a file."""
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("inl: give the charges file, or run under signoff ($SIGNOFF_DIR)", file=sys.stderr)
            return 2
        path = str(Path(folder) / "inl_charges.txt")
    pointers, codes = d.units, d.levels
    try:
        if full:
            q, composition = charge_table(Path(path), pointers, codes, full=True), None
        else:
            q, composition = cut_charges(Path(path), pointers, codes)
        inl, code, pointer = endpoint_inl(q)
    except InlError as e:
        print(f"inl: {e}", file=sys.stderr)
        return 1
    span = q[:, -1] - q[:, 0]
    print(f"inl_pct_fs = {inl:.6f}")
    print(f"inl_code = {code}")
    print(f"inl_pointer = {pointer}")
    print(f"q_fs_fc = {1e15 * float(np.mean(span)):.4f}")
    if composition is not None:
        print(f"composition_pct_fs = {composition:.6g}")
    print(f"# full scale by pointer from {1e15 * span.min():.4f} to {1e15 * span.max():.4f} fC")
    return 0


def inl_limit(limits: Path) -> float:
    """The tightest maximum of the limits file's rows on inl.inl_pct_fs, in %."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise InlError(f"cannot read the limits: {e}") from None
    found = [float(r["max"]) for r in rows if r.get("figure") == "inl.inl_pct_fs" and "max" in r]
    if not found:
        raise InlError(f"{limits} has no row with a maximum on inl.inl_pct_fs")
    return min(found)


def same_cell(cut: Path, full: Path, cell: str) -> None:
    """Both runs simulated the same netlist of the cell, as each run folder's cells.spice shows."""
    found = []
    for folder in (Path(cut), Path(full)):
        try:
            lines = subckt((folder / "cells.spice").read_text(), cell)
        except OSError as e:
            raise InlError(f"cannot read the netlist the run simulated: {e}") from None
        if not lines:
            raise InlError(f"{folder / 'cells.spice'} has no subcircuit {cell}")
        found.append(lines)
    if found[0] != found[1]:
        raise InlError(f"{cut} and {full} simulated different netlists of {cell}")


def compare_run(cut: Path, full: Path, units: int, levels: int) -> tuple[float, float, float]:
    """(INL of the inl bench, INL of inl_full, largest code error between them), all in % of
    full scale, from the charges of one run of each."""
    q_cut = charge_table(Path(cut) / "inl_charges.txt", units, levels)
    q_full = charge_table(Path(full) / "inl_charges.txt", units, levels, full=True)
    return endpoint_inl(q_cut)[0], endpoint_inl(q_full)[0], code_error_pct(q_cut, q_full)


def runs_agree(inl_cut: float, inl_full: float, code_error: float, tolerance: float) -> bool:
    return abs(inl_cut - inl_full) <= tolerance and code_error <= tolerance


def main_compare(d, limits: Path, cut: Path, full: Path, where: list[str]) -> int:
    """Both figures of each run of the inl bench within a tenth of the INL limit of the
    inl_full bench's: the INL itself and every code's step from code 0."""
    where = [w for w in where if w]
    try:
        tolerance = inl_limit(limits) / 10
        if not where:
            raise InlError("no run folders to compare")
        results = []
        for w in where:
            same_cell(Path(cut) / w, Path(full) / w, d.name)
            results.append((w, *compare_run(Path(cut) / w, Path(full) / w, d.units, d.levels)))
    except InlError as e:
        print(f"inl-compare: {e}", file=sys.stderr)
        return 1
    bad = 0
    for w, inl_cut, inl_full, code_error in results:
        ok = runs_agree(inl_cut, inl_full, code_error, tolerance)
        bad += not ok
        print(f"{w:16s} inl {inl_cut:.5f} % against {inl_full:.5f} % (inl_full), codes within {code_error:.5f} % "
              f"of full scale: {'agree' if ok else 'DIFFER'}")
    print(f"inl-compare: {len(results) - bad} of {len(results)} runs within {tolerance:g} % of full scale")
    return 1 if bad else 0
