import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rimtile import dwa

ROOT = Path(__file__).resolve().parent.parent
FAULT_RTL = ROOT / "tests" / "faults" / "dwa_pointer_off_by_one_rtl.patch"


def stream(m: int, seed: int):
    """Uniform codes, long runs of 0 and of the largest code, the alternating 3, 4 stream,
    and a reset in the middle."""
    rng = np.random.default_rng(seed)
    parts = [rng.integers(0, m + 1, 300), np.zeros(40, int), np.full(40, m), np.full(40, m - 1),
             np.tile([3, 4], 40), rng.integers(0, m + 1, 300)]
    codes = np.concatenate(parts)
    resets = np.zeros(len(codes), bool)
    resets[len(codes) // 2] = True
    return codes, resets


def agree(m, codes, resets, workdir, rtl=None):
    python = dwa.select(codes, m, resets)
    verilog = dwa.run_verilog(codes, m, resets, workdir=workdir, rtl=rtl)
    return dwa.first_difference(python, verilog), python, verilog


@pytest.mark.parametrize("m, seed", [(7, 1), (8, 2), (9, 3)])
def test_python_and_verilog_agree_every_cycle(tmp_path, m, seed):
    codes, resets = stream(m, seed)
    first, python, verilog = agree(m, codes, resets, tmp_path)
    assert first is None, (f"M {m}: first difference at cycle {first} (code {codes[first]}): "
                           f"Python {python[first].astype(int)}, Verilog {verilog[first].astype(int)}")


def test_off_by_one_pointer_in_the_verilog_is_found(tmp_path):
    # deliberate test bug applied to a copy of rtl/dwa.v
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl" / "dwa.v", copy / "dwa.v")
    run = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT_RTL)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    codes, resets = stream(9, 3)
    first, _, _ = agree(9, codes, resets, tmp_path / "work", rtl=copy / "dwa.v")
    assert first is not None


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(dwa.DwaError, match="iverilog is not on PATH"):
        dwa.run_verilog([1, 2], 9, workdir=tmp_path)


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "dwa.v"
    broken.write_text("module dwa(input clk; endmodule\n")
    with pytest.raises(dwa.DwaError, match="iverilog failed"):
        dwa.run_verilog([1, 2], 9, workdir=tmp_path, rtl=broken)


def test_output_shorter_than_the_input_fails(tmp_path):
    # the model stops the simulation after a few cycles
    short = tmp_path / "dwa.v"
    short.write_text((ROOT / "rtl" / "dwa.v").read_text().replace("endmodule", "initial #42 $finish;\nendmodule"))
    with pytest.raises(dwa.DwaError, match="selections for 50 cycles"):
        dwa.run_verilog(np.ones(50, int), 9, workdir=tmp_path, rtl=short)


def test_pointer_rule_by_hand():
    sel = dwa.select([4, 4, 4, 0, 9], 9).astype(int)
    assert [list(np.flatnonzero(s)) for s in sel] == [[0, 1, 2, 3], [4, 5, 6, 7], [0, 1, 2, 8], [], list(range(9))]
    assert list(dwa.pointers([4, 4, 4, 0, 9], 9)) == [0, 4, 8, 3, 3]


def test_reset_selects_from_the_old_pointer_and_restarts_at_zero():
    sel = dwa.select([3, 2, 2], 9, resets=[False, True, False]).astype(int)
    assert [list(np.flatnonzero(s)) for s in sel] == [[0, 1, 2], [3, 4], [0, 1]]


def test_streams_side_by_side_match_one_at_a_time():
    rng = np.random.default_rng(7)
    codes = rng.integers(0, 10, (5, 200))
    bank = dwa.Dwa(9, streams=5)
    stepped = np.stack([bank.step(codes[:, n]) for n in range(200)], axis=1)
    assert np.array_equal(stepped, dwa.select(codes, 9))
    one = dwa.Dwa(9)
    assert np.array_equal(np.stack([one.step(c) for c in codes[2]]), dwa.select(codes[2], 9))


def test_codes_outside_the_range_are_refused():
    with pytest.raises(dwa.DwaError):
        dwa.select([10], 9)
    with pytest.raises(dwa.DwaError):
        dwa.select([-1], 9)
    with pytest.raises(dwa.DwaError):
        dwa.select([1.5], 9)
    with pytest.raises(dwa.DwaError):
        dwa.Dwa(0)


def test_verilog_synthesises_without_latches(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    run = subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {ROOT / 'rtl' / 'dwa.v'}; chparam -set M 9 dwa; "
                          "synth -top dwa; select -assert-none t:$_DLATCH*; select -assert-count 4 t:*DFF*; stat"],
                         capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
