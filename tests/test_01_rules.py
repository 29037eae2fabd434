"""The rule table and the template derived from it."""
import math

import pytest

from acscl.tech import GRID, LAYERS, RULES, TEMPLATE as T, rule
from acscl.corners import CORNERS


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


# ------------------------------------------------------------------ the STSCL width floor (layout/floor.py)
def test_stscl_buf_1_floor_from_the_rules_by_hand():
    """Two load islands (W 0.65 and difftap.8 each side), nwell.2a between them and half of it at
    each edge: 2 x (0.65 + 2 x 0.18) + 1.27 + 2 x 0.635 = 4.56 um, 10 sites. The NMOS devices (two
    tail fingers W 1.29 L 1.0 on TAIL-VGND, the pair W 0.8 L 0.65 on TAIL-Z_N and TAIL-Z) all in
    the lower row: one Euler trail, two widths (one width step): 2 row ends + 2 pitches at L 1.0 +
    2 at L 0.65 + a step = 0.52 + 2.54 + 1.84 + 0.055 = 4.955 um, 11 sites. A device moved up
    stands in a row between the islands at least (2.02 + 2 x 0.635 + 2 x (0.34 - 0.135) = 3.70 um
    over its row: 0.52 + 0.92 more): wider. Four signal pins. Floor: 11 sites."""
    from acscl import cells as library
    from acscl.layout import floor
    spec = library.get("acscl_scl__buf_1")
    islands = 2 * (0.65 + 2 * rule("difftap.8")) + rule("nwell.2a") + 2 * rule("nwell.2a") / 2
    assert math.isclose(islands, 4.56) and math.ceil(round(islands / T.site, 6)) == 10
    end = rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2
    pitch = rule("licon.1") + 2 * rule("licon.11")
    step = rule("poly.7") + rule("poly.4") - 2 * (rule("licon.1") / 2 + rule("licon.11"))
    lower = 2 * end + 2 * (pitch + 1.0) + 2 * (pitch + 0.65) + step
    assert math.isclose(lower, 4.955) and math.ceil(round(lower / T.site, 6)) == 11
    between = 2 * (0.65 + 2 * rule("difftap.8")) + rule("nwell.2a") + 2 * (rule("difftap.9") - rule("difftap.3") / 2)
    assert math.isclose(between, 3.70) and between + 2 * end + pitch + 0.65 > lower
    terms = floor.stscl_terms(spec)
    assert math.isclose(terms["islands"], islands) and math.isclose(terms["rows"], lower) and terms["pins"] == 4
    assert floor.floor_sites(spec) == 11


def _chain(n, w=0.42, l=0.15):
    """n NMOS devices in series (one Euler trail, however split in two runs of neighbours)."""
    from acscl.spec import nfet
    return [nfet(f"M{k}", f"n{k + 1}", f"G{k}", f"n{k}", w, l) for k in range(n)]


def _loads(n, w=0.42):
    from acscl.spec import pfet
    return [pfet(f"ML{k}", f"Z{k}", "VBP", "VPWR", w, b=f"Z{k}") for k in range(n)]


@pytest.mark.parametrize("order", [0, 1])
def test_rows_term_takes_the_least_split_and_arrangement_in_either_order(order):
    """Eight devices of L 0.5 in series beside two loads of W 0.42: each island 0.42 + 2 x 0.18 =
    0.78 um, widened to nwell.1's 0.84. Two devices up, between the islands (0.84 x 2 + 2 x 0.635
    + 2 x (0.34 - 0.135) = 3.36 um over the upper row's span), is the least: 0.52 + 2 x 0.77 +
    3.36 = 5.42 um, against all down 0.52 + 8 x 0.77 = 6.68, one up 0.52 + 7 x 0.77 = 5.91, three
    up 0.52 + 3 x 0.77 + 3.36 = 6.19, and two up beside the islands (0.84 x 2 + 1.27 + 0.635 +
    0.205 = 3.79): 5.85. With one island there is no 'between': two up beside it (0.84 + 0.635 +
    0.205 = 1.68) gives 0.52 + 2 x 0.77 + 1.68 = 3.74 against the lower 0.52 + 6 x 0.77 = 5.14;
    three up 0.52 + 3 x 0.77 + 1.68 = 4.51 against 4.37: three up is the least, 4.51."""
    from acscl.layout import floor
    devs = _chain(8, l=0.5) if order == 0 else _chain(8, l=0.5)[::-1]
    loads = _loads(2) if order == 0 else _loads(2)[::-1]
    end = rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2
    p = rule("licon.1") + 2 * rule("licon.11") + 0.5
    face = rule("difftap.9") - rule("difftap.3") / 2
    isl = max(0.42 + 2 * rule("difftap.8"), rule("nwell.1"))
    assert math.isclose(isl, 0.84)
    between = 2 * isl + rule("nwell.2a") + 2 * face
    beside = 2 * isl + rule("nwell.2a") + rule("nwell.2a") / 2 + face
    assert math.isclose(floor.upper_terms(loads)["between"], between)
    assert math.isclose(floor.upper_terms(loads)["beside"], beside)
    assert math.isclose(floor.rows_term("toy", devs, loads), 2 * end + 2 * p + between)
    assert 2 * end + 2 * p + between < min(2 * end + 8 * p, 2 * end + 7 * p, 2 * end + 3 * p + between,
                                           2 * end + 2 * p + beside)
    one = isl + rule("nwell.2a") / 2 + face
    assert "between" not in floor.upper_terms(_loads(1))
    assert math.isclose(floor.rows_term("toy", devs, _loads(1)), 2 * end + 3 * p + one)


@pytest.mark.parametrize("order", [0, 1])
def test_a_loads_fingers_share_one_island_in_the_floor_in_either_order(order):
    """Two loads of two fingers 0.65 each (ML0_0, ML0_1 on Z_N; ML1_0, ML1_1 on Z): two islands of
    2 x 0.65 + difftap.3 + 2 x difftap.8 = 1.93 um, nwell.2a between them and half of it at each
    edge: 2 x 1.93 + 2 x 1.27 = 6.40 um, 14 sites (four islands of one finger would be 4 x 1.01 +
    3 x 1.27 + 1.27 = 9.12 um); a lone finger of 0.65 keeps 1.01."""
    from acscl.layout import floor
    from acscl.spec import pfet
    loads = [pfet(f"ML{k}_{f}", out, "VBP", "VPWR", 0.65, 0.18, b=out) for k, out in enumerate(("Z_N", "Z"))
             for f in range(2)]
    loads = loads if order == 0 else loads[::-1]
    one = 2 * 0.65 + rule("difftap.3") + 2 * rule("difftap.8")
    assert math.isclose(one, 1.93) and all(math.isclose(w, one) for w in floor.wells(loads))
    assert len(floor.wells(loads)) == 2
    assert math.isclose(floor.islands_term(loads), 2 * one + 2 * rule("nwell.2a"))
    assert math.ceil(round(floor.islands_term(loads) / T.site, 6)) == 14
    assert math.isclose(floor.upper_terms(loads)["between"],
                        2 * one + rule("nwell.2a") + 2 * (rule("difftap.9") - rule("difftap.3") / 2))
    assert math.isclose(floor.island(loads[:1]), 0.65 + 2 * rule("difftap.8"))


@pytest.mark.parametrize("order", [0, 1])
def test_stscl_floor_takes_the_wider_term_in_either_order(order):
    """Two toy cells: wide loads and one pair (the islands bind), narrow loads and eight devices
    of L 0.5 in series (the NMOS rows bind); the device lists in either order."""
    from acscl.layout import floor
    from acscl.spec import CellSpec, pfet

    def spec(load_w, nmos):
        loads = [pfet("ML0", "Z_N", "VBP", "VPWR", load_w, b="Z_N"), pfet("ML1", "Z", "VBP", "VPWR", load_w, b="Z")]
        devs = loads + nmos
        return CellSpec("acscl_scl__toy_1", "logic", ("A", "A_N"), ("Z", "Z_N"),
                        tuple(devs if order == 0 else devs[::-1]))
    wide = spec(2.0, _chain(2))
    islands = 2 * (2.0 + 2 * rule("difftap.8")) + 2 * rule("nwell.2a")
    t = floor.stscl_terms(wide)
    assert math.isclose(t["islands"], islands) and math.isclose(t["rows"], islands)
    assert floor.floor_sites(wide) == math.ceil(round(islands / T.site, 6)) == 16
    narrow = spec(0.42, _chain(8, l=0.5))
    t = floor.stscl_terms(narrow)
    assert t["islands"] < t["rows"]
    assert floor.floor_sites(narrow) == math.ceil(round(t["rows"] / T.site, 6)) > \
        math.ceil(round(t["islands"] / T.site, 6))


@pytest.mark.parametrize("order", [0, 1])
def test_a_device_goes_only_in_a_band_it_fits_in_either_order(order, monkeypatch):
    """Band heights 1.0 and 2.0 (either way round): a W 1.5 device (L 1.5, so its row is wider than
    one 0.42 um load's island, nwell.1 wide, with nwell.2a) goes only in the taller band's row; a
    W 2.5 device fits neither and stops naming cell, field and the rules."""
    from acscl.layout import floor
    heights = (1.0, 2.0) if order == 0 else (2.0, 1.0)
    monkeypatch.setattr(floor, "bands", lambda: heights)
    (dev,) = _chain(1, w=1.5, l=1.5)
    span = 2 * (rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2) + rule("licon.1") + \
        2 * rule("licon.11") + 1.5
    assert span > floor.islands_term(_loads(1))
    # in the upper row it stands beside the island: the island, nwell.2a / 2 and difftap.9 more
    want = span if order == 1 else span + rule("nwell.1") + rule("nwell.2a") / 2 + rule("difftap.9") - rule("difftap.3") / 2
    assert math.isclose(floor.rows_term("toy", [dev], _loads(1)), want)
    (tall,) = _chain(1, w=2.5)
    with pytest.raises(ValueError, match=r"toy: field 'devices.M0.w': .*difftap.3 / 2 to licon.14.*licon.9"):
        floor.rows_term("toy", [tall], _loads(1))


def test_no_floor_for_a_cell_without_one():
    from acscl import cells as library
    from acscl.layout import floor
    with pytest.raises(ValueError, match="acscl_scl__tap_1: field 'kind'"):
        floor.floor_sites(library.get("acscl_scl__tap_1"))
