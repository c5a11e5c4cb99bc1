"""Validation of the typed description: each limit just past and just inside, garbled
values and missing fields, each failing with the field named."""
import dataclasses

import pytest

from rimtile import description
from rimtile.description import Description, DescriptionError, as_dict, check_elements

from conftest import replace


def rejects(design, path, value, field=None):
    with pytest.raises(DescriptionError) as e:
        replace(design, path, value)
    assert e.value.field == (field or path), str(e.value)
    assert str(e.value).startswith((field or path) + ":")
    return str(e.value)


def test_default_design_is_valid(design):
    assert design.units == 9 and design.levels == 9 and design.split == 4
    assert design.cap_side_nm == 4850            # 4 x 50 fF at 2 fF/um2 on (w + 0.15)^2
    assert abs(design.nominal_sub_cap_ff() - 50.0) < 1e-9


@pytest.mark.parametrize("path,bad,good", [
    ("levels", 1, 2),
    ("dummy_rings", 0, 1),
    ("switch.tgp.n.w", 0.415, 0.42),
    ("switch.tgp.p.w", 0.415, 0.42),
    ("switch.tgn.n.w", 0.415, 0.42),
    ("switch.tgn.p.w", 0.415, 0.42),
    ("switch.tgp.n.l", 0.145, 0.15),
    ("driver.inv_n.w", 0.415, 0.42),
    ("driver.nand_p.l", 0.145, 0.15),
    ("guard_ring.width", 0.405, 0.41),
    ("guard_ring.contact_pitch", 0.355, 0.36),
])
def test_limit_just_past_and_inside(design, path, bad, good):
    rejects(design, path, bad)
    replace(design, path, good)


def test_width_per_finger(design):
    two = replace(design, "switch.tgp.n.fingers", 2)
    with pytest.raises(DescriptionError) as e:
        replace(two, "switch.tgp.n.w", 0.83)      # 0.415 um a finger
    assert e.value.field == "switch.tgp.n.w"
    replace(two, "switch.tgp.n.w", 0.84)


def test_split_must_be_four(design):
    for bad in (3, 5, 1):
        rejects(design, "split", bad)


def test_unit_too_small_to_draw(design):
    # side = sqrt(unit_cap / 4 / 2) - 0.15 on a 10 nm grid: 2.32 um is the least Magic draws
    # clean under the top plate's via4 (48.61 fF rounds up to it, 2.31 um rounds down)
    assert replace(design, "unit_cap", 48.7).cap_side_nm == 2320
    assert replace(design, "unit_cap", 4 * 2 * 2.47 ** 2).cap_side_nm == 2320
    msg = rejects(design, "unit_cap", 48.5)
    assert "too small to draw" in msg and "least unit_cap that can be drawn is 48.7 fF" in msg
    assert "least unit_cap" in rejects(design, "unit_cap", 12.0)


def test_pitch_must_hold_the_sub_unit(design):
    # 4.85 um capm + 2 x 0.45 um plate margin + 1.2 um plate spacing = 6.95 um; one unit's
    # 2 x 2 core needs only a 0.70 um channel, so the plates decide
    one = dataclasses.replace(design, levels=2, units=1, placement=((0,),))
    replace(one, "pitch", 6.95)
    assert "plate spacing" in rejects(one, "pitch", 6.94)
    rejects(design, "pitch", 7.505)                       # off the 10 nm grid


def test_pitch_must_hold_a_columns_bot_wires(design):
    # 4.85 um capm + 2 x (0.1 + 0.28) um via2 pads + 5 x 0.28 + 0.14 + 2 x 0.14 um = 7.43 um
    replace(design, "pitch", 7.43)
    assert "channel" in rejects(design, "pitch", 7.42)
    sixteen = dataclasses.replace(design, units=16, placement=((0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11),
                                                               (12, 13, 14, 15)), pitch=8.0)
    assert "8 BOT wires" in rejects(sixteen, "pitch", 7.5)


@pytest.mark.parametrize("path,value", [
    ("unit_cap", -200.0), ("unit_cap", 0), ("unit_cap", "200"), ("unit_cap", float("nan")),
    ("osr", 64.5), ("osr", "64"), ("levels", True), ("units", 0), ("pitch", "7.5"),
    ("switch.tgp.n.w", "wide"), ("switch.tgn.p.fingers", 1.5), ("guard_ring.width", -0.8),
])
def test_non_positive_or_non_numeric(design, path, value):
    rejects(design, path, value)


def test_name_must_be_a_cell_name(design):
    rejects(design, "name", "scdac 9")


def test_placement(design):
    rejects(design, "placement", ((0, 1, 2), (3, 4, 5), (6, 7, 7)))       # 8 missing, 7 twice
    rejects(design, "placement", ((0, 1, 2), (3, 4, 5)))                  # not 3 rows
    rejects(design, "placement", ((0, 1, 2), (3, 4, 5), (6, 7, "8")))
    swapped = replace(design, "placement", ((8, 1, 2), (3, 4, 5), (6, 7, 0)))
    assert swapped.element_at(0, 0) == 8


def test_units_must_fill_an_even_square(design):
    msg = rejects(design, "units", 8)
    assert "can be drawn for 9 levels are 9, 16, 25" in msg
    eight = dataclasses.replace(design, levels=8, units=9, osr=64)
    assert "can be drawn for 8 levels are 9, 16, 25" in rejects(eight, "units", 10)


@pytest.mark.parametrize("cap, least, reason", [
    (100.0, 6.2, "switch row's drops"),     # 6.0 um was accepted before and failed in the router
    (200.0, 7.43, "channel"),
    (400.0, 9.5, "channel"),
])
def test_pitch_left_out_is_the_least_that_can_be_drawn(design, cap, least, reason):
    d = dataclasses.replace(design, unit_cap=cap, pitch=None)
    assert d.pitch == least
    d.router()
    assert replace(d, "pitch", least).pitch == least
    msg = rejects(d, "pitch", round(least - 0.01, 2))
    assert reason in msg and f"the least pitch that can be drawn is {least:g} um" in msg


def test_too_small_pitch_names_the_least(design):
    msg = rejects(design, "unit_cap", 400.0, field="pitch")       # 7.5 um given, 9.5 um needed
    assert "plate spacing" in msg and "least pitch that can be drawn is 9.5 um" in msg
    small = dataclasses.replace(design, unit_cap=100.0, pitch=None)
    assert "switch row's drops" in rejects(small, "pitch", 6.0)


def test_pitch_search_that_finds_nothing_fails(design, monkeypatch):
    monkeypatch.setattr(description, "PITCH_SEARCH_STEPS", 3)
    with pytest.raises(DescriptionError) as e:
        dataclasses.replace(design, unit_cap=100.0, pitch=None)
    assert e.value.field == "pitch" and "can be drawn" in str(e.value)


def test_common_centroid(design):
    n = design.core_side
    for e in range(design.units):
        pos = design.positions(e)
        assert len(pos) == design.split
        assert sum(r for r, _ in pos) * 2 == (n - 1) * len(pos)
        assert sum(c for _, c in pos) * 2 == (n - 1) * len(pos)


def test_from_dict_round_trip(design):
    assert Description.from_dict(as_dict(design)) == design


def test_from_dict_missing_field(design):
    data = as_dict(design)
    del data["osr"]
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "osr" and "missing" in str(e.value)
    data = as_dict(design)
    del data["switch"]["tgn"]["p"]["l"]
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "switch.tgn.p.l"


def test_from_dict_garbled_values(design):
    data = as_dict(design)
    data["unit_cap"] = "2O0"
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "unit_cap"
    data = as_dict(design)
    data["guard_ring"] = "wide"
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "guard_ring"
    data = as_dict(design)
    data["switch"]["tgp"]["n"]["w"] = "1,0"
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "switch.tgp.n.w"


def test_from_dict_unknown_field(design):
    data = as_dict(design)
    data["guard_ring"]["colour"] = "blue"
    with pytest.raises(DescriptionError) as e:
        Description.from_dict(data)
    assert e.value.field == "guard_ring.colour"


def test_frozen(design):
    with pytest.raises(dataclasses.FrozenInstanceError):
        design.unit_cap = 100.0


def test_top_reset_level_cancels_the_pairs_common_mode_charge(design):
    # hand: 0.9 - (8 / 18) * 0.9 = 0.5 V; per side 4 units of dV against 9 units of (vcm - V0)
    v0 = design.top_reset_level(vrefp=1.35, vrefn=0.45, vcm=0.9)
    assert v0 == pytest.approx(0.5, abs=1e-12)
    assert 4 * (1.35 - 0.45) == pytest.approx(design.units * (0.9 - v0))
    # the level follows vcm and falls as the reference span grows
    assert design.top_reset_level(1.35, 0.45, 1.0) == pytest.approx(0.6)
    assert design.top_reset_level(1.45, 0.35, 0.9) < v0


# Element counts and OSR bounds of the reference paper (section IV, equations 4 and 6)
@pytest.mark.parametrize("levels, units, osr, verdict", [
    (9, 7, 4, "units"), (9, 7, 5, "units"),
    (9, 8, 4, "conventional"), (9, 8, 5, "conventional"),
    (9, 9, 4, "osr"), (9, 9, 5, "k = 1"),
    (8, 7, 8, "conventional"), (8, 7, 9, "conventional"),
    (8, 8, 8, "osr"), (8, 8, 9, "k = 1"),
])
def test_element_count_and_osr_bound(levels, units, osr, verdict):
    if verdict in ("units", "osr"):
        with pytest.raises(DescriptionError) as e:
            check_elements(levels, units, osr)
        assert e.value.field == verdict
        bound = {"units": "units >= levels - 1", "osr": "(N + k)/2 = 4.5" if levels % 2 else "N + k = 8"}[verdict]
        assert bound in str(e.value)
    else:
        assert verdict in check_elements(levels, units, osr)


@pytest.mark.parametrize("osr", ["64", 64.5, -5, 0, None, True])
def test_garbled_osr(osr):
    with pytest.raises(DescriptionError) as e:
        check_elements(9, 9, osr)
    assert e.value.field == "osr"


def test_description_applies_the_bounds(design):
    assert design.dwa_kind.startswith("DWA with 1 extra unit element")
    msg = rejects(design, "osr", 4)
    assert "not above (N + k)/2 = 4.5" in msg
    assert replace(design, "osr", 5).osr == 5
    with pytest.raises(DescriptionError) as e:
        dataclasses.replace(design, levels=11)
    assert e.value.field == "units" and "would select an element twice" in str(e.value)


def test_a_refused_pitch_above_the_least_names_the_next(design):
    # at 50 fF the drops clear the channels at 5.07 um but not from 5.22 to 6.19 um
    d = dataclasses.replace(design, unit_cap=50.0, pitch=None)
    assert d.pitch == 5.07
    msg = rejects(d, "pitch", 5.5)
    assert "least pitch that can be drawn is 5.07 um, and the next above 5.5 um is 6.2 um" in msg
    assert "next above" not in rejects(d, "pitch", 5.06)
    assert replace(d, "pitch", 6.2).pitch == 6.2
