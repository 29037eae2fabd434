"""The sizing loop: a short loop on one cell (a few candidates through layout, both DRC decks in
three contexts, LVS, extraction and the bench), its cache, and the cache key."""
import os

import pytest

from acscl.size import table
from acscl.size.loop import pareto, run
from acscl.size.space import candidate, entry, grid, key, start

CELL = "acscl_scl__buf_1"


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
    res = run(CELL, build_dir, budget=3, seed=1, n_workers=n, progress=lambda m: None)
    # the sizes this loop searched, for brief.toml's loop rows (the search space of each style)
    measure("sizing.knobs.stscl", sorted(grid(CELL)))
    measure("sizing.knobs.cmos", sorted(grid("acscl_cmos__aoi21_1")))
    assert {k for r in res["candidates"] for k in r["x"]} == set(grid(CELL))
    return res


def test_short_loop_scores_only_clean_candidates(short_loop):
    recs = short_loop["candidates"]
    assert len(recs) == 3
    assert recs[0]["x"] == start(CELL) and recs[0].get("scored"), "the start point is clean and scored"
    for r in recs:
        if r.get("scored"):
            assert r["ok"] and all(v["pass"] for v in r["sim"].values())
            assert r["delay"] > 0 and r["width_sites"] > 0 and min(r["access_points"].values()) >= 2
        else:
            assert "score" not in r
            assert r.get("failed") or any(not v["pass"] for v in r.get("sim", {}).values())
    assert short_loop["choice"] in short_loop["front"]
    assert {r["key"] for r in pareto(recs)} == set(short_loop["front"])


def test_rerun_is_served_from_the_cache(short_loop, build_dir):
    again = run(CELL, build_dir, budget=3, seed=1, n_workers=1, progress=lambda m: None)
    assert all(r.get("cached") for r in again["candidates"])
    assert [r["key"] for r in again["candidates"]] == [r["key"] for r in short_loop["candidates"]]
    assert again["choice"] == short_loop["choice"]
    assert not again["sim_runs"], "nothing is simulated again"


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
