import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rimtile import inl

ROOT = Path(__file__).resolve().parent.parent
STEP = 188.1e-15          # charge of one element, C


def table(bumps: dict[tuple[int, int], float]) -> np.ndarray:
    """Ideal charges q[p, k] = 2 fC + k STEP with a bump (in % of full scale) at (p, k)."""
    q = 2e-15 + np.outer(np.ones(9), np.arange(9) * STEP)
    for (p, k), pct in bumps.items():
        q[p, k] += pct / 100 * 8 * STEP
    return q


def write(path: Path, q, rows=None) -> Path:
    """The charges as ngspice's `print charge > FILE` writes them."""
    flat = list(np.asarray(q).ravel())
    lines = ["                                   Anonymous", "-" * 80, "Index   charge          ", "-" * 80]
    lines += rows if rows is not None else [f"{i}\t{v:.12e}\t" for i, v in enumerate(flat)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    out = subprocess.run([sys.executable, "-m", "rimtile", "inl", "designs/scdac9.py", str(path)],
                         capture_output=True, text=True, cwd=ROOT)
    return out, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def test_known_inl_and_where_it_sits(tmp_path):
    out, fig = run(write(tmp_path / "q.txt", table({(3, 5): 0.02})))
    assert out.returncode == 0, out.stderr
    assert fig["inl_pct_fs"] == pytest.approx(0.02, abs=1e-9)
    assert (fig["inl_code"], fig["inl_pointer"]) == (5, 3)


@pytest.mark.parametrize("first, last, worst", [(0.03, 0.02, 0), (0.02, 0.03, 8)])
def test_worst_at_the_first_or_the_last_pointer(first, last, worst):
    value, code, pointer = inl.endpoint_inl(table({(0, 4): -first, (8, 2): last}))
    assert pointer == worst and code == (4 if worst == 0 else 2)
    assert value == pytest.approx(max(first, last), abs=1e-9)


@pytest.mark.parametrize("pct", [0.0501, 0.0499])
def test_either_side_of_the_limit(pct):
    value, _, _ = inl.endpoint_inl(table({(6, 1): pct}))
    assert value == pytest.approx(pct, abs=1e-9)
    assert (value > 0.05) is (pct > 0.05)


def test_endpoints_carry_no_error_and_offsets_cancel():
    q = table({})
    q += np.arange(9)[:, None] * 1e-16          # a different offset at every pointer
    q[4] *= 1.01                                 # and a different gain at one
    assert inl.endpoint_inl(q)[0] == pytest.approx(0.0, abs=1e-9)


def test_missing_charge_fails(tmp_path):
    q = table({})
    rows = [f"{i}\t{v:.12e}\t" for i, v in enumerate(q.ravel()) if i != 40]
    out, fig = run(write(tmp_path / "q.txt", q, rows))
    assert out.returncode != 0 and "80 charges, not 81" in out.stderr and not fig


def test_non_numeric_charge_fails(tmp_path):
    q = table({})
    rows = [f"{i}\t{v:.12e}\t" for i, v in enumerate(q.ravel())]
    rows[7] = "7\tnan\t"
    out, _ = run(write(tmp_path / "a.txt", q, rows))
    assert out.returncode != 0 and "not finite" in out.stderr
    rows[7] = "7\t1.2e-1x\t"
    out, _ = run(write(tmp_path / "b.txt", q, rows))
    assert out.returncode != 0 and "not a number" in out.stderr


def test_missing_file_fails(tmp_path):
    out, fig = run(tmp_path / "none.txt")
    assert out.returncode != 0 and "cannot read" in out.stderr and not fig


def test_zero_full_scale_fails():
    q = table({})
    q[2, -1] = q[2, 0]
    with pytest.raises(inl.InlError):
        inl.endpoint_inl(q)
