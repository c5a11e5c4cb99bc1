"""The selection stimulus of the cm bench (benches/gen_cm_pair.py): DWA selections, the
P/N code pair, D edges inside PH1's window, and refusal of an empty run. The written file
is parsed back, so what is tested is what the deck includes."""
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GEN = ROOT / "benches" / "gen_cm_pair.py"
STIM = ROOT / "benches" / "cm_pair_stim.sp"

_spec = importlib.util.spec_from_file_location("gen_cm_pair", GEN)
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def corner_params():
    """(name, vdd, params) of each corner of the locked specification."""
    limits = tomllib.loads((ROOT / "signoff" / "scdac9.limits.toml").read_text())
    return [(c["name"], c["vdd"], c["params"]) for c in limits["corner"]]


def evaluate(token: str, fs: float, tphase: float, vdd: float) -> float:
    """A PWL time or level as ngspice reads it: a number, or {expression} in fs, tphase,
    vdd with engineering suffix n."""
    if not (token.startswith("{") and token.endswith("}")):
        return float(token)
    expr = re.sub(r"(\d+(?:\.\d*)?)n\b", r"(\1e-9)", token[1:-1])
    assert re.fullmatch(r"[0-9e.()+\-*/ a-z]*", expr), expr
    return eval(expr, {"__builtins__": {}}, {"fs": fs, "tphase": tphase, "vdd": vdd})


def read_stim(path: Path):
    """codes {side: [...]}, cycles, and the PWL points {'dp0': [(t, v), ...], ...}."""
    text = path.read_text()
    codes = {side: [int(k) for k in re.search(rf"^\* codes {side.upper()}: (.*)$", text, re.M).group(1).split()]
             for side in ("p", "n")}
    cycles = int(re.search(r"^\.param cm_cycles=(\d+)$", text, re.M).group(1))
    sources, name = {}, None
    for line in text.splitlines():
        m = re.match(r"^v(d[pn]\d) (d[pn]\d) 0$", line)
        if m:
            assert m.group(1) == m.group(2)
            name = m.group(2)
            sources[name] = ""
        elif line.startswith("+") and name:
            sources[name] += " " + line[1:]
    pwl = {}
    for net, body in sources.items():
        tokens = re.fullmatch(r"\s*PWL\((.*)\)\s*", body).group(1).split()
        assert len(tokens) % 2 == 0, net
        pwl[net] = list(zip(tokens[0::2], tokens[1::2]))
    return codes, cycles, pwl


def level_at(points, t):
    """Value of a PWL waveform (evaluated points) at time t (after the last point: held)."""
    (t0, v0) = points[0]
    for t1, v1 in points[1:]:
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        t0, v0 = t1, v1
    return v0


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim") / "stim.sp"
    gen.write(out, gen.CYCLES)
    return out


@pytest.mark.parametrize("codes,expected", [
    ([3, 4, 5, 8, 2], [{0, 1, 2}, {3, 4, 5, 6}, {7, 8, 0, 1, 2}, {3, 4, 5, 6, 7, 8, 0, 1}, {2, 3}]),
    ([0, 8, 1], [set(), set(range(8)), {8}]),                      # code 0 leaves the pointer
    ([7, 7, 7], [set(range(7)), {7, 8, 0, 1, 2, 3, 4}, {5, 6, 7, 8, 0, 1, 2}]),
])
def test_dwa_selections_wrap_mod_units(codes, expected):
    assert gen.selections(codes) == expected


def test_dwa_uses_every_element_equally_over_a_sequence():
    # the sequence adds to 36 = 4 x 9 units, so each element is used 4 times per sequence
    use = [0] * gen.UNITS
    for s in gen.selections(list(gen.SEQUENCE)):
        for e in s:
            use[e] += 1
    assert use == [sum(gen.SEQUENCE) // gen.UNITS] * gen.UNITS


def test_p_and_n_codes_add_to_levels_minus_one(written):
    codes, cycles, _ = read_stim(written)
    assert cycles == gen.CYCLES == len(codes["p"]) == len(codes["n"])
    assert all(p + n == gen.LEVELS - 1 for p, n in zip(codes["p"], codes["n"]))
    assert sorted(set(codes["p"])) == list(range(gen.LEVELS))       # every code is visited


@pytest.mark.parametrize("name,vdd,params", corner_params())
def test_written_d_levels_are_the_dwa_selections(written, name, vdd, params):
    """D read back from the written PWLs in the middle of each PH2 is the selection."""
    fs, tphase = params["fs"], params["tphase"]
    codes, cycles, pwl = read_stim(written)
    gap = (1 / fs - 2 * tphase) / 2
    for side in ("p", "n"):
        sel = gen.selections(codes[side])
        for e in range(gen.UNITS):
            pts = [(evaluate(t, fs, tphase, vdd), evaluate(v, fs, tphase, vdd)) for t, v in pwl[f"d{side}{e}"]]
            for n in range(cycles):
                high = level_at(pts, n / fs + gap + 1.5 * tphase) > vdd / 2
                assert high == (e in sel[n]), (name, side, e, n)


@pytest.mark.parametrize("fs,tphase", [(2.56e6, 150e-9), (1e6, 400e-9)])
def test_every_d_edge_lies_inside_ph1(written, fs, tphase):
    """Both ends of every D ramp lie inside PH1's window: no earlier than 2 ns after PH1's
    1 ns rise ends, no later than 2 ns before its fall starts (Rimtile architecture,
    sections 2.2 and 2.4), at the specification's clock and at a slower one."""
    _, _, pwl = read_stim(written)
    period, edges = 1 / fs, 0
    for net, points in pwl.items():
        times = [evaluate(t, fs, tphase, 1.8) for t, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times), net
        for t in times[1:]:                       # the first point is the start, at 0
            phase = t - (t // period) * period
            assert 3e-9 - 1e-15 <= phase <= tphase - 2e-9 + 1e-15, (net, t)
            edges += 1
    assert edges > 0


@pytest.mark.parametrize("n", [0, 1, 2, 7, 44])
def test_edge_start_at_both_ends_of_the_window(n):
    """Odd cycles 2 ns after PH1's rise ends, even cycles so that the 1 ns ramp ends 2 ns
    before PH1's fall starts."""
    fs, tphase = 2.56e6, 150e-9
    phase = evaluate("{" + gen.edge_start(n) + "}", fs, tphase, 1.8) - n / fs
    assert phase == pytest.approx(3e-9 if n % 2 else tphase - 3e-9, abs=1e-15)


def test_generator_is_deterministic_and_the_committed_stimulus_is_current(tmp_path):
    a, b = tmp_path / "a.sp", tmp_path / "b.sp"
    for out in (a, b):
        subprocess.run([sys.executable, str(GEN), "-o", str(out)], check=True)
    assert a.read_bytes() == b.read_bytes() == STIM.read_bytes()
    assert STIM.read_text().splitlines()[0].startswith("* generated by benches/gen_cm_pair.py")


@pytest.mark.parametrize("cycles", ["0", "-3"])
def test_no_cycles_fails(tmp_path, cycles):
    out = tmp_path / "stim.sp"
    r = subprocess.run([sys.executable, str(GEN), "--cycles", cycles, "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "--cycles" in r.stderr
    assert not out.exists()


def test_cycle_count_is_the_least_that_meets_the_hand_bound():
    """13 cycles leave under 0.5 mV (1% of the row) of the start at ff_cold's ratio; 12 do not."""
    assert gen.CINT_FF / (gen.CINT_FF + gen.UNITS * gen.SLOWEST_CU_FF) == pytest.approx(0.6089, abs=1e-4)
    assert gen.residual_bound(gen.CYCLES) < gen.RESIDUAL_V <= gen.residual_bound(gen.CYCLES - 1)


def test_hand_bound_uses_the_decks_cint_and_the_rows_limit():
    """The generator's constants copy the deck's Cint and the row's limit; a change to either must show here."""
    deck = (ROOT / "benches" / "cm_pair.sp").read_text()
    cu = re.search(r"^\.param cu=(\d+)f cint=\{(\d+)\*cu\}", deck, re.M)
    assert cu, "cm deck: .param cu=...f cint={N*cu} not found"
    assert gen.CINT_FF == float(cu.group(1)) * int(cu.group(2))
    config = tomllib.loads((ROOT / "signoff" / "scdac9.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "input_common_mode")
    limit_v = row["max"] / 1000
    assert gen.RESIDUAL_V == pytest.approx(0.01 * limit_v)
    assert gen.START_DISTANCE_V == pytest.approx(0.2 + limit_v)


def test_residual_bound_shrinks_with_more_capacitance_on_top():
    # Cp and a larger Cu both add to the denominator, so the slowest case is Cp = 0, least Cu
    n = gen.CYCLES
    assert gen.residual_bound(n, cp=127.15) < gen.residual_bound(n)
    assert gen.residual_bound(n, cu=231.6) < gen.residual_bound(n) < gen.residual_bound(n, cu=150.0)
