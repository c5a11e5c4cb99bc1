"""Data weighted averaging: the element selection of a DAC with M unit elements.

Cycle n with code k(n) selects elements ptr, ptr + 1, .., ptr + k - 1 (mod M), and then
ptr <- (ptr + k) mod M. A reset in cycle n still selects from the pointer of cycle n and
sets the pointer of cycle n + 1 to 0, as the registered pointer of rtl/dwa.v does.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parent.parent / "rtl"


class DwaError(Exception):
    pass


def _codes(codes, m: int) -> np.ndarray:
    k = np.asarray(codes)
    if k.size and (not np.issubdtype(k.dtype, np.integer) or k.min() < 0 or k.max() > m):
        raise DwaError(f"codes must be integers 0..{m}")
    return k.astype(np.int64)


def pointers(codes, m: int, resets=None) -> np.ndarray:
    """The pointer at the start of every cycle; codes and resets have shape (..., cycles)."""
    if m < 1:
        raise DwaError(f"M must be at least 1, got {m}")
    k = _codes(codes, m)
    reset = np.zeros(k.shape, bool) if resets is None else np.broadcast_to(np.asarray(resets, bool), k.shape)
    ptr = np.zeros(k.shape, np.int64)
    p = np.zeros(k.shape[:-1], np.int64)
    for n in range(k.shape[-1]):
        ptr[..., n] = p
        p = np.where(reset[..., n], 0, (p + k[..., n]) % m)
    return ptr


def select(codes, m: int, resets=None) -> np.ndarray:
    """Selection of every cycle, shape (..., cycles, m): True where element i is selected."""
    k = _codes(codes, m)
    ptr = pointers(k, m, resets)
    offset = (np.arange(m) - ptr[..., None]) % m
    return offset < k[..., None]


class Dwa:
    """A cycle at a time, for one stream or for many side by side (the modulator's trials)."""

    def __init__(self, m: int, streams: int | None = None):
        if m < 1:
            raise DwaError(f"M must be at least 1, got {m}")
        self.m = m
        self.ptr = np.zeros(() if streams is None else (streams,), np.int64)

    def reset(self) -> None:
        self.ptr[...] = 0

    def step(self, code) -> np.ndarray:
        """Selection for this cycle's code (one per stream), shape (..., m)."""
        k = _codes(np.broadcast_to(code, self.ptr.shape), self.m)
        sel = (np.arange(self.m) - self.ptr[..., None]) % self.m < k[..., None]
        self.ptr = (self.ptr + k) % self.m
        return sel


def run_verilog(codes, m: int, resets=None, workdir: Path = Path("build/dwa"), rtl: Path | None = None,
                timeout: int = 300) -> np.ndarray:
    """The selections that Icarus gives for rtl/dwa.v (or another copy of it) on one stream."""
    rtl = Path(rtl or RTL / "dwa.v")
    bench = RTL / "dwa_tb.v"
    k = _codes(codes, m)
    reset = np.zeros(k.shape, bool) if resets is None else np.asarray(resets, bool)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DwaError(f"{tool} is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus, out, sim = workdir / "codes.txt", workdir / "sel.txt", workdir / "dwa.vvp"
    stimulus.write_text("".join(f"{int(r)} {c}\n" for r, c in zip(reset, k)))
    out.unlink(missing_ok=True)
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(sim), f"-Pdwa_tb.M={m}", str(bench), str(rtl)],
                              capture_output=True, text=True, timeout=timeout)
    if compile_.returncode:
        raise DwaError(f"iverilog failed on {rtl}: {compile_.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(sim), f"+codes={stimulus}", f"+sel={out}"], capture_output=True,
                         text=True, timeout=timeout)
    if run.returncode or not out.is_file():
        raise DwaError(f"vvp failed: {run.stdout.strip()} {run.stderr.strip()}")
    rows = out.read_text().split()
    if len(rows) != len(k):
        raise DwaError(f"the bench wrote {len(rows)} selections for {len(k)} cycles")
    if any(len(r) != m or set(r) - {"0", "1"} for r in rows):
        raise DwaError(f"the bench wrote a selection that is not {m} bits of 0 and 1")
    # the bench prints element M-1 first
    return np.array([[c == "1" for c in reversed(r)] for r in rows], bool)


def first_difference(a: np.ndarray, b: np.ndarray) -> int | None:
    """The first cycle whose selections differ, or None."""
    if a.shape != b.shape:
        raise DwaError(f"selections of shape {a.shape} and {b.shape}")
    rows = np.flatnonzero((a != b).any(axis=-1))
    return int(rows[0]) if rows.size else None
