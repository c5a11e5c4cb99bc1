"""The slice's schematic: one array and a switch per element, netlisted as a hierarchy."""
import dataclasses
import re

import pytest

from rimtile import xschem
from rimtile.blocks import scdac
from conftest import needs


def four_units(design):
    return dataclasses.replace(design, name="scdac4", levels=4, units=4, placement=((0, 1), (2, 3)))


def write_slice(d, folder):
    for make in (scdac.array_circuit, scdac.switch_circuit, scdac.slice_circuit):
        spice = xschem.write(make(d), folder)
    return spice


@pytest.fixture(scope="module")
def slice_netlist(design, tmp_path_factory):
    return write_slice(design, tmp_path_factory.mktemp("slice"))


def test_port_order(design):
    ports = [p for p, _ in scdac.slice_circuit(design).ports]
    assert ports == ["TOP", "VREFP", "VREFN"] + [f"D{e}" for e in range(9)] + ["PH1", "PH2", "VDD", "VSS"]
    directions = dict(scdac.slice_circuit(design).ports)
    assert {p for p, d in directions.items() if d == "in"} == {f"D{e}" for e in range(9)} | {"PH1", "PH2"}


def test_one_switch_per_element_on_its_own_plate_and_code(design):
    c = scdac.slice_circuit(design)
    switches = [d for d in c.devices if d.kind == "scdac9_switch"]
    assert len(switches) == design.units
    for e, sw in enumerate(switches):
        assert sw.cell
        assert (sw.pin("BOT"), sw.pin("D")) == (f"BOT{e}", f"D{e}")
        assert [sw.pin(p) for p in ("VREFP", "VREFN", "PH1", "PH2", "VDD", "VSS")] == [
            "VREFP", "VREFN", "PH1", "PH2", "VDD", "VSS"]
    arrays = [d for d in c.devices if d.kind == "scdac9_array"]
    assert len(arrays) == 1
    assert [n for _, n in arrays[0].pins] == [p for p, _ in scdac.array_ports(design)]


def test_element_count_and_cell_names_follow_the_description(design):
    d = four_units(design)
    c = scdac.slice_circuit(d)
    assert c.name == "scdac4"
    assert [p for p, _ in c.ports][3:8] == ["D0", "D1", "D2", "D3", "PH1"]
    assert sorted(dev.kind for dev in c.devices) == ["scdac4_array"] + ["scdac4_switch"] * 4


def test_no_multiplier_on_own_cells(design, tmp_path):
    c = scdac.slice_circuit(design)
    assert all(dev.params == () for dev in c.devices)
    for make in (scdac.array_circuit, scdac.switch_circuit):
        sub = make(design)
        (tmp_path / f"{sub.name}.sym").write_text(xschem.symbol(sub))
    sch = xschem.schematic(c, tmp_path)
    instances = [l for l in sch.splitlines() if l.startswith("C {scdac9_")]
    assert len(instances) == design.units + 1
    assert not any(re.search(r"\b(m|mult)=", l) for l in instances)


def test_slice_before_its_cells_fails(design, tmp_path):
    with pytest.raises(xschem.XschemError, match="not written yet"):
        xschem.write(scdac.slice_circuit(design), tmp_path)


@needs("xschem")
def test_xschem_netlists_the_hierarchy(design, slice_netlist):
    text = slice_netlist.read_text()
    blocks = xschem.subcircuits(text)
    assert set(blocks) == {"scdac9", "scdac9_array", "scdac9_switch"}
    assert " ".join(blocks["scdac9"][0]) == "TOP VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 PH1 PH2 VDD VSS"
    assert not re.search(r"^X(SW\d|ARRAY)\b.*\b(m|mult)=", text, re.M)
    xschem.check_netlist(slice_netlist, scdac.slice_circuit(design))


@needs("xschem")
def test_xschem_netlists_a_four_unit_slice(design, tmp_path):
    d = four_units(design)
    spice = write_slice(d, tmp_path)
    assert set(xschem.subcircuits(spice.read_text())) == {"scdac4", "scdac4_array", "scdac4_switch"}


def broken(slice_netlist, tmp_path, edit):
    spice = tmp_path / slice_netlist.name
    spice.write_text(edit(slice_netlist.read_text()))
    return spice


@needs("xschem")
def test_a_missing_switch_instance_fails(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path, lambda t: re.sub(r"^XSW4 .*\n", "", t, flags=re.M))
    with pytest.raises(xschem.XschemError, match="missing \\['SW4'\\]"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))


@needs("xschem")
def test_a_twice_drawn_switch_fails(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path, lambda t: re.sub(r"^(XSW4 .*\n)", r"\1\1", t, flags=re.M))
    with pytest.raises(xschem.XschemError, match="11 devices for 10"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))


@needs("xschem")
def test_a_missing_subcircuit_definition_fails(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path,
                   lambda t: re.sub(r"^\.subckt scdac9_switch .*?^\.ends\n", "", t, flags=re.M | re.S))
    with pytest.raises(xschem.XschemError, match="scdac9_switch, which has no .subckt"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))


@needs("xschem")
def test_swapped_nets_on_a_switch_fail(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path, lambda t: t.replace("XSW2 BOT2 VREFP VREFN D2", "XSW2 BOT2 VREFP VREFN D3"))
    with pytest.raises(xschem.XschemError, match="XSW2"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))


@needs("xschem")
def test_wrong_port_order_fails(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path, lambda t: t.replace(".subckt scdac9 TOP VREFP VREFN", ".subckt scdac9 TOP VREFN VREFP"))
    with pytest.raises(xschem.XschemError, match="ports"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))


@needs("xschem")
def test_a_missing_symbol_fails(design, slice_netlist, tmp_path):
    spice = broken(slice_netlist, tmp_path,
                   lambda t: t.replace("XSW0 BOT0 VREFP VREFN D0 PH1 PH2 VDD VSS scdac9_switch",
                                       "*  XSW0 -  scdac9_switch  IS MISSING !!!!"))
    with pytest.raises(xschem.XschemError, match="no symbol for XSW0"):
        xschem.check_netlist(spice, scdac.slice_circuit(design))
