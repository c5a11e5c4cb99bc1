"""sc2to1's switch row: ports, gate clocks, bodies and device sizes in the schematic and the layout."""
import pytest

from conftest import needs
from rimtile.blocks import sc2to1_switch as sw
from rimtile.magic import tcl
from rimtile.magic.tcl import Cell
from rimtile.primitives import tgate
from rimtile.primitives.params import DescriptionError, Mos, TransmissionGate

NAMES = ["CT", "CB", "VMID", "PH1", "PH2", "VDD", "VSS"]


def sizes(**change):
    args = dict(s1=Mos(4.0, 0.15, 2), s2=TransmissionGate(Mos(4.0, 0.15, 2), Mos(8.0, 0.15, 2)),
                s3=TransmissionGate(Mos(4.0, 0.15, 2), Mos(8.0, 0.15, 2)), s4=Mos(2.0, 0.15),
                inv_n=Mos(0.42, 0.15), inv_p=Mos(0.84, 0.15),
                second_n=Mos(1.0, 0.15), second_p=Mos(2.0, 0.15))
    args.update(change)
    return args


def test_ports_in_the_same_order_in_both_views():
    c = sw.switch_circuit("row", **sizes())
    assert [name for name, _ in c.ports] == NAMES
    cell = sw.switch_cell("row", **sizes())
    assert [text for text, _, _, port in sorted(cell.labels, key=lambda l: l[3] or 0) if port] == NAMES


def test_pads_at_the_top_clocks_at_the_left_vss_at_the_bottom():
    cell = sw.switch_cell("row", **sizes())
    box = cell.bbox()
    ports = {text: (layer, r) for text, layer, r, port in cell.labels if port}
    for name in ("CT", "CB", "VMID"):
        layer, r = ports[name]
        assert layer == "m2" and r.y1 == box.y1 and r.w >= 1000 and r.h >= 1000
    assert all(ports[p][0] == "m2" and ports[p][1].x0 == 0 for p in ("PH1", "PH2"))
    assert ports["VSS"] == ("m1", tcl.Rect(0, 0, box.x1, sw.RAIL))
    assert ports["VDD"][1].y1 == box.y1
    assert box.w <= 115_000


def test_s1_and_s2_conduct_in_ph1_s3_and_s4_in_ph2_in_both_views():
    c = sw.switch_circuit("row", **sizes())
    gates = {d.name: d.pin("G") for d in c.devices}
    row = sw.row("row", **sizes())
    via2 = {(r.x0 + r.w // 2, r.y0 + r.h // 2) for r in row.cell.shapes("via2")}
    for switch, device, net in (("s1", "MS1", "PH1B"), ("s2.n", "MS2N", "PH1D"), ("s2.p", "MS2P", "PH1B"),
                                ("s3.n", "MS3N", "PH2D"), ("s3.p", "MS3P", "PH2B"), ("s4", "MS4", "PH2D")):
        assert gates[device] == net
        assert row.gates[switch][1] == row.tracks[net] and row.gates[switch] in via2


def test_the_row_takes_no_phase_assignment():
    with pytest.raises(TypeError, match="phases"):
        sw.switch_circuit("row", **sizes(), phases={"s1": "PH2"})


@pytest.mark.parametrize("body, field", [(tgate.Body("substrate"), "body.mode"),
                                         (tgate.Body("isolated", n_body="VSS", p_well="CT"), "body.n_body"),
                                         (tgate.Body("isolated", n_body="VMID"), "body.p_well"),
                                         (tgate.Body("rails", p_well="CT"), "body.p_well")])
def test_a_bad_body_is_refused_by_name(body, field):
    with pytest.raises(DescriptionError, match=f"^{field}: "):
        tgate.draw(Cell("tg"), sizes()["s3"], 0, 0, "CT", "VMID", body)


def test_bad_sizes_are_refused_by_name():
    with pytest.raises(DescriptionError, match="^s2.p.w: "):
        sw.switch_cell("row", **sizes(s2=TransmissionGate(Mos(4.0, 0.15, 2), Mos(0.6, 0.15, 2))))
    with pytest.raises(DescriptionError, match="^inv_p.fingers: "):
        sw.switch_circuit("row", **sizes(inv_p=Mos(1.68, 0.15, 2)))


def test_rails_gate_has_no_deep_nwell_and_its_nwell_reaches_the_top():
    cell = Cell("tg")
    g = tgate.draw(cell, sizes()["s2"], 0, 0, "A", "B", tgate.Body())
    assert g.dnwell is None and g.wells.y1 == g.box.y1 and (g.box.x0, g.box.y0) == (0, 0)


def test_device_count_and_sizes_in_the_schematic():
    c = sw.switch_circuit("row", **sizes())
    got = {d.name: (d.kind, dict(d.params)["W"], dict(d.params)["L"], dict(d.params)["mult"],
                    d.pin("D"), d.pin("S"), d.pin("B")) for d in c.devices}
    assert got == {
        "MS1": ("pfet_01v8", "2", "0.15", "2", "CT", "VDD", "VDD"),
        "MS2N": ("nfet_01v8", "2", "0.15", "2", "VMID", "CB", "CB"),
        "MS2P": ("pfet_01v8", "4", "0.15", "2", "VMID", "CB", "VMID"),
        "MS3N": ("nfet_01v8", "2", "0.15", "2", "CT", "VMID", "VMID"),
        "MS3P": ("pfet_01v8", "4", "0.15", "2", "CT", "VMID", "CT"),
        "MS4": ("nfet_01v8", "2", "0.15", "1", "CB", "VSS", "VSS"),
        "MPH1BN": ("nfet_01v8", "0.42", "0.15", "1", "PH1B", "VSS", "VSS"),
        "MPH1BP": ("pfet_01v8", "0.84", "0.15", "1", "PH1B", "VDD", "VDD"),
        "MPH1DN": ("nfet_01v8", "1", "0.15", "1", "PH1D", "VSS", "VSS"),
        "MPH1DP": ("pfet_01v8", "2", "0.15", "1", "PH1D", "VDD", "VDD"),
        "MPH2BN": ("nfet_01v8", "0.42", "0.15", "1", "PH2B", "VSS", "VSS"),
        "MPH2BP": ("pfet_01v8", "0.84", "0.15", "1", "PH2B", "VDD", "VDD"),
        "MPH2DN": ("nfet_01v8", "1", "0.15", "1", "PH2D", "VSS", "VSS"),
        "MPH2DP": ("pfet_01v8", "2", "0.15", "1", "PH2D", "VDD", "VDD"),
    }


def test_one_inverter_size_serves_both_stages():
    c = sw.switch_circuit("row", **sizes(second_n=None, second_p=None))
    assert {d.name: dict(d.params)["W"] for d in c.devices if d.name.startswith("MPH1D")} == \
        {"MPH1DN": "0.42", "MPH1DP": "0.84"}


def _gates(gds, name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    region = lambda l, dt: db.Region(top.begin_shapes_rec(ly.layer(l, dt)))  # noqa: E731
    gates, well, deep = region(66, 20) & region(65, 20), region(64, 20), region(64, 18)
    size = lambda r: sorted((b.height(), b.width()) for b in (p.bbox() for p in r.each()))  # noqa: E731
    return {"n": size(gates - well), "p": size(gates & well), "n deep": (gates & deep - well).count(),
            "p deep": (gates & deep & well).count(), "deep wells": deep.count()}


@needs("magic")
def test_magic_draws_each_finger_with_its_size_and_well(tmp_path):
    tcl.build(sw.switch_cell("row", **sizes()), tmp_path)
    got = _gates(tmp_path / "row.gds", "row")
    c = sw.switch_circuit("row", **sizes())
    want = {"n": [], "p": []}
    for d in c.devices:
        p = dict(d.params)
        want[d.kind[0]] += [(round(float(p["W"]) * 1000), round(float(p["L"]) * 1000))] * int(p["mult"])
    assert got["n"] == sorted(want["n"]) and got["p"] == sorted(want["p"])
    assert (got["n deep"], got["p deep"], got["deep wells"]) == (4, 4, 2)
