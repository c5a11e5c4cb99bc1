"""The reference-switch cell generator (scdac9_switch): geometry, ports and the drawn GDS.

signoff's drc, lvs and pex judge the default design's cell in CI; these tests hold the
generator to what the cell's docstring promises, for the default and for other sizes."""
import pytest

from rimtile import tech
from rimtile.blocks import scdac
from rimtile.description import DescriptionError, Mos
from rimtile.magic import tcl
from rimtile.primitives import switch_row as switch
from conftest import needs, replace


def wide(design):
    """Two fingers on each TGP half, three on TGN's nMOS, a longer TGN gate."""
    d = replace(design, "switch.tgp.n", Mos(w=2.0, l=0.15, fingers=2))
    d = replace(d, "switch.tgp.p", Mos(w=4.0, l=0.15, fingers=2))
    return replace(d, "switch.tgn.n", Mos(w=3.0, l=0.18, fingers=3))


def test_ports_labelled_in_the_circuits_order(design):
    cell = scdac.switch_cell(design)
    ports = sorted((p, text) for text, _, _, p in cell.labels if p is not None)
    assert [t for _, t in ports] == [n for n, _ in scdac.switch_circuit(design).ports]


def test_default_switch_fits_the_array_pitch(design):
    g = design.switch_geometry()
    assert g.width == round(design.pitch * 1000)
    assert scdac.switch_cell(design).bbox().x1 == g.width


def test_wider_switch_grows_the_cell_on_the_grid(design):
    g = wide(design).switch_geometry()
    assert g.width > round(design.pitch * 1000)
    assert g.width % tech.GRID == 0
    cell = scdac.switch_cell(wide(design))
    b = cell.bbox()
    assert (b.x0, b.x1) == (0, g.width)


def test_switch_halves_are_mirror_images_about_bot(design):
    g = design.switch_geometry()
    bot = g.bot_col
    left = [g.col(f"T.g{k}") for k in range(g.tgp_nf)]
    right = [g.col(f"T.g{g.tgp_nf + k}") for k in range(g.tgn_nf)]
    for a, b in zip(reversed(left), right):
        assert bot.x0 - a.x1 == b.x0 - bot.x1


def test_switch_columns_alternate_from_bot(design):
    g = wide(design).switch_geometry()
    nets = [g.tg_net(k) for k in range(g.tgp_nf + g.tgn_nf + 1)]
    assert nets == ["BOT", "VREFP", "BOT", "VREFN", "BOT", "VREFN"]


def test_bot_leaves_at_the_top_edge_and_d_at_the_bottom(design):
    cell = scdac.switch_cell(design)
    g = design.switch_geometry()
    rects = {text: (layer, r) for text, layer, r, _ in cell.labels}
    assert rects["BOT"][0] == "m2" and rects["BOT"][1].y1 == g.height
    assert rects["D"][0] == "m2" and rects["D"][1].y0 == 0


def test_multi_finger_driver_is_refused(design):
    with pytest.raises(DescriptionError, match="driver.inv_n.fingers: the driver is drawn with one finger"):
        replace(design, "driver.inv_n", Mos(w=0.84, l=0.15, fingers=2))
    replace(design, "driver.inv_n", Mos(w=0.84, l=0.15, fingers=1))


def _gates(gds, name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    region = lambda l, dt: db.Region(top.begin_shapes_rec(ly.layer(l, dt)))  # noqa: E731
    gates = region(66, 20) & region(65, 20)           # poly over diffusion
    well = region(64, 20)
    return (gates - well).count(), (gates & well).count()


@needs("magic")
@pytest.mark.parametrize("variant", ["default", "wide"])
def test_magic_draws_one_gate_per_finger(design, tmp_path, variant):
    d = design if variant == "default" else wide(design)
    tcl.build(scdac.switch_cell(d), tmp_path)
    gds = tmp_path / f"{d.name}_switch.gds"
    assert gds.is_file()
    c = scdac.switch_circuit(d)
    fingers = {k: sum(int(dict(x.params)["mult"]) for x in c.devices if x.kind == k)
               for k in ("nfet_01v8", "pfet_01v8")}
    assert _gates(gds, f"{d.name}_switch") == (fingers["nfet_01v8"], fingers["pfet_01v8"])
