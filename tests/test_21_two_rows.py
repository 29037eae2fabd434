"""The STSCL two-row generator's choices: which pair devices go to the upper row, and where the
upper row's poly contacts stand above it."""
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
