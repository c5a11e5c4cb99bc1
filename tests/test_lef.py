"""LEF abstracts written by Magic and read back."""
import re
import shutil

import pytest

from rimtile.blocks import scdac
from rimtile.magic import tcl
from rimtile.primitives import switch_row as switch
from rimtile.views import lef
from conftest import needs


@pytest.fixture(scope="module")
def switch_lef(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    cell = scdac.switch_cell(design)
    tcl.build(cell, folder, gds=False)
    return lef.write_lef(cell.name, folder, ports=scdac.switch_circuit(design).ports), cell


def edited(path, tmp_path, edit):
    out = tmp_path / path.name
    out.write_text(edit(path.read_text()))
    return out


@needs("magic")
def test_switch_abstract(design, switch_lef):
    path, cell = switch_lef
    macro = lef.read_lef(path)["scdac9_switch"]
    box = cell.bbox()
    assert macro.size == (box.w / 1000, box.h / 1000) == (7.5, 7.375)
    assert macro.origin == (-box.x0 / 1000, -box.y0 / 1000)
    assert list(macro.pins) == ["BOT", "VREFP", "VREFN", "D", "PH1", "PH2", "VDD", "VSS"]
    assert (macro.pins["VDD"].use, macro.pins["VSS"].use) == ("POWER", "GROUND")
    assert all(macro.pins[p].use is None for p in ("BOT", "VREFP", "VREFN", "D", "PH1", "PH2"))
    assert {p for p, pin in macro.pins.items() if pin.direction == "INPUT"} == {"D", "PH1", "PH2"}
    assert all(pin.layers <= {"met1", "met2"} for pin in macro.pins.values())
    assert {"li1", "met1", "met2"} <= macro.obstructions


@needs("magic")
def test_pins_are_only_the_labelled_metal(switch_lef):
    path, cell = switch_lef
    text = path.read_text()
    bot = re.search(r"PIN BOT\n(.*?)END BOT", text, re.S).group(1)
    rects = re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", bot)
    label = next(r for t, _, r, _ in cell.labels if t == "BOT")
    assert [tuple(float(v) for v in r) for r in rects] == [(label.x0 / 1000, label.y0 / 1000,
                                                           label.x1 / 1000, label.y1 / 1000)]


@needs("magic")
def test_labels_alone_name_the_pins(switch_lef, tmp_path):
    shutil.copy(switch_lef[0].with_suffix(".mag"), tmp_path)
    macro = lef.read_lef(lef.write_lef("scdac9_switch", tmp_path))["scdac9_switch"]
    assert len(macro.pins) == 8 and macro.pins["VSS"].use == "GROUND"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.write_lef("scdac9_switch", tmp_path)


@needs("magic")
def test_ports_that_differ_from_the_labels_fail(design, switch_lef, tmp_path):
    shutil.copy(switch_lef[0].with_suffix(".mag"), tmp_path)
    ports = scdac.switch_circuit(design).ports[:-1]
    with pytest.raises(lef.LefError, match="labels ports"):
        lef.write_lef("scdac9_switch", tmp_path, ports=ports)


@needs("magic")
def test_missing_subcell_fails(switch_lef, tmp_path):
    holder = tcl.Cell("holder")
    holder.use("scdac9_switch", "x0", 0, 0)
    holder.paint("m3", tcl.Rect(0, 0, 1000, 500))
    holder.label("A", "m3", tcl.Rect(0, 0, 1000, 500), port=1)
    shutil.copy(switch_lef[0].with_suffix(".mag"), tmp_path)
    tcl.build(holder, tmp_path, gds=False)
    (tmp_path / "scdac9_switch.mag").unlink()
    with pytest.raises(lef.LefError, match="couldn't be read"):
        lef.write_lef("holder", tmp_path)


@needs("magic")
def test_a_missing_pin_fails_the_read_back(design, switch_lef, tmp_path):
    path = edited(switch_lef[0], tmp_path, lambda t: re.sub(r"  PIN PH1\n.*?END PH1\n", "", t, flags=re.S))
    with pytest.raises(lef.LefError, match=r"no PIN for \['PH1'\]"):
        lef.check_lef(path, "scdac9_switch", [p for p, _ in scdac.switch_circuit(design).ports])


@needs("magic")
def test_another_macro_name_fails_the_read_back(switch_lef, tmp_path):
    path = edited(switch_lef[0], tmp_path, lambda t: t.replace("scdac9_switch", "scdac9_other"))
    with pytest.raises(lef.LefError, match="no MACRO scdac9_switch"):
        lef.check_lef(path, "scdac9_switch", ["BOT"])


@needs("magic")
def test_a_short_size_fails_the_read_back(switch_lef, tmp_path):
    path = edited(switch_lef[0], tmp_path, lambda t: t.replace("SIZE 7.500 BY 7.375", "SIZE 7.500 BY 7.000"))
    with pytest.raises(lef.LefError, match="short of the layout"):
        lef.check_lef(path, "scdac9_switch", ["BOT"], bbox_um=(0, 0, 7.5, 7.375))


@needs("magic")
def test_a_supply_without_its_use_fails_the_read_back(switch_lef, tmp_path):
    path = edited(switch_lef[0], tmp_path, lambda t: t.replace("USE POWER ;", ""))
    with pytest.raises(lef.LefError, match="PIN VDD is USE SIGNAL, not POWER"):
        lef.check_lef(path, "scdac9_switch", ["VDD", "VSS"], power=("VDD",), ground=("VSS",))


def test_a_missing_lef_fails_the_read_back(tmp_path):
    with pytest.raises(lef.LefError, match="no LEF"):
        lef.check_lef(tmp_path / "none.lef", "scdac9_switch", ["BOT"])
