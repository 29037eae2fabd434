"""The sizing loop: a short loop on one cell (a few candidates through layout, both DRC decks in
three contexts, LVS, extraction and the bench), its cache, and the cache key."""
import os

import pytest

from acscl.size import table
from acscl.size.loop import pareto, run
from acscl.size.space import candidate, entry, grid, key, start

CELL = "acscl_scl__buf_1"
SHORT = 10   # Monte Carlo samples per corner of a candidate's chain in the short loop (the loop's own: SAMPLES)


def test_key_changes_with_a_size():
    x = start(CELL)
    k0 = key(candidate(CELL, x))
    assert k0 == key(candidate(CELL, dict(x))), "the key is a content hash: same sizes, same key"
    assert key(candidate(CELL, dict(x, pair_w=0.8, pair_l=1.0))) != k0
    c = start("acscl_cmos__aoi21_1")
    assert key(candidate("acscl_cmos__aoi21_1", dict(c, wn=0.8))) != key(candidate("acscl_cmos__aoi21_1", c))


def test_candidate_sizes_reach_the_devices_and_the_table_is_untouched():
    before = table.sizes(CELL)
    spec = candidate(CELL, {"pair_w": 0.65, "pair_l": 0.8})
    pairs = [d for d in spec.devices if d.g in ("A", "A_N")]
    assert pairs and all((d.w, d.l) == (0.65, 0.8) for d in pairs)
    tails = [d for d in spec.devices if d.g == "VBN"]
    assert all([d.w, d.l] == table.unit()["tail"] for d in tails), "the tail stays the unit's (the replica's)"
    assert table.sizes(CELL) == before
    assert entry("stscl", {"pair_w": 0.65, "pair_l": 0.8}) == {"pair": [0.65, 0.8]}
    cm = candidate("acscl_cmos__aoi21_1", {"wn": 0.52, "wp": 0.8, "fingers": 2})
    assert len(cm.devices) == 12 and {d.w for d in cm.devices} == {0.52, 0.8}


@pytest.fixture(scope="module")
def short_loop(build_dir, measure):
    n = min(2, len(os.sched_getaffinity(0)))
    res = run(CELL, build_dir, budget=3, seed=1, n_workers=n, progress=lambda m: None, samples=SHORT)
    # the sizes this loop searched, for brief.toml's loop rows (the search space of each style)
    measure("sizing.knobs.stscl", sorted(grid(CELL)))
    measure("sizing.knobs.cmos", sorted(grid("acscl_cmos__aoi21_1")))
    assert {k for r in res["candidates"] for k in r["x"]} == set(grid(CELL))
    return res


def test_short_loop_scores_only_clean_candidates(short_loop):
    from acscl.corners import corners
    recs = short_loop["candidates"]
    assert len(recs) == 3
    assert recs[0]["x"] == start(CELL) and recs[0].get("bench"), "the start point is clean and passes the bench"
    every = {f"{CELL}:chain@{c.name}" for c in corners("stscl")}
    for r in recs:
        if r.get("bench"):
            assert r["ok"] and all(v["pass"] for v in r["sim"].values())
            assert r["delay"] > 0 and r["width_sites"] > 0 and min(r["access_points"].values()) >= 2
            assert set(r["yield"]["mc"]) == every, "the chain is measured at every STSCL corner"
            assert r["yield"]["samples"] == short_loop["samples"]
            assert r["scored"] == r["yield"]["met"], "scored exactly when the chain meets the yield figure"
        else:
            assert not r.get("scored") and "yield" not in r
            assert r.get("failed") or any(not v["pass"] for v in r.get("sim", {}).values())
    if short_loop["choice"]:
        assert short_loop["choice"] in short_loop["front"]
    assert {r["key"] for r in pareto(recs)} == set(short_loop["front"])
    assert all(r.get("scored") for r in pareto(recs))


def _chain(corner, three_sigma, floor=0.2, sigma=0.03, below=0):
    return {"mode": "chain", "corner": corner, "three_sigma": three_sigma, "floor": floor,
            "chain": {"sigma": sigma}, "below_floor_count": below}


CS = ["tt_025C_0v65_10nA", "ss_100C_0v65_50nA"]


@pytest.mark.parametrize("order", [1, -1])
def test_chain_verdict_takes_the_least_margin_in_either_order(order):
    from acscl.size.loop import chain_verdict
    es = [_chain(CS[0], 0.30), _chain(CS[1], 0.24)][::order]
    y = chain_verdict(CELL, es, 40, CS)
    assert y["margin"] == pytest.approx(1.2) and y["margin_at"] == f"{CELL}:chain@{CS[1]}"
    assert y["met"] and y["lower_at"] == f"{CELL}:chain@{CS[1]}"


def test_chain_verdict_one_corner_below_its_limit_fails_the_rest_passing():
    from acscl.size.loop import chain_verdict
    # just inside: mean - 3 sigma less one standard error of it (sqrt(5.5) sigma / sqrt(40)) above the floor
    err = (1 + 9 / 2) ** 0.5 * 0.03 / 40 ** 0.5
    assert chain_verdict(CELL, [_chain(CS[0], 0.3), _chain(CS[1], 0.2 + err + 1e-4)], 40, CS)["met"]
    y = chain_verdict(CELL, [_chain(CS[0], 0.3), _chain(CS[1], 0.2 + err - 1e-4)], 40, CS)
    assert not y["met"] and y["lower_at"].endswith(CS[1])
    y = chain_verdict(CELL, [_chain(CS[0], 0.3, below=1), _chain(CS[1], 0.3)], 40, CS)
    assert not y["met"] and y["below"] == {f"{CELL}:chain@{CS[0]}": 1}, "one sample below the floor fails"


def test_chain_verdict_refuses_a_missing_corner_or_a_garbled_count():
    from acscl.size.loop import chain_verdict
    from acscl.verify.verdicts import VerdictError
    with pytest.raises(VerdictError, match="chain corners"):
        chain_verdict(CELL, [_chain(CS[0], 0.3)], 40, CS)
    with pytest.raises(VerdictError, match="below_floor"):
        chain_verdict(CELL, [_chain(CS[0], 0.3), _chain(CS[1], 0.3, below=None)], 40, CS)
    with pytest.raises(VerdictError, match="sigma"):
        chain_verdict(CELL, [_chain(CS[0], 0.3), {**_chain(CS[1], 0.3), "chain": {}}], 40, CS)


@pytest.mark.parametrize("order", [1, -1])
def test_leader_is_the_least_score_else_the_greatest_chain_margin(order):
    from acscl.size.loop import leader
    a = {"x": "a", "bench": True, "yield": {"lower": 0.9}}
    b = {"x": "b", "bench": True, "yield": {"lower": 0.95}}
    assert leader([a, b][::order])["x"] == "b", "none scored: the greatest margin less its error"
    c = dict(a, scored=True, score=1.1)
    e = dict(b, scored=True, score=0.8)
    assert leader([c, e][::order])["x"] == "b", "the least score among the scored"
    assert leader([c, b][::order])["x"] == "a", "a scored candidate leads an unscored one"
    assert leader([{"x": "f", "ok": False}]) is None


def test_rerun_is_served_from_the_cache(short_loop, build_dir):
    again = run(CELL, build_dir, budget=3, seed=1, n_workers=1, progress=lambda m: None, samples=SHORT)
    assert all(r.get("cached") for r in again["candidates"])
    assert [r["key"] for r in again["candidates"]] == [r["key"] for r in short_loop["candidates"]]
    assert again["choice"] == short_loop["choice"]
    assert not again["sim_runs"], "nothing is simulated again"
    assert [r.get("yield") for r in again["candidates"]] == [r.get("yield") for r in short_loop["candidates"]]


def test_a_finger_wider_than_its_row_is_refused_and_left_off_the_grid():
    from acscl.layout.generate import LayoutError, build
    from acscl.size.space import grid
    from acscl.tech import TEMPLATE as T
    with pytest.raises(LayoutError, match="poly.8"):
        build(candidate(CELL, {"pair_w": 1.3, "pair_l": 0.5}))
    assert max(grid(CELL)["pair_w"]) <= T.nfet_w_max
    assert max(grid("acscl_cmos__aoi21_1")["wp"]) <= T.pfet_w_max


def test_the_loop_redraws_a_neighbour_only_when_its_layout_is_not_current(tmp_path, monkeypatch):
    """A layout whose stamp is current is reused; one drawn from anything else, or not drawn, is redone."""
    import json
    from acscl import cells as library, flow
    from acscl.size import loop
    others = [c for c in library.CELLS.values() if c.style == "stscl" and c.name != CELL]
    current, stale, missing = others[0], others[1], others[2]
    for c, stamp in ((current, flow.layout_stamp(current)), (stale, flow.layout_stamp(current))):
        d = flow.cell_dir(c.name, tmp_path)
        d.mkdir(parents=True)
        (d / "layout.json").write_text(json.dumps({"stamp": stamp}))
        (d / f"{c.name}.gds").write_bytes(b"")
    seen = []
    monkeypatch.setattr(flow, "layout_all", lambda names, build_dir, pool: seen.extend(names) or {})
    loop._ensure_neighbours(CELL, tmp_path, pool=None)
    assert current.name not in seen and stale.name in seen and missing.name in seen
