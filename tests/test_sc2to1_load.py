"""The converter benches' load (benches/sc2to1_load.sp) against hand figures: each cycle it takes
iload plus cload (VMID - vload) fs, and at PH2's rising edge a spike of (VMID - vload) / rsw."""
import re
import subprocess

import pytest

from conftest import ROOT, needs

PERIOD = 1 / 2.56e6
EDGE = 10e-9 + PERIOD / 2 + 4 * PERIOD      # PH2's fifth rising edge, inside the measured period


def run(tmp_path, rsw: str, vload: float) -> dict[str, float]:
    deck = tmp_path / "load.sp"
    deck.write_text(f"""* load against a fixed VMID
.include {ROOT / "benches" / "sc2to1_load.sp"}
VM vmid 0 0.9
VPH1 ph1 0 pulse(0 1.8 10n 1n 1n 150n {PERIOD})
VPH2 ph2 0 pulse(0 1.8 {10e-9 + PERIOD / 2} 1n 1n 150n {PERIOD})
XL vmid ph1 ph2 0 sc2to1_load iload=1u cload=0.5p vload={vload} rsw={rsw}
.control
tran 2p {6 * PERIOD}
meas tran iavg avg i(vm) from={4 * PERIOD} to={5 * PERIOD}
meas tran ipk min i(vm) from={4 * PERIOD} to={5 * PERIOD}
meas tran tpk when i(vm)=ipk
quit
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(iavg|ipk)\s*=\s*(\S+)", out.stdout, re.M))
    at = re.search(r"^ipk\s*=.*at=\s*(\S+)", out.stdout, re.M)
    if out.returncode or len(found) != 2 or not at:
        pytest.fail(f"ngspice: {out.stdout[-500:]}{out.stderr[-500:]}")
    return {"iavg": float(found["iavg"]), "ipk": float(found["ipk"]), "tpk": float(at.group(1))}


@needs("ngspice")
@pytest.mark.parametrize("rsw, ohms", [("100", 100.0), ("1k", 1e3), ("10k", 1e4)])
def test_spike_and_charge_of_the_switched_load(tmp_path, rsw, ohms):
    got = run(tmp_path, rsw, 0.45)
    # VMID's source delivers the current, so it reads negative
    assert -got["iavg"] == pytest.approx(1e-6 + 0.5e-12 * 0.45 / PERIOD, rel=3e-3)
    assert -got["ipk"] == pytest.approx(1e-6 + 0.45 / ohms, rel=3e-2)
    assert 0 < got["tpk"] - EDGE < 2e-9


@needs("ngspice")
def test_a_load_level_above_vmid_returns_charge(tmp_path):
    got = run(tmp_path, "1k", 1.35)
    assert -got["iavg"] == pytest.approx(1e-6 - 0.5e-12 * 0.45 / PERIOD, rel=3e-3)
