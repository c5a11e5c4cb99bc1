"""scdac9's generated Magic Tcl and SPICE stay byte-identical while the generators move.

The digests were taken from the views of commit e5e1fe4, before the primitives took their
own parameters. xschem writes the schematic's folder into comment lines of the netlist, so
that folder is replaced by BUILD before hashing.
"""
import hashlib

from rimtile import build

from conftest import needs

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


def digest(path, folder) -> str:
    text = path.read_text().replace(str(folder), "BUILD")
    return hashlib.sha256(text.encode()).hexdigest()


@needs("magic", "xschem")
def test_scdac9_views_unchanged(design, tmp_path):
    build.build(design, tmp_path)
    found = {name: digest(tmp_path / name, tmp_path) for name in DIGESTS}
    changed = sorted(name for name in DIGESTS if found[name] != DIGESTS[name])
    assert not changed, f"views of scdac9 changed: {changed}"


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
