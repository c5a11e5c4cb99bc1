"""The matched router: equal routes for every element, nothing of BOT under TOP, and the slice."""
import dataclasses

import pytest

from rimtile import tech
from rimtile.blocks import scdac
from rimtile.magic import tcl
from rimtile.primitives import router, switch_row as switch
from rimtile.primitives.cap_array import ArrayGeometry
from conftest import needs, replace


def _region(rects):
    import klayout.db as db
    region = db.Region()
    for r in rects:
        region.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return region.merged()


def _route_rects(route, layer):
    out = []
    for w in route.array_wires + route.top_wires:
        if w.layer == layer:
            out += w.rects()
    for v, x, y in route.array_vias + route.top_vias:
        if v == "via1" and layer == "m2":
            h = router.PAD_M2 // 2
            out.append(tcl.Rect(x - h, y - h, x + h, y + h))
    return out


def _drawn_lengths(d):
    """Per element and layer: merged area over drawn width, as a GDS check would measure it."""
    r = d.router()
    widths = {"m1": router.W1, "m2": router.W2}
    return r, [{layer: _region(_route_rects(route, layer)).area() / widths[layer] for layer in widths}
               for route in r.routes]


def other_placement(design):
    return replace(design, "placement", ((4, 0, 8), (2, 6, 1), (7, 3, 5)))


@pytest.mark.parametrize("variant", ["default", "other placement", "two dummy rings"])
def test_every_element_has_the_same_drawn_length_and_vias(design, variant):
    d = {"default": design, "other placement": other_placement(design),
         "two dummy rings": replace(design, "dummy_rings", 2)}[variant]
    r, lengths = _drawn_lengths(d)
    for layer in ("m1", "m2"):
        values = {round(x[layer]) for x in lengths}
        assert len(values) == 1, f"{layer}: {sorted(values)}"
        assert len({route.length(layer) for route in r.routes}) == 1
    for via in ("via1", "via2"):
        assert len({route.vias(via) for route in r.routes}) == 1
    assert r.routes[0].vias("via2") == d.split


def test_meanders_make_up_what_the_tracks_differ(design):
    r = design.router()
    spans = []
    for route in r.routes:
        track = [w for w in route.array_wires if w.layer == "m1"]
        assert len(track) == 1
        spans.append(track[0].length)
    assert max(spans) - min(spans) > 10_000
    total = {route.length("m1") for route in r.routes}
    assert len(total) == 1 and total.pop() >= max(spans)


def _top_metal(d):
    """TOP metal of the array, as drawn: top plates, via4 and met5."""
    g = ArrayGeometry(d.array_params())
    unit = scdac.unit_cell(d)
    cell = scdac.array_cell(d, unit)
    rects = list(cell.shapes("m5")) + list(cell.shapes("via4"))
    for gr in range(g.g):
        for gc in range(g.g):
            if g.element(gr, gc) is not None:
                x, y = g.window(gr, gc)
                rects.append(g.top.moved(x, y))
    return _region(rects), g


@pytest.mark.parametrize("variant", ["default", "other placement"])
def test_no_bot_metal_under_top_metal(design, variant):
    d = design if variant == "default" else other_placement(design)
    top, _ = _top_metal(d)
    r = d.router()
    for route in r.routes:
        for layer in ("m1", "m2"):
            assert (_region(_route_rects(route, layer)) & top).area() == 0


def test_unit_wires_stay_in_the_channels(design):
    """Inside the grid a BOT wire lies only in a channel or under its own plate's margin."""
    r = design.router()
    g = r.ag
    plates = _region([g.plate.moved(*g.window(gr, gc)) for gr in range(g.g) for gc in range(g.g)])
    grid = _region([tcl.Rect(0, 0, g.side, g.side)])
    for route in r.routes:
        wires = _region([rect for w in route.array_wires for rect in w.rects()]) & grid
        own = _region([g.plate.moved(*g.window(row + g.dr, col + g.dr))
                       for row, col in design.positions(route.element)])
        assert ((wires & plates) - own).area() == 0


def test_drops_clear_of_the_channels_and_on_the_switch_pitch(design):
    r = design.router()
    sg = design.switch_geometry()
    assert [b - a for a, b in zip(r.row_x, r.row_x[1:])] == [sg.width] * (design.units - 1)
    for x in r.bot_x:
        assert min(abs(x - c) for c in r.channels) >= router.DROP_CLEARANCE
        assert x % (2 * tech.GRID) == 0


def test_more_rows_than_a_channel_holds_are_refused(design, monkeypatch):
    monkeypatch.setattr(router, "SLOT", 400)
    with pytest.raises(router.RouteError, match="slots"):
        design.router()


def test_meander_points():
    pts = router._meander(0, 0, 100, [500, 600, 700])
    assert pts == [(0, 0), (-500, 0), (-500, -100), (600, -100), (600, -200), (-700, -200), (-700, -300), (0, -300)]
    wire = router.Wire("m2", 140, pts)
    assert wire.length == 2 * (500 + 600 + 700) + 300


def test_split_spreads_the_excess_and_refuses_too_much():
    assert router._split(15, 2, 400, 3500) == [410, 405]
    assert sum(router._split(1000, 3, 400, 3500)) == 3 * 400 + 1000
    with pytest.raises(router.RouteError):
        router._split(10_000, 2, 400, 3500)


def test_diagonal_segment_is_refused():
    with pytest.raises(router.RouteError):
        router.Wire("m1", 320, [(0, 0), (10, 10)]).rects()


def test_slice_ports_in_pin_order(design):
    a = scdac.array_cell(design, scdac.unit_cell(design))
    cell = scdac.slice_cell(design, a, scdac.switch_cell(design))
    ports = [text for _, text in sorted((p, text) for text, _, _, p in cell.labels if p is not None)]
    assert ports == ["TOP", "VREFP", "VREFN"] + [f"D{e}" for e in range(9)] + ["PH1", "PH2", "VDD", "VSS"]
    internal = sorted(text for text, _, _, p in cell.labels if p is None)
    assert internal == [f"BOT{e}" for e in range(9)]


@needs("magic")
def test_magic_places_subcells_by_their_origin(design, tmp_path):
    import klayout.db as db
    unit = scdac.unit_cell(design)
    a = scdac.array_cell(design, unit)
    s = scdac.switch_cell(design)
    for c in (unit, a, s, scdac.slice_cell(design, a, s)):
        tcl.build(c, tmp_path)
    ly = db.Layout()
    ly.read(str(tmp_path / f"{design.name}.gds"))
    top = ly.cell(design.name)
    r = design.router()
    where = {(inst.cell.name, inst.trans.disp.x, inst.trans.disp.y) for inst in top.each_inst()}
    scale = round(1 / (ly.dbu * 1000))
    assert (f"{design.name}_array", 0, 0) in where
    for x in r.row_x:
        assert (f"{design.name}_switch", x * scale, r.row_y * scale) in where


def test_references_and_clocks_reach_both_side_edges(design):
    a = scdac.array_cell(design, scdac.unit_cell(design))
    cell = scdac.slice_cell(design, a, scdac.switch_cell(design))
    box = cell.bbox()
    full = [r for r in cell.shapes("m2") if (r.x0, r.x1) == (box.x0, box.x1)]
    labels = {text: r for text, layer, r, _ in cell.labels if layer == "m2"}
    for name in ("VREFP", "VREFN", "PH1", "PH2"):
        assert labels[name].x0 == box.x0
        assert any(r.y0 <= labels[name].y0 and labels[name].y1 <= r.y1 for r in full), name


def _design(design, units, cap=200.0):
    q = int(units ** 0.5)
    placement = tuple(tuple(range(q * r, q * r + q)) for r in range(q))
    return dataclasses.replace(design, units=units, unit_cap=cap, placement=placement, pitch=None)


@pytest.mark.parametrize("units, cap", [(16, 100.0), (25, 200.0)])
def test_drops_clear_a_wide_fan_out(design, monkeypatch, units, cap):
    # a drop 1.6 um from a channel with 8 or 10 rows landed on another element's fan-out wire
    d = _design(design, units, cap)
    r = d.router()
    assert min(abs(x - c) for x in r.bot_x for c in r.channels) >= router.drop_clearance(d.core_side) > 1600
    monkeypatch.setattr(router, "drop_clearance", lambda rows: 1600)
    with pytest.raises(router.ClashError, match="come within 140 nm on m2"):
        d.router()


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
@pytest.mark.parametrize("gap, clash", [(140, False), (135, True), (-50, True)])
def test_clearance_between_elements(design, first, second, gap, clash):
    r = design.router()
    a = r.routes[first].array_wires[-1].rects()[0]          # the drop, clear of via landings inside
    x = a.x1 + gap + router.W2 // 2
    r.routes[second].top_wires.append(router.Wire("m2", router.W2, [(x, a.y0 + 500), (x, a.y1 - 1000)]))
    if clash:
        with pytest.raises(router.ClashError, match=f"elements {min(first, second)} and {max(first, second)}"):
            r._check_clearance()
    else:
        r._check_clearance()


def test_same_element_may_touch_itself(design):
    r = design.router()
    a = r.routes[3].array_wires[-1].rects()[0]
    x = a.x0 - router.W2 // 2 + 20                       # overlaps its own drop by 20 nm
    r.routes[3].top_wires.append(router.Wire("m2", router.W2, [(x, a.y0 + 500), (x, a.y1 - 1000)]))
    r._check_clearance()
