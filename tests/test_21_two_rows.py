"""The STSCL two-row generator's choices: which pair devices go to the upper row, and where the
upper row's poly contacts stand above it."""
import pytest

from acscl.cells import get
from acscl.layout import generate as G
from acscl.layout.channel import above_y
from acscl.layout.stick import Slot
from acscl.spec import nfet
from acscl.tech import TEMPLATE as T, rule


def _parts(name):
    spec = get(name)
    nmos = [d for d in spec.devices if d.is_n]
    return [d for d in nmos if d.g != "VBN"], [d for d in nmos if d.g == "VBN"], [d for d in spec.devices if not d.is_n]


def _names(sets):
    return [sorted(d.name for d in u) for u in sets]


def test_channel_nets_counts_nets_below_and_above_the_channel():
    up = [nfet("U", "Z", "A", "n1", 0.8)]
    low_few = [nfet("L", "n1", "B", "TAIL", 0.8)]                 # n1 only
    low_many = [nfet("L", "n1", "B", "Z_N", 0.8), nfet("M", "Z", "C", "TAIL", 0.8)]   # n1, Z_N (island), Z
    outs = {"Z", "Z_N"}
    assert G._channel_nets(up, low_few, outs) == 1
    assert G._channel_nets(up, low_many, outs) == 3


def test_upper_sets_keep_the_fewest_channel_nets_in_either_order():
    # ao22_1: the four devices of the pairs nearest the outputs leave two nets to the channel,
    # every narrower set three or more; kept whichever order the pairs come in
    four = sorted(["MA1", "MA1_N", "MA2", "MA2_N"])
    pairs, tails, loads = _parts("acscl_scl__ao22_1")
    for ps in (pairs, pairs[::-1]):
        sets = G._upper_sets(ps, tails, loads)
        assert four in _names(sets)
        extra = sets[8:-1] if not sets[-1] else sets[8:]
        outs = {d.d for d in loads}
        counts = [G._channel_nets(u, [d for d in tails + ps if d not in u], outs) for u in extra]
        assert counts == sorted(counts) and counts[0] == 2


def _up(*ws):
    slots = [Slot("contact", p="a")]
    for i, w in enumerate(ws):
        slots += [Slot("gate", p=nfet(f"M{i}", "a", f"G{i}", "b", w)), Slot("contact", p="b")]
    return slots


def test_above_contacts_clear_the_tallest_diffusion_in_either_order():
    want = above_y(T.pdiff_bot + 0.8)
    assert want is not None and want - rule("licon.1") / 2 >= T.pdiff_bot + 0.8 + rule("licon.14") - 1e-9
    assert G._above_y_of(_up(0.6, 0.8)) == want
    assert G._above_y_of(_up(0.8, 0.6)) == want
    assert G._above_y_of(_up(0.6)) < want


def test_no_contacts_above_a_row_too_tall_for_them():
    # maj3_1's 1.0 um pair devices: a licon licon.14 over them leaves its li1 within li.3 of the VPWR rail's
    assert G._above_y_of(_up(1.0)) is None
    assert G._above_y_of(_up(0.6, 1.0)) is None
    yc = above_y(T.pdiff_bot + 0.8)
    assert yc + rule("licon.1") / 2 <= T.height - T.li_rail_width / 2 - rule("li.3") + 1e-9


def _pin_layout(first_left: bool, right_dx: float):
    """Two li1 shapes of one pin, each between two site columns and two tracks (no straight
    bridge reaches a crossing), the right one right_dx further from its nearest column."""
    from acscl.layout.geom import Layout, Rect
    lay = Layout("elbow", 2.76, T.height)
    left = Rect("li1", 0.16, 0.255, 0.76, 0.425, "P")
    right = Rect("li1", 1.54 - right_dx, 0.255, 2.14 - right_dx, 0.425, "P")
    lay.rects += [left, right] if first_left else [right, left]
    return lay


def test_elbow_growth_takes_the_smallest_elbow_in_either_order():
    from acscl.layout.channel import cover_pins
    # the right shape 0.01 further from its column 2.07: the left one's elbow to 0.69 is smaller
    for first_left in (True, False):
        lay = _pin_layout(first_left, 0.01)
        assert cover_pins(lay, ["P"], want=1, elbows=True) == {"P": 1}
        grown = lay.rects[2:]
        assert grown and all(r.x1 <= 0.775 + 1e-9 for r in grown)
    # and the other way round: the left shape 0.01 further from its column 0.69
    for first_left in (True, False):
        lay = _pin_layout(first_left, -0.0)
        lay.rects = [r if r.x0 > 1.0 else type(r)("li1", r.x0 - 0.01, r.y0, r.x1 - 0.01, r.y1, "P") for r in lay.rects]
        assert cover_pins(lay, ["P"], want=1, elbows=True) == {"P": 1}
        grown = lay.rects[2:]
        assert grown and all(r.x0 >= 1.54 - 1e-9 for r in grown)


def test_a_crossing_two_elbows_reach_counts_once():
    # one pin shape, every crossing from track 1 up another net's, and a met1 shape within m1.2 of
    # the landing at (0.23, 0.17): only (0.69, 0.17) is left, which both of the shape's elbows reach
    from acscl.layout.access import access_points
    from acscl.layout.channel import cover_pins
    from acscl.layout.geom import Layout, Pin, Rect
    lay = Layout("elbow", 0.92, T.height)
    lay.rects += [Rect("li1", 0.16, 0.255, 0.76, 0.425, "P"), Rect("li1", 0.085, 0.595, 0.835, 3.9, "Q"),
                  Rect("met1", 0.0, 0.0, 0.02, 0.34, "Q")]
    assert cover_pins(lay, ["P"], want=2, elbows=True) == {"P": 1}
    lay.pins["P"] = Pin("P", "li1", [])
    assert access_points(lay)["P"] == [(0.69, 0.17)]


def test_buf_1_on_the_small_unit_pair_gives_both_inputs_two_access_points():
    # the unit loop's small pair 0.42 x 0.3 on every gate: the channel's count of A once took one
    # crossing twice (two elbows onto it) and the layout stage found one access point
    from acscl.layout.access import access_points
    from acscl.size import unit
    with unit.applied(dict(unit.start(), pair_w=0.42, pair_l=0.3)):
        spec = get("acscl_scl__buf_1")
        assert {(d.w, d.l) for d in spec.devices if d.is_n and d.g != "VBN"} == {(0.42, 0.3)}
        pts = access_points(G.build(spec))
    assert len(pts["A"]) >= 2 and len(pts["A_N"]) >= 2


def test_no_elbow_where_a_straight_bridge_reaches():
    from acscl.layout.channel import _elbow, _target
    from acscl.layout.geom import Rect
    r = Rect("li1", 0.145, 0.255, 0.315, 0.6, "P")   # over column 0.23: a straight bridge down to track 0
    assert _elbow(r, _target(0.23, 0.17, "P"), rule("li.1")) == []


def test_met1_bridge_joins_both_rows_in_one_piece_of_met1():
    # a net with a contact in each row, joined over the channel on met1 (the last kind of try):
    # its met1 is one connected piece from the lower landing to the upper one, whichever contact
    # the column stands at, and it keeps to the tracks it was given
    from acscl.layout.channel import _met1_bridge, join_tracks
    from acscl.layout.geom import Rect
    from acscl.layout.rows import Contact
    lo = Contact("n1", "n", 1.15, Rect("li1", 1.065, 0.6, 1.235, 1.4, "n1"))
    hi = Contact("n1", "p", 2.53, Rect("li1", 2.445, 2.7, 2.615, 3.5, "n1"))
    ka, kb = join_tracks("n")[0], join_tracks("p")[-1]
    for x in (lo.x, hi.x):
        m1 = [r for r in _met1_bridge([lo], [hi], ka, kb, x) if r.layer == "met1"]
        todo, seen = [m1[0]], {0}
        while todo:
            a = todo.pop()
            for i, b in enumerate(m1):
                if i not in seen and a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                    seen.add(i)
                    todo.append(b)
        assert len(seen) == len(m1)
        assert min(r.y0 for r in m1) < T.track_y(ka) < T.track_y(kb) < max(r.y1 for r in m1)
        assert all(r.y0 >= T.track_y(ka) - 0.2 and r.y1 <= T.track_y(kb) + 0.2 for r in m1)


def _island_and_pad(l: float, dx: float):
    """A gate's load island (W 0.5, L l) turned up the row at x 1.0 and a tail gate's VBN pad in
    the lower channel row (as _vbn_tap draws it), its licon dx left of the island's ntap (dx
    negative: under it)."""
    from acscl.layout.frame import frame
    from acscl.layout.geom import Rect
    from acscl.layout.rows import Gate
    from acscl.spec import pfet
    lay = frame("t", "stscl", 20 * T.site, "logic")
    G._turned_island(lay, pfet("ML0", "Z", "VBP", "VPWR", 0.5, l, b="Z"), 1.0, True)
    tap = lay.on("tap")[0]
    x = round(tap.x0 - dx - rule("licon.1") / 2, 3)
    G._vbn_tap(lay, Gate("VBN", 0, x, 1.0, ("n",), Rect("poly", x - 0.5, 0.745, x + 0.5, 1.655, "VBN")))
    return lay, tap


def test_a_vbn_pad_under_a_turned_island_keeps_licon14_from_its_tap_on_both_sides_of_the_limit():
    # Issue 52: load L 0.24 drew its island's ntap 0.16 above a tail gate's VBN pad (Magic licon.14,
    # 2 in the lone cell, 56 in the array). The ntap's bottom is licon.14 over the lower row's
    # licons at L 0.21 and one grid step under it at 0.215; at L 0.24 a pad beside the tap needs
    # sqrt(licon.14^2 - 0.16^2) = 0.1025 um to its side: 0.105 passes, 0.1 does not
    spec = get("acscl_scl__buf_1")
    lay, tap = _island_and_pad(0.21, -0.1)
    assert tap.y0 == pytest.approx(T.pc_y[0] + rule("licon.1") / 2 + rule("licon.14"))
    G._clear_of_taps(spec, lay, lay.on("tap"))
    lay, _ = _island_and_pad(0.215, -0.1)
    with pytest.raises(G.LayoutError, match=r"acscl_scl__buf_1: .*VBN poly contact.*tap of the Z island.*licon\.14"):
        G._clear_of_taps(spec, lay, lay.on("tap"))
    lay, _ = _island_and_pad(0.24, 0.105)
    G._clear_of_taps(spec, lay, lay.on("tap"))
    lay, _ = _island_and_pad(0.24, 0.1)
    with pytest.raises(G.LayoutError, match="licon.14"):
        G._clear_of_taps(spec, lay, lay.on("tap"))


def test_a_poly_contact_beside_a_turned_islands_pdiff_keeps_licon9_on_both_sides_of_the_limit():
    # at L 0.24 the island's pdiff starts 0.1 over the upper channel row's licons: a poly contact
    # there needs sqrt(licon.9^2 - 0.1^2) = 0.2127 um to its side (more than licon.14 to the
    # tap below it): 0.215 passes, 0.21 does not, in either order of the island's shapes
    from acscl.layout.geom import Rect
    spec = get("acscl_scl__buf_1")
    for dx, ok in ((0.215, True), (0.21, False)):
        lay, tap = _island_and_pad(0.24, 1.0)
        wells = lay.on("nwell")
        pdiff = [r for r in lay.on("diff") if any(w.contains(r) for w in wells)]
        assert pdiff[0].y0 - (T.pc_y[1] + rule("licon.1") / 2) == pytest.approx(0.1)
        x1 = round(pdiff[0].x0 - dx, 3)
        c = rule("licon.1")
        lay.add("poly", x1 - c - 0.05, T.pc_y[1] - c / 2 - 0.08, x1 + 0.05, T.pc_y[1] + c / 2 + 0.08, "A")
        lay.add("licon1", x1 - c, T.pc_y[1] - c / 2, x1, T.pc_y[1] + c / 2, "A")
        for taps in (lay.on("tap") + pdiff, pdiff + lay.on("tap")):
            if ok:
                G._clear_of_taps(spec, lay, taps)
            else:
                with pytest.raises(G.LayoutError, match=r"A poly contact.*pdiff of the Z island.*licon\.9"):
                    G._clear_of_taps(spec, lay, taps)


def _too_near(lay):
    """Poly contacts within licon.14 of a diffusion, or licon.9 of one in an nwell (Magic measures
    corners Euclidean: drc euclidean on)."""
    wells = lay.on("nwell")
    pcs = [r for r in lay.on("licon1") if any(p.contains(r) for p in lay.on("poly"))]
    out = []
    for t in lay.on("tap") + lay.on("diff"):
        k = rule("licon.9") if t.layer == "diff" and any(w.contains(t) for w in wells) else rule("licon.14")
        out += [(r, t) for r in pcs if r.distance(t) < k - 1e-9]
    return out


def test_buf_1_with_issue_52s_unit_draws_no_poly_contact_near_a_diffusion():
    # the unit that drew buf_1 licon.14-dirty: load 0.5 x 0.24, tail 0.65 x 2.0 (VBN pad under the
    # island's tap) and 1.29 x 1.0 (another placement, the same fault)
    from acscl import cells as library
    from acscl.layout.generate import build
    from acscl.size import table
    for tail in ([0.65, 2.0], [1.29, 1.0]):
        u = {"load": ["pfet_01v8", 0.5, 0.24], "load_fingers": 1, "tail": tail, "vsw": 0.3, "mirror": [0.65, 0.3],
             "replicas": 1, "mirror_fingers": 1,
             "pair": [1.0, 0.5]}   # the unit's pair then (the builders' constant before the unit carried it)
        with table.override(table.UNIT, u):
            lay = build(next(c for c in library._stscl() if c.name == "acscl_scl__buf_1"))
        assert lay.on("tap") and not _too_near(lay)


def test_buf_1_with_two_finger_loads_draws_each_load_in_one_island():
    """load_fingers 2 of 0.65 x 0.18: two islands (not four), each holding two pdiff stripes under
    one gate, 2 x 0.65 + difftap.3 + 2 x difftap.8 = 1.93 um wide; the cell at its width floor."""
    from acscl import cells as library
    from acscl.layout import floor
    from acscl.layout.generate import build
    from acscl.layout.selfcheck import violations
    from acscl.size import table
    with table.override(table.UNIT, {**table.unit(), "load": ["pfet_01v8", 0.65, 0.18], "load_fingers": 2}):
        spec = next(c for c in library._stscl() if c.name == "acscl_scl__buf_1")
    lay = build(spec)
    wells = lay.on("nwell")
    want = 2 * 0.65 + rule("difftap.3") + 2 * rule("difftap.8")
    assert len(wells) == 2 and all(abs(r.x1 - r.x0 - want) < 1e-6 for r in wells), wells
    for w in wells:
        stripes = [r for r in lay.on("diff") if w.contains(r)]
        assert sorted(round(r.x1 - r.x0, 3) for r in stripes) == [0.65, 0.65], stripes
        gates = [p for p in lay.on("poly") if all(p.x0 <= s.x0 and s.x1 <= p.x1 and p.y0 > s.y0 and p.y1 < s.y1
                                                  for s in stripes)]
        assert gates, "one gate across both stripes"
    assert round(lay.width / T.site) == floor.floor_sites(spec) == 14
    assert not violations(lay)


def test_an_island_across_the_row_holds_two_fingers_drain_gate_source_gate_drain():
    """The replica load (and fromcmos_1's loads) across the row, two fingers of 0.5 or 0.65 x 0.18: one
    pdiff with two gates on VBP, the second drain joined to the first by met1 over the source."""
    from acscl.layout import generate as G
    from acscl.layout.frame import frame
    from acscl.layout.selfcheck import violations
    from acscl.spec import pfet
    for w in (0.5, 0.65):   # one and two contact rows
        lay = frame("t", "stscl", 20 * T.site, "logic")
        d = pfet("MLR", "VR", "VBP", "VPWR", w, 0.18, b="VR")
        two = G._Load(*(getattr(d, f) for f in ("name", "model", "d", "g", "s", "b", "w", "l")), fingers=2)
        G._island(lay, two, False, 2.0)
        g = G._island_geom(d, 2)
        assert G._island_width(two) == g["well_x1"] > G._island_width(d)
        assert len(lay.on("nwell")) == 1 and len(lay.on("diff")) == 1
        gates = [p for p in lay.on("poly") if p.y0 < T.pdiff_bot]
        assert len(gates) == 2 and {p.net for p in gates} == {"VBP"}
        cols = {round((r.x0 + r.x1) / 2, 3) for r in lay.on("licon1") if r.net == "VR" and r.y1 <= T.pdiff_bot + w}
        assert len(cols) == 3, "tap, first drain, second drain"
        assert [r.net for r in lay.on("met1") if r.net == "VR"], "the drains joined on met1"
        assert not violations(lay)


def _row(*items):
    """Lower-row slots from contact nets and (gate net, L) pairs in turn."""
    slots = []
    for x in items:
        if isinstance(x, str):
            slots.append(Slot("contact", n=x))
        else:
            g, l = x
            slots.append(Slot("gate", n=nfet(f"M{len(slots)}", "d", g, "s", 0.42, l)))
    return slots


def _pitch(l):
    return rule("licon.1") + 2 * rule("licon.11") + l


def test_spread_gives_a_short_pair_gate_two_sites_between_channel_contacts_on_both_sides_of_the_limit():
    # at two sites' pitch the gate's channel pad stands li.3 clear of both contacts' stubs
    at = 2 * T.site - rule("licon.1") - 2 * rule("licon.11")   # the L whose pitch is two sites
    assert G._spread(_row("Z", ("A", at), "n1"), "n") == {}
    below = round(at - 0.01, 3)
    slack = G._spread(_row("Z", ("A", below), "n1"), "n")
    assert list(slack) == [1] and abs(_pitch(below) + 2 * slack[1] - 2 * T.site) < 1e-9
    # and2_1 on the unit loop's small pair 0.3: every pair gate between two channel contacts
    short = G._spread(_row("TAIL", ("B_N", 0.3), "Z", ("A_N", 0.3), "n1", ("VBN", 1.0), "TAIL"), "n")
    assert list(short) == [1, 3] and all(_pitch(0.3) + 2 * v >= 2 * T.site - 1e-9 for v in short.values())


def test_spread_leaves_tails_and_gates_beside_a_rail_contact():
    assert G._spread(_row("TAIL", ("VBN", 0.3), "Z"), "n") == {}
    assert G._spread(_row("VGND", ("A", 0.3), "Z"), "n") == {}
    assert G._spread(_row("Z", ("A", 0.3), "VGND"), "n") == {}


def test_or2_1_on_the_small_unit_pair_is_no_wider_than_on_its_own():
    # at 0.42 x 0.3 the pads of the pair gates between the channel's contacts fit only spread: it
    # came out 14 sites (13 on its committed pair) after 150 tries
    from acscl.layout.access import access_points
    from acscl.size import unit
    name = "acscl_scl__or2_1"
    wide = G.build(get(name)).width
    with unit.applied(dict(unit.start(), pair_w=0.42, pair_l=0.3)):
        lay = G.build(get(name))
    assert lay.width <= wide + 1e-9
    assert all(len(v) >= 2 for v in access_points(lay).values())


def _mirror(spec_w=0.65, k=1):
    from acscl.spec import pfet
    d = pfet("MP1", "D1", "D1", "VPWR", spec_w, 0.15, b="VPWR", model="pfet_01v8")
    return d if k == 1 else G._Load(*(getattr(d, f) for f in ("name", "model", "d", "g", "s", "b", "w", "l")), fingers=k)


@pytest.mark.parametrize("k", [2, 4])
def test_a_plain_island_holds_the_mirror_fingers_under_one_tied_gate(k):
    """The bias cell's mirror fingers MP1_0.. (alike, in parallel) are one _Load of k fingers
    (_plains), drawn in one island: tap, VPWR, gate, D1, gate, VPWR, ...; the gates tied by a poly
    bar above the pdiff, each further D1 joined to the first on met1; one contact and one gate
    reach the channel; clean."""
    from acscl.layout.frame import frame
    from acscl.layout.selfcheck import violations
    from acscl.spec import pfet
    fingers = [pfet(f"MP1_{i}", "D1", "D1", "VPWR", 0.65, 0.15, b="VPWR", model="pfet_01v8") for i in range(k)]
    other = pfet("MP2", "VBP", "D1", "VPWR", 0.65, 0.15, b="VPWR", model="pfet_01v8")
    grouped = G._plains(get("acscl_scl__bias_1"), fingers + [other])
    assert [(d.name, G._fingers(d)) for d in grouped] == [("MP1", k), ("MP2", 1)]
    lay = frame("t", "stscl", 20 * T.site, "logic")
    far, gate = G._plain_island(lay, grouped[0], 1.0)
    assert len(lay.on("nwell")) == 1 and len(lay.on("diff")) == 1
    over = [p for p in lay.on("poly") if p.y0 < T.pdiff_bot]
    assert len(over) == k and {p.net for p in lay.on("poly")} == {"D1"}
    assert len([p for p in lay.on("poly") if p.y0 > T.pdiff_bot + 0.65]) == 1, "one bar tying the gates"
    cols = {round((r.x0 + r.x1) / 2, 3) for r in lay.on("licon1") if r.net == "D1"}
    assert len(cols) == k // 2
    assert bool([r for r in lay.on("met1") if r.net == "D1"]) == (k > 2), "further D1 columns joined on met1"
    assert (far.net, gate.net) == ("D1", "D1") and gate.poly in over
    assert not violations(lay)


@pytest.mark.parametrize("k", [1, 2])
def test_a_flipped_plain_island_is_the_island_mirrored_about_its_middle(k):
    from acscl.layout.frame import frame
    a, b = (frame("t", "stscl", 20 * T.site, "logic") for _ in range(2))
    n0 = len(a.rects)
    e = 1.0
    fa, ga = G._plain_island(a, _mirror(k=k), e)
    fb, gb = G._plain_island(b, _mirror(k=k), e, flip=True)
    mid = e + G._island_width(_mirror(k=k)) / 2

    def shapes(lay, m):
        return sorted((r.layer, round(2 * mid - r.x1 if m else r.x0, 3), r.y0, round(2 * mid - r.x0 if m else r.x1, 3),
                       r.y1, r.net) for r in lay.rects[n0:])
    assert len(a.rects) > n0 and shapes(a, False) == shapes(b, True)
    assert round(fb.x, 3) == round(2 * mid - fa.x, 3) and round(gb.x, 3) == round(2 * mid - ga.x, 3)


def _gate(net, x0, x1):
    from acscl.layout import rows
    from acscl.layout.geom import Rect
    return rows.Gate(net, 0, (x0 + x1) / 2, x1 - x0, ("n",), Rect("poly", x0, 0.105, x1, 1.655, net))


def _contact(net, x):
    from acscl.layout import rows
    from acscl.layout.geom import Rect
    return rows.Contact(net, "n", x, Rect("li1", x - 0.085, 0.4, x + 0.085, 1.5, net))


def test_an_island_is_cleared_of_an_nmos_gate_whose_net_has_contacts_below():
    """MO1's 2 um VR gate left of D1's contact: MP1's island with its far side over the contact
    stands with its gate over MO1's poly; the late aim draws it mirrored (its gate right of the far
    side), poly.2 clear. A lone gate (an input: no contact of its net in the row) does not move it,
    nor does a gate on VBN; nor does a gate it clears as drawn first."""
    d = _mirror()
    g = G._island_geom(d)
    at = 4.46
    for mo1, contacts, flipped in ((_gate("VR", 2.32, 4.32), True, True), (_gate("VR", 2.32, 4.32), False, False),
                                   (_gate("VBN", 2.32, 4.32), True, False), (_gate("VR", 4.6, 6.6), True, False)):
        terms = [_contact("D1", at), mo1] + ([_contact(mo1.net, 9.52)] if contacts else [])
        x, flip = G._clear_x(d, at, 0.635, terms)
        assert flip == flipped
        gate = x + (g["well_x1"] - g["gate_c"] if flip else g["gate_c"])
        far = x + (g["well_x1"] - g["src_c"] if flip else g["src_c"])
        assert round(far, 3) == at
        clear = min(abs(gate - d.l / 2 - mo1.poly.x1), abs(mo1.poly.x0 - gate - d.l / 2))
        hits = mo1.poly.x0 - rule("poly.2") < gate + d.l / 2 and gate - d.l / 2 < mo1.poly.x1 + rule("poly.2")
        assert not hits or not contacts or mo1.net == "VBN", (mo1, gate, clear)
    # no room where either orientation wants it (lo past both): at lo, the orientation whose far
    # side comes nearer the contact (mirrored), its gate poly.2 clear of MO1
    mo1 = _gate("VR", 2.32, 4.32)
    x, flip = G._clear_x(d, at, 4.5, [_contact("D1", at), mo1, _contact("VR", 9.52)])
    assert flip and x == 4.5 and x + g["well_x1"] - g["gate_c"] - d.l / 2 - mo1.poly.x1 >= rule("poly.2")


def test_a_vbp_riser_keeps_li3_from_an_islands_vpwr_strap():
    """A VBP riser wanted beside a plain island's VPWR strap (which rises to the rail) stands li.3
    clear of it; a VPWR gate's riser (its alias) may join it."""
    from acscl.layout.frame import frame
    lay = frame("t", "stscl", 20 * T.site, "logic")
    G._plain_island(lay, _mirror(), 0.635)
    strap = next(r for r in lay.on("li1") if r.net == "VPWR" and T.ndiff_top < r.y0 < T.height - T.li_rail_width)
    port = G._riser(lay, "VBP", (strap.x0 + strap.x1) / 2 + 0.2)
    assert port.li.x0 - strap.x1 >= rule("li.3") - 1e-9 or strap.x0 - port.li.x1 >= rule("li.3") - 1e-9
    lay2 = frame("t", "stscl", 20 * T.site, "logic")
    G._plain_island(lay2, _mirror(), 0.635)
    want = snap_x = (strap.x0 + strap.x1) / 2
    assert abs(G._riser(lay2, "VPWR~g", want).x - snap_x) < 0.01



def _upper_contact(w: float, net: str = "Z_N"):
    """An upper-row contact on a pair device w wide at x 4.33 (off its site column 4.37), on a
    frame with its VBP track."""
    from acscl.layout.frame import frame
    from acscl.layout.rows import _contact
    lay = frame("t", "stscl", 16 * T.site, "logic")
    return lay, _contact(lay, net, "p", 4.33, w)


def test_tall_contacts_reach_the_first_free_track_over_a_short_row():
    # 0.42 um: the strip ends below track 9 (3.23); it goes up over that track's mcon, whose
    # landing clears the VBP track, and no further (track 10's landing would not)
    from acscl.layout.selfcheck import violations
    lay, c = _upper_contact(0.42)
    mcon_top = T.track_y(9) + rule("ct.1") / 2
    assert c.li.y1 < mcon_top - 1e-9
    G._tall_contacts(lay, [c])
    assert abs(c.li.y1 - mcon_top) < 1e-9 and c.li in lay.rects
    assert len([r for r in lay.on("li1") if r.net == "Z_N"]) == 1
    assert not violations(lay, ["li1"])


def test_tall_contacts_leave_a_row_that_reaches_the_track_and_rail_contacts():
    # 0.8 um (the committed pairs' rows): the licons' li1 already covers track 9's mcon and the
    # next track's landing is within m1.2 of the VBP track: unchanged; a rail's contact unchanged
    for w, net in ((0.8, "Z_N"), (0.42, "VGND")):
        lay, c = _upper_contact(w, net)
        before = c.li
        G._tall_contacts(lay, [c])
        assert c.li is before and before in lay.rects
    lay, c = _upper_contact(0.8)
    assert c.li.y1 >= T.track_y(9) + rule("ct.1") / 2 - 1e-9


def test_bridges_take_the_spread_placements_where_there_are_any(monkeypatch):
    seen = []
    monkeypatch.setattr(G, "_two_row_attempts", lambda spec, pins, by, cands, spread: iter(()))
    monkeypatch.setattr(G, "_two_row_bridges", lambda spec, pins, by, cands: seen.append(cands) or iter(()))
    monkeypatch.setattr(G, "_upper_sets", lambda pairs, tails, loads: [[p for p in pairs if p.name in ("MA1", "MA1_N")]])
    from acscl.size import unit
    with unit.applied(dict(unit.start(), pair_w=0.42, pair_l=0.3)):
        G._stscl_two_rows(get("acscl_scl__ao21_1"))
    G._stscl_two_rows(get("acscl_scl__ao21_1"))
    small, committed = seen
    assert small and all(G._spread(c[3], "n") or G._spread(c[5], "p") for c in small)
    assert committed and not any(G._spread(c[3], "n") or G._spread(c[5], "p") for c in committed)


def _ao21_small_pair_spread():
    """ao21_1 on the unit loop's small pair 0.42 x 0.3, the spread version of the placement that
    routes it at 16 sites on its committed pair, routed."""
    from acscl.size import unit
    lo = "VGND MT1 TAIL | VGND MT0 TAIL MB1_N n1 MA2 n2 MA1_N Z MA2_N n1"
    up = "TAIL MB1 Z_N MA1 n2"

    def seq(slots, r):
        return " ".join("|" if s.kind == "break" else s.row(r).name if s.kind == "gate" else s.row(r) for s in slots)
    out = []

    def attempts(spec, pins, by, cands, spread):
        c = next(c for c in spread if round(c[0] / T.site) == 16 and c[2] == 2 and seq(c[3], "n") == lo
                 and seq(c[5], "p") == up)
        out.append(G._two_row_route(spec, pins, by, c[0], *c[3:], None))
        return iter(())
    real = G._two_row_attempts, G._two_row_bridges
    G._two_row_attempts, G._two_row_bridges = attempts, lambda *a: iter(())
    try:
        with unit.applied(dict(unit.start(), pair_w=0.42, pair_l=0.3)):
            G._stscl_two_rows(get("acscl_scl__ao21_1"))
    finally:
        G._two_row_attempts, G._two_row_bridges = real
    return out[0]


def test_ao21_1s_committed_placement_routes_on_the_small_pair():
    from acscl.layout.access import access_points
    lay = _ao21_small_pair_spread()
    assert lay is not None and round(lay.width / T.site) == 16
    assert all(len(v) >= 2 for v in access_points(lay).values())


def test_ao21_1s_committed_placement_without_tall_contacts_leaves_its_output_one_access_point(monkeypatch):
    # planted: the upper row's contacts as the licons leave them
    monkeypatch.setattr(G, "_tall_contacts", lambda lay, cons: None)
    assert _ao21_small_pair_spread() is None
