"""The rule table and the template derived from it."""
import math

import pytest

from acscl.tech import CORNERS, GRID, LAYERS, RULES, TEMPLATE as T, rule


def on_grid(v):
    return abs(v / GRID - round(v / GRID)) < 1e-6


def test_row_is_twelve_tracks():
    assert T.tracks == 12 and math.isclose(T.height, 4.08) and math.isclose(T.track_pitch * 12, 4.08)
    assert math.isclose(T.track_y(0), 0.17) and math.isclose(T.track_y(11), 3.91)
    assert math.isclose(T.site, 0.46)


def test_every_rule_is_named_and_positive():
    assert len(RULES) == len({r.name for r in RULES.values()})
    for r in RULES.values():
        assert r.value > 0 and r.what


def test_derived_template_values_on_grid():
    for v in (T.ndiff_top, T.pdiff_bot, T.nwell_bot, T.implant_split, T.bias_width, T.bias_y("VBN"),
              T.bias_y("VBP"), *T.pc_y, *T.channel_li[0], *T.channel_li[1]):
        assert on_grid(v), v


def test_bands_respect_the_rules_they_come_from():
    assert T.nwell_bot - T.ndiff_top >= rule("difftap.9") - 1e-9
    assert T.pdiff_bot - T.nwell_bot >= rule("difftap.8") - 1e-9
    assert T.implant_split - T.ndiff_top >= rule("nsd.5a") and T.pdiff_bot - T.implant_split >= rule("nsd.5a")
    assert T.pc_y[1] - T.pc_y[0] >= rule("licon.1") + 2 * rule("licon.8") + rule("poly.2") - 1e-9
    assert T.channel_li[1][0] - T.channel_li[0][1] >= rule("li.3") - 1e-9
    # a one-site nwell band is nwell.1 wide with its overhang
    assert math.isclose(T.site + 2 * T.nwell_overhang, rule("nwell.1"))


def test_bias_tracks_clear_rails_and_neighbour_landings():
    w = T.bias_width
    assert w * T.site >= rule("m1.6") - 1e-9
    vbn = T.bias_y("VBN")
    assert vbn - w / 2 - T.rail_width / 2 >= rule("m1.2") - 1e-9
    landing_bottom = T.track_y(2) - (rule("ct.1") + 2 * rule("m1.4")) / 2
    assert landing_bottom - (vbn + w / 2) >= rule("m1.2") - 1e-9
    assert math.isclose(T.bias_y("VBP"), T.height - vbn)


def test_stscl_islands_keep_nwell_spacing_across_abutment():
    assert 2 * T.stscl_island_margin >= rule("nwell.2a") - 1e-9


def test_corners():
    assert {"tt_025C_1v80", "ss_100C_1v60"} <= set(CORNERS)
    st = [c for c in CORNERS.values() if c.style == "stscl"]
    assert {c.process for c in st} == {"tt", "ss"} and all(c.iss and c.vsw for c in st)


def test_layers_are_kit_layers():
    assert LAYERS["areaid.standardc"] == (81, 4) and LAYERS["li1"] == (67, 20) and LAYERS["met1"] == (68, 20)


# ------------------------------------------------------------------ the CMOS width floor (layout/floor.py)
def test_inv_1_floor_from_the_rules_by_hand():
    """One gate: a row end each side (difftap.3 / 2 + licon.5a + licon.1 / 2), one contacted pitch
    (licon.1 + 2 licon.11 + L); in whole sites, and at least one site column per signal pin (A, Y)."""
    from acscl import cells as library
    from acscl.layout import floor
    spec = library.get("acscl_cmos__inv_1")
    l = spec.devices[0].l
    end = rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2
    span = 2 * end + rule("licon.1") + 2 * rule("licon.11") + l
    want = max(math.ceil(round(span / T.site, 6)), 2)
    assert floor.floor_sites(spec) == want == 3


@pytest.mark.parametrize("order", [0, 1])
def test_floor_takes_the_wider_row_and_the_pin_columns_in_either_order(order):
    from acscl.layout import floor
    narrow, wide = 2.0 * T.site, 4.5 * T.site   # 2 and 5 sites
    spans = [narrow, wide] if order == 0 else [wide, narrow]
    assert floor.sites(spans, 3) == 5
    assert floor.sites(spans, 6) == 6, "more pins than the rows' sites: a column per pin"


@pytest.mark.parametrize("order", [0, 1])
def test_trails_count_each_components_odd_nets_in_either_order(order):
    """A series pair (Y-n1-VGND: one trail), a parallel pair (VPWR-Y twice: no odd net, one trail)
    and a star of three devices on one net (four odd nets: two trails), in either order."""
    from acscl.layout import floor
    from acscl.spec import Device

    def dev(k, s, d):
        return Device(f"M{k}", "nfet_01v8", d, f"G{k}", s, "VNB", 0.65, 0.15)
    series = [dev(0, "VGND", "n1"), dev(1, "n1", "Y")]
    parallel = [dev(2, "VPWR", "Z"), dev(3, "VPWR", "Z")]
    star = [dev(4, "c", "a"), dev(5, "c", "b"), dev(6, "c", "d")]
    groups = [series, parallel, star] if order == 0 else [star, parallel, series]
    assert [floor.trails(g) for g in groups] == ([1, 1, 2] if order == 0 else [2, 1, 1])
    assert floor.trails([d for g in groups for d in g]) == 4
