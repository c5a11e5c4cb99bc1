"""The unit-capacitor array generator: placement, ports and the drawn GDS."""
from pathlib import Path

import pytest

from rimtile import tech
from rimtile.blocks import scdac
from rimtile.magic import tcl
from rimtile.primitives.cap_array import ArrayGeometry
from conftest import needs, replace


def test_every_grid_position_is_the_unit_cell(design):
    unit = scdac.unit_cell(design)
    cell = scdac.array_cell(design, unit)
    g = design.grid_side
    assert len(cell.uses) == g * g
    assert {u.cell for u in cell.uses} == {unit.name}
    assert not any(u.mirror_x or u.mirror_y for u in cell.uses)


def test_top_route_only_on_active_units_ties_only_on_dummies(design):
    geo = ArrayGeometry(design.array_params())
    cell = scdac.array_cell(design, scdac.unit_cell(design))
    via4 = cell.shapes("via4")
    via3 = cell.shapes("via3")
    n_core = design.core_side ** 2
    n_dummy = design.grid_side ** 2 - n_core
    in_grid = [r for r in via4 if 0 <= r.x0 and r.x1 <= geo.side and 0 <= r.y0 and r.y1 <= geo.side]
    assert len(in_grid) == n_core
    in_windows = [r for r in via3 if 0 <= r.x0 and r.x1 <= geo.side]
    assert len(in_windows) == n_dummy


def test_ports_labelled_in_order(design):
    cell = scdac.array_cell(design, scdac.unit_cell(design))
    ports = sorted((p, text) for text, _, _, p in cell.labels if p is not None)
    assert [t for _, t in ports] == [n for n, _ in scdac.array_ports(design)]


def test_bot_ports_leave_below_the_guard_ring(design):
    geo = ArrayGeometry(design.array_params())
    cell = scdac.array_cell(design, scdac.unit_cell(design))
    for text, layer, r, _ in cell.labels:
        if text.startswith("BOT"):
            assert layer == "m2" and r.y1 < geo.ring_out.y0


def test_dummy_ring_count_follows_the_description(design):
    two = replace(design, "dummy_rings", 2)
    cell = scdac.array_cell(two, scdac.unit_cell(two))
    assert len(cell.uses) == (design.core_side + 4) ** 2


def test_schematic_devices(design):
    c = scdac.array_circuit(design)
    caps = [d for d in c.devices if d.pin("c0") == "TOP"]
    dummies = [d for d in c.devices if d.pin("c0") == "VSS"]
    assert len(caps) == design.units * design.split
    assert len(dummies) == design.grid_side ** 2 - design.core_side ** 2
    assert all(d.pin("c1") == "VSS" for d in dummies)


@needs("magic")
def test_magic_draws_the_array(design, tmp_path):
    import klayout.db as db
    unit = scdac.unit_cell(design)
    tcl.build(unit, tmp_path)
    tcl.build(scdac.array_cell(design, unit), tmp_path)
    gds = tmp_path / f"{design.name}_array.gds"
    assert (tmp_path / f"{design.name}_array.mag").is_file() and gds.is_file()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(f"{design.name}_array")
    capm = db.Region(top.begin_shapes_rec(ly.layer(89, 44)))
    sizes = {(b.bbox().width(), b.bbox().height()) for b in capm.each()}
    assert capm.count() == design.grid_side ** 2
    side = round(design.cap_side_nm / (ly.dbu * 1000))
    assert sizes == {(side, side)}


@needs("magic")
def test_tcl_error_fails_the_run(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text('if {[catch {\n    box values 0 0 1um 1um\n    paint m1\n    no_such_command 3\n'
                      '} err]} { puts stderr "RIMTILE-ERROR: $err"; exit 1 }\nputs "RIMTILE-DONE"\nquit -noprompt\n')
    with pytest.raises(tcl.MagicError) as e:
        tcl.run(script, tmp_path, [tmp_path / "broken.mag"])
    assert "no_such_command" in str(e.value)


@needs("magic")
def test_script_that_stops_early_fails(tmp_path):
    script = tmp_path / "short.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(tcl.MagicError, match="stopped before the end"):
        tcl.run(script, tmp_path, [])


@needs("magic")
def test_missing_output_fails(tmp_path):
    script = tmp_path / "none.tcl"
    script.write_text('puts "RIMTILE-DONE"\nquit -noprompt\n')
    with pytest.raises(tcl.MagicError, match="did not write"):
        tcl.run(script, tmp_path, [tmp_path / "none.mag"])


class BrokenCell(tcl.Cell):
    def tcl(self, gds=True):
        return super().tcl(gds).replace("save ", "no_such_command\n    save ", 1)


@needs("magic")
def test_magic_failure_fails_the_build(design, tmp_path, monkeypatch, capsys):
    from rimtile import cli

    def broken_unit(d):
        cell = BrokenCell(f"{d.name}_unit")
        cell.paint("m1", tcl.Rect(0, 0, 1000, 1000))
        return cell
    monkeypatch.setattr(scdac, "unit_cell", broken_unit)
    root = Path(__file__).resolve().parent.parent
    rc = cli.main(["build", str(root / "designs" / "scdac9.py"), "--out", str(tmp_path), "--views", "layout"])
    assert rc == 1
    err = capsys.readouterr().err
    assert "build of scdac9 failed" in err and "no_such_command" in err


def test_rect_rejects_off_grid_and_inverted():
    with pytest.raises(ValueError):
        tcl.Rect(0, 0, 7, 10)
    with pytest.raises(ValueError):
        tcl.Rect(10, 0, 0, 10)


def test_unknown_layer_is_refused():
    with pytest.raises(ValueError):
        tcl.Cell("x").paint("metal9", tcl.Rect(0, 0, 10, 10))


@pytest.mark.parametrize("width, pitch", [(0.41, 0.36), (0.8, 0.5), (1.5, 0.36), (0.8, 0.795)])
@pytest.mark.parametrize("array_pitch", [7.44, 7.5, 7.61, 7.97])
def test_ring_contacts_reach_each_side_end_within_a_pitch(design, width, pitch, array_pitch):
    # the layout check takes a side's ends half the ring's width inside; with rows inset a
    # fixed 0.4 um, a 0.41 um ring at the 0.36 um pitch left up to 0.375 um at an end (0.365 um
    # at an array pitch of 7.44 um)
    d = replace(replace(replace(design, "guard_ring.width", width), "guard_ring.contact_pitch", pitch),
                "pitch", array_pitch)
    geo = ArrayGeometry(d.array_params())
    cell = scdac.array_cell(d, scdac.unit_cell(d))
    ri, ro, p = geo.ring_in, geo.ring_out, tech.nm(pitch)
    sides = {"bottom": (ro.x0, ro.x1, lambda r: r.y1 <= ri.y0, lambda r: (r.x0 + r.x1) // 2),
             "left": (ri.y0, ri.y1, lambda r: r.x1 <= ri.x0 and ri.y0 <= r.y0 and r.y1 <= ri.y1,
                      lambda r: (r.y0 + r.y1) // 2)}
    half = tech.nm(width) // 2
    for name, (lo, hi, on_side, along) in sides.items():
        centres = sorted(along(r) for r in cell.shapes("ptapc") if on_side(r))
        assert centres, name
        assert centres[0] - (lo + half) <= p and (hi - half) - centres[-1] <= p, (name, centres[0], centres[-1])
        assert max(b - a for a, b in zip(centres, centres[1:])) <= p
