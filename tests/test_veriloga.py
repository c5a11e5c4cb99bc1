import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rimtile import inl, weights
from rimtile.design import load_design
from rimtile.views import veriloga

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "weights"
PARAMS = ".param vdd=1.8 vrefp=1.35 vrefn=0.45 vcm=0.9 fs=2.56e6 tphase=150e-9"

_spec = importlib.util.spec_from_file_location("gen_slice_stim", ROOT / "benches" / "gen_slice_stim.py")
stim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stim)


@pytest.fixture(scope="module")
def design():
    return load_design(ROOT / "designs" / "scdac9.py")


def inl_deck(folder: Path, device: list[str], head: list[str], cycles=None) -> Path:
    """The inl_full bench with another DUT (and, if given, other cycles)."""
    body = (ROOT / "benches" / "inl_full.sp").read_text()
    stim_file = ROOT / "benches" / "inl_full_stim.sp"
    if cycles is not None:
        stim_file = folder / "stim.sp"
        codes = [k for k, _ in cycles]
        sel = [[(i - p) % 9 < k for i in range(9)] for k, p in cycles]
        stim.write(stim_file, "test cycles", codes, params={"warmup": 2, "cycles": len(cycles)}, sel=sel)
    body = body.replace("$ROOT/benches/inl_full_stim.sp", str(stim_file)).replace("$ROOT", str(ROOT))
    body = body.replace("xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9", "\n".join(device))
    title, rest = body.split("\n", 1)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([title, *head, PARAMS, rest]))
    return deck


def run(deck: Path, count: int) -> np.ndarray:
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=600)
    (deck.parent / "run.log").write_text(out.stdout + out.stderr)
    return inl.read_charges(deck.parent / "inl_charges.txt", count)


def model(tmp_path, design, w) -> Path:
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    _, osdi = veriloga.build(design, w, tmp_path)
    return osdi


def va_device(osdi: Path) -> tuple[list[str], list[str]]:
    head = [".control", f"pre_osdi {osdi}", ".endc"]
    device = ["nva top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 slice", ".model slice scdac9"]
    return device, head


def test_every_code_gives_the_sum_of_its_weights(tmp_path, design):
    """Hand calculation: Q(k, p) = (VREFP - VREFN) times the weights of elements p..p+k-1."""
    w = [51.0e-15] * 9
    w[4] = 51.5e-15
    osdi = model(tmp_path, design, w)
    device, head = va_device(osdi)
    q = run(inl_deck(tmp_path, device, head), 81).reshape(9, 9)
    hand = np.array([[0.9 * sum(w[(p + j) % 9] for j in range(k)) for k in range(9)] for p in range(9)])
    full_scale = 0.9 * 8 * np.mean(w)
    assert np.max(np.abs(q - hand)) / full_scale < 1e-4            # 0.01% of full scale


def test_one_code_against_the_extracted_slice(tmp_path, design):
    """Code 4 at pointer 0 at tt: the model within 0.05% of full scale of the transistors."""
    netlist = ROOT / "build" / "extracted" / "scdac9.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    header = tmp_path / "tt.spice"
    header.write_text(weights.kit_header("tt", "nom", 27))
    w, _ = weights.weights(netlist, "scdac9", 9, header, tmp_path / "w")
    cycles = [(0, 0), (8, 0), (4, 0)]
    va_dir, tr_dir = tmp_path / "va", tmp_path / "tr"
    va_dir.mkdir()
    tr_dir.mkdir()
    device, head = va_device(model(va_dir, design, w))
    q_va = run(inl_deck(va_dir, device, head, cycles), 1)[0]
    tr_device = ["xdut top vrefp vrefn d0 d1 d2 d3 d4 d5 d6 d7 d8 ph1 ph2 vdd 0 scdac9"]
    q_tr = run(inl_deck(tr_dir, tr_device, [f".include {header}", f".include {netlist}"], cycles), 1)[0]
    full_scale = 0.9 * 8 * np.mean(w)
    assert abs(q_va - q_tr) / full_scale < 5e-4
    assert q_va == pytest.approx(0.9 * sum(w[:4]), rel=1e-5)


def test_missing_weight_parameter_fails_to_build(tmp_path, design):
    va = tmp_path / "bad.va"
    va.write_text(re.sub(r"^\s*parameter real w3 .*\n", "", veriloga.text(design, [50e-15] * 9), flags=re.M))
    with pytest.raises(veriloga.VerilogAError, match="'w3' was not found"):
        veriloga.compile_osdi(va, tmp_path / "bad.osdi")


def test_wrong_weight_count_is_refused(design):
    with pytest.raises(veriloga.VerilogAError):
        veriloga.text(design, [50e-15] * 8)
