"""The generated Magic Tcl, schematics and SPICE of both designs stay byte-identical while the
generators move.

scdac9's digests were taken from the views of commit e5e1fe4, before the primitives took their
own parameters, and sc2to1's from those of commit 1192d84, before its phase field was removed and
the design loader moved above the blocks. xschem writes the schematic's folder into comment
lines of the netlist, so that folder is replaced by BUILD before hashing.
"""
import hashlib

from rimtile import build
from rimtile.design import load_design

from conftest import ROOT, needs

DIGESTS = {
    "scdac9.tcl": "6d2677c0b4139575b711221232fe7de7a6110f85c5101da34b5dfe79e87c0baa",
    "scdac9_array.tcl": "264ddbb9beb8a334597e23669768ecc3a10710f473f4eb749d038c12e9fb1790",
    "scdac9_switch.tcl": "83b1b5c1e59cf462a03d64d05d2a4198dbc22b5ee14c861d83a8edecbb31e2fe",
    "scdac9_unit.tcl": "bd7b8ba6d16a0ff6ac5a925bbf0cbca5eee7e1050514d6034fabcf54f69c975b",
    "scdac9.lef.tcl": "a7bea787589fe2a772d71561b7a24f16add80719e4160f7a9f31dcfd2a29f97c",
    "scdac9_array.lef.tcl": "9aecb1002980798f676a75feae3767a88b91d930d7a7396673dbd8a16ea89af3",
    "scdac9_switch.lef.tcl": "bd000bb425f6127b6f6435df503f5927233c916dcc85f4a7e6676a67b4595aec",
    "scdac9.spice": "f73cd6eebe93eaf8ca293068d5a01a60a9b422b9539186fc9e44407034f4b13a",
    "scdac9_array.spice": "64093e9a77305c2d0255f45337885e8d00735834e036b0965dd46063b079aee7",
    "scdac9_switch.spice": "adf5701d3281ecf09dde5e8ab1547213a2197f1cdbb14e71eb926a5578a94ae6",
    "scdac9.sch": "69a803a2131418d76f69da01c7ba2e68540b5703c1a2c29a4d316c47e87aaf2e",
    "scdac9_array.sch": "e5a50d4410f1e8aa9df15da2373f03a905114ec4c6014b3cc54917dad0f64855",
    "scdac9_switch.sch": "bcc6c85d5e4bd292e237fc9c7267ef9b1e2f7741a776f744cb6a5b7c50e4fb94",
}

SC2TO1 = {
    "sc2to1.tcl": "416cde8a8c9c734d0cbe90729755c76f2e178b6f8c746db0d0628cb68ce44a01",
    "sc2to1_caps.tcl": "6240c7fd2b0b9eb3f3854103ba3db518a438b638f52bc17c0f250f7f00e58e5c",
    "sc2to1_switch.tcl": "e4935ff4b9730e3f74acf377cd21ef2fdf8defb219cca9c8e67ca0a65970ad12",
    "sc2to1_unit.tcl": "218a79b1145d77764e971cad592793333919b514a5c2252c919da4cfe591d15d",
    "sc2to1.lef.tcl": "c1dd85b771918341f062fa2ce1fd3924e781d2536aa0c9eeb67c05d37e28eb90",
    "sc2to1_caps.lef.tcl": "972f04877c6d1240b06bf62739d7cdd318f1e227dd9ca2615001bc0121ef3b8e",
    "sc2to1_switch.lef.tcl": "b87ff6c1241650aa3430af5a13e30ba7fd6046d6053919b317b63cb649880675",
    "sc2to1.spice": "e0ffa35a88618ef686c39a7fa4c9f2949079a33f2a280c535e67c3ae51065327",
    "sc2to1_caps.spice": "fbd5cf89a97c160ef0b37f13e7b7f5ea041611b13a0070000c4c09dbfc4cd393",
    "sc2to1_switch.spice": "2f18da276af94bfbfd7d5f9a96d4a6e44c1721c94fa61615dc23d5d05c6a375a",
    "sc2to1.sch": "b56847e7006ac6aa2b2e0bf07fd391bb4b1ebe7745ac8bc178102b541f5acfb2",
    "sc2to1_caps.sch": "7c8f6652f8c9af3cf40cb5b206bedcc149c4b40650fd0e7398b6bd91385fea9d",
    "sc2to1_switch.sch": "4118bc13a6df154efb1e724fd0f03a7ac03be3469140ac424f8780f5eb0e7093",
}


def digest(path, folder) -> str:
    text = path.read_text().replace(str(folder), "BUILD")
    return hashlib.sha256(text.encode()).hexdigest()


@needs("magic", "xschem")
def test_scdac9_views_unchanged(design, tmp_path):
    build.build(design, tmp_path)
    found = {name: digest(tmp_path / name, tmp_path) for name in DIGESTS}
    changed = sorted(name for name in DIGESTS if found[name] != DIGESTS[name])
    assert not changed, f"views of scdac9 changed: {changed}"


@needs("magic", "xschem")
def test_sc2to1_views_unchanged(tmp_path):
    build.build(load_design(ROOT / "designs" / "sc2to1.py"), tmp_path)
    found = {name: digest(tmp_path / name, tmp_path) for name in SC2TO1}
    changed = sorted(name for name in SC2TO1 if found[name] != SC2TO1[name])
    assert not changed, f"views of sc2to1 changed: {changed}"


def test_digest_sees_one_byte(tmp_path):
    a, b = tmp_path / "a.tcl", tmp_path / "b.tcl"
    a.write_text("paint m1\n")
    b.write_text("paint m2\n")
    assert digest(a, tmp_path) != digest(b, tmp_path)


def test_digest_ignores_the_folder(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    a, b = tmp_path / "one" / "x.spice", tmp_path / "two" / "x.spice"
    a.write_text(f"** sch_path: {tmp_path / 'one'}/x.sch\n")
    b.write_text(f"** sch_path: {tmp_path / 'two'}/x.sch\n")
    assert digest(a, tmp_path / "one") == digest(b, tmp_path / "two")
