import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rimtile import tones

ROOT = Path(__file__).resolve().parent.parent


def one_period_by_hand(case):
    """DAC noise over one period, from the pointer rule written out here."""
    e = list(case.vector[:case.m]) + [0.0] * max(0, case.m - len(case.vector))
    out, ptr, n = [], 0, 0
    while len(out) < case.period:
        k = case.codes[n % len(case.codes)]
        out.append(sum(e[(ptr + j) % case.m] for j in range(k)))
        ptr = (ptr + k) % case.m
        n += 1
    return out


def dft(x, m):
    return sum(v * cmath.exp(-2j * math.pi * m * t / len(x)) for t, v in enumerate(x)) / len(x)


@pytest.mark.parametrize("case", tones.CASES, ids=lambda c: c.name)
def test_period_lines_and_amplitudes(case):
    cycles = 32 * math.lcm(case.period, len(case.codes), case.m)
    noise = tones.dac_noise(case, cycles)
    found = tones.analyse(noise)
    print(f"{case.name}: expected fs/{case.period}, found {found.text()}")

    assert found.period == case.period
    assert np.allclose(noise[:case.period], one_period_by_hand(case), rtol=0, atol=1e-18)

    # the line at fs/P is there, and nothing lies off the multiples of fs/P
    per = found.record // case.period
    assert found.lines.get(per, 0.0) > 1e-6
    assert found.fundamental == case.period
    assert found.quiet_off_grid()

    # every line equals the DFT of one period
    period = one_period_by_hand(case)
    for m in range(case.period):
        assert found.lines.get(m * per, 0.0) == pytest.approx(abs(dft(period, m)), abs=1e-15)


def test_mismatch_vectors_are_the_papers():
    assert tones.NINE_LEVEL[:7] == (-0.00501779, 0.0019979, -0.0011094, 0.0043524, 0.0010560, -0.00137916, -0.00491779)
    assert abs(sum(tones.NINE_LEVEL)) < 1e-18        # e7 completes the eight to zero
    assert tones.NINE_LEVEL[7] == pytest.approx(0.00501784, abs=1e-12)   # by hand: -(e0 + .. + e6)
    assert tones.EIGHT_LEVEL == (-0.00434686, -0.00124855, -0.00126477, -0.00015978, 0.0039048, 0.0046946, -0.00157939)
    assert list(tones.mismatch(tones.NINE_LEVEL, 9))[8] == 0.0
    assert list(tones.mismatch(tones.EIGHT_LEVEL, 8))[7] == 0.0


def test_a_period_too_short_for_the_record_and_a_record_without_period_fail():
    with pytest.raises(ValueError):
        tones.analyse(np.array([1.0, 2.0, 3.0]))
    with pytest.raises(ValueError):
        tones.noise_period(np.random.default_rng(3).normal(size=64))


def test_check_tones_prints_expected_and_found():
    run = subprocess.run([sys.executable, "-m", "rimtile", "check-tones"], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 5
    for case, line in zip(tones.CASES, lines):
        assert line.startswith(f"{case.name}: ") and f"expected fs/{case.period}, found fs/{case.period}" in line
        assert line.endswith("PASS")
