"""Diffusion ordering: Euler trails over the row graphs."""
from acscl.cells import get
from acscl.layout.stick import candidates, trails
from acscl.spec import nfet, pfet


def names(cover):
    return [[x if isinstance(x, str) else x.name for x in t] for t in cover]


def test_series_chain_is_one_trail():
    devs = [nfet("A", "Y", "A", "n1", 0.65), nfet("B", "n1", "B", "VGND", 0.65)]
    covers = trails(devs)
    assert all(len(c) == 1 for c in covers)


def test_parallel_pair_shares_the_middle_contact():
    devs = [pfet("A", "Y", "A", "VPWR", 1.0), pfet("B", "Y", "B", "VPWR", 1.0)]
    cover = trails(devs)[0]
    assert len(cover) == 1 and len(cover[0]) == 5


def test_odd_graph_needs_a_break():
    # three devices from one node to three different nets: two odd-degree leaves too many
    devs = [nfet("A", "x", "A", "t", 0.65), nfet("B", "y", "B", "t", 0.65), nfet("C", "z", "C", "t", 0.65)]
    assert len(trails(devs)[0]) == 2


def test_aoi21_pull_down_and_up_share_one_gate_order():
    # Y = !(A1&A2 | B1): N: A1-A2 in series, parallel to B1; P: (A1||A2) in series with B1
    devs = [nfet("N1", "Y", "A1", "n1", 0.65), nfet("N2", "n1", "A2", "VGND", 0.65),
            nfet("N3", "Y", "B1", "VGND", 0.65),
            pfet("P1", "p1", "A1", "VPWR", 1.0), pfet("P2", "p1", "A2", "VPWR", 1.0),
            pfet("P3", "Y", "B1", "p1", 1.0)]
    best = candidates(devs)[0]
    assert sum(1 for s in best if s.kind == "break") == 0
    gates = [s for s in best if s.kind == "gate"]
    assert all(s.n is not None and s.p is not None and s.n.g == s.p.g for s in gates)


def test_stscl_buffer_is_one_chain_with_split_tail():
    nmos = [d for d in get("acscl_scl__buf_1").devices if d.is_n]
    cover = trails(nmos)[0]
    assert len(cover) == 1


def test_one_licon_moves_a_lone_licon_to_the_end_its_li1_leaves_by():
    """An NMOS contact on 0.52 um diffusion holds one licon, centred; with one licon asked for, a
    signal net's licon goes to the channel end and a rail net's to its rail, leaving room under a
    signal contact for a pin grown up its site column."""
    from acscl.layout import rows
    from acscl.layout.geom import Layout
    from acscl.tech import TEMPLATE as T, rule
    lo, hi, n = rows.licon_span("n", 0.52)
    assert n == 1 and hi - lo > rule("licon.1")

    def licon(net, one):
        lay = Layout("t", 2.0, T.height, [])
        rows._contact(lay, net, "n", 1.0, 0.52, one)
        (c,) = lay.on("licon1")
        return c
    mid = licon("m1", False)
    assert abs((mid.y0 + mid.y1) / 2 - (lo + hi) / 2) < 0.005 + 1e-9
    assert abs(licon("m1", True).y1 - hi) < 1e-9
    assert abs(licon("VGND", True).y0 - lo) < 1e-9


def _brute(devs, k):
    """Every way to cover devs with at most k trails, found without the search's pruning: the
    sorted signatures of the covers (a small graph only)."""
    import itertools
    from acscl.layout.stick import _sig, row_graph
    g = row_graph(devs)
    out = set()

    def walk(cover, used):
        if len(used) == len(devs):
            out.add(tuple(sorted(_sig(t) for t in cover)))
            return
        t = cover[-1]
        for _, o, key in g.edges(t[-1], keys=True):
            if key not in used:
                walk(cover[:-1] + [t + [next(d for d in devs if d.name == key), o]], used | {key})
        if len(cover) < k:
            for n in g.nodes:
                walk(cover + [[n]], used)
    for n in g.nodes:
        walk([[n]], frozenset())
    return out


def test_the_pruned_search_finds_every_cover_a_full_search_finds():
    # parallel fingers beside a branch: two odd leaves and an even hub, as the bias cell's tails
    devs = [nfet(f"T{i}", "R", "VBN", "VGND", 1.0) for i in range(4)] + [
        nfet("P", "x", "A", "VGND", 0.65), nfet("Q", "y", "B", "x", 0.65), nfet("S", "z", "C", "x", 0.65)]
    from acscl.layout.stick import _sig
    fewest = 2   # four odd nodes: VGND, x, y, z
    for extra in (0, 1):
        got = {tuple(sorted(_sig(t) for t in c)) for c in trails(devs, limit=10 ** 6, extra=extra)}
        assert got == _brute(devs, fewest + extra) and len(got) > 1


def test_the_bias_cells_tails_at_four_replicas_order_in_two_trails():
    """Twelve tail fingers, eight of them in parallel on VR: the search stops on its count of
    covers, every one of two trails holding all fifteen NMOS."""
    from acscl import cells as library
    from acscl.size import table
    with table.override(table.UNIT, {**table.unit(), "replicas": 4}):
        spec = next(c for c in library._stscl() if c.name == "acscl_scl__bias_1")
    nmos = [d for d in spec.devices if d.is_n]
    covers = trails(nmos)
    assert len(nmos) == 15 and len(covers) == 400
    assert all(len(c) == 2 and sum(len(t) // 2 for t in c) == 15 for c in covers)
