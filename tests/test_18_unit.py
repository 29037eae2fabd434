"""The STSCL unit loop (size/unit.py): its yield verdict at its limit, the unit reaching every STSCL
cell and corner, a candidate's layouts copied only from a drawing of the same spec, and the loop's
2-candidate form (the start and the start at another V_SW and mirror, through the cell flow, the sizing bench and
the Monte Carlo bench), served again from its cache."""
import json
import math
import os

import pytest

from acscl import cells as library
from acscl import flow
from acscl import corners as cornerset
from acscl import tech
from acscl.size import table, unit
from acscl.verify import verdicts as V

FLOOR = 0.196   # 4 n U_T at ss 100 C, V
N = 40          # samples
SIGMA = 0.040   # swing sigma, V
SE = math.sqrt(1 + 3 ** 2 / 2) * SIGMA / math.sqrt(N)   # one standard error of mean - 3 sigma


def mc(*lower):
    """Planted Monte Carlo results: gate k at mean - 3 sigma = lower x its floor + one standard
    error, so that the figure less its error is lower x the floor."""
    return {f"g{k}@c": {"three_sigma": r * FLOOR + SE, "floor": FLOOR, "sigma": SIGMA, "below_floor": 0}
            for k, r in enumerate(lower)}


@pytest.mark.gate("unit.yield", "inside")
def test_yield_is_met_when_the_figure_less_its_error_is_just_above_the_floor_at_every_gate():
    ok, least, where, below = V.unit_yield("u", mc(1.001, 1.5, 2.0), N)
    assert ok and least == pytest.approx(1.001) and where == "g0@c" and below == {}


@pytest.mark.gate("unit.yield", "past:short:three_sigma")
@pytest.mark.parametrize("ratio", [1.0, 0.999])
def test_yield_is_missed_or_undecided_at_or_below_the_floor(ratio):
    ok, least, _, _ = V.unit_yield("u", mc(ratio, ratio), N)
    assert not ok and least == pytest.approx(ratio)


def test_a_figure_above_the_floor_by_less_than_its_error_is_not_decided():
    e = {"g0@c": {"three_sigma": FLOOR + SE / 2, "floor": FLOOR, "sigma": SIGMA, "below_floor": 0}}
    assert not V.unit_yield("u", e, N)[0]
    assert V.unit_yield("u", e, 100 * N)[0], "with many more samples the same figure is decided"


@pytest.mark.gate("unit.yield", "single:short:three_sigma")
def test_one_gate_and_corner_below_the_floor_misses_while_the_rest_pass():
    ok, least, where, _ = V.unit_yield("u", mc(1.5, 0.999, 1.5), N)
    assert not ok and where == "g1@c" and least == pytest.approx(0.999)


@pytest.mark.gate("unit.yield", "worst:least margin")
@pytest.mark.parametrize("ratios", [(1.2, 1.8), (1.8, 1.2)])
def test_the_least_margin_is_reported_in_either_order(ratios):
    ok, least, where, _ = V.unit_yield("u", mc(*ratios), N)
    assert ok and least == pytest.approx(1.2) and where == f"g{ratios.index(1.2)}@c"


@pytest.mark.gate("unit.yield", "garbled")
@pytest.mark.parametrize("bad,n", [({}, N), ({"g0@c": {"floor": FLOOR, "sigma": SIGMA}}, N),
                                   ({"g0@c": {"three_sigma": None, "floor": FLOOR, "sigma": SIGMA}}, N),
                                   ({"g0@c": {"three_sigma": 0.3, "floor": 0.0, "sigma": SIGMA}}, N),
                                   ({"g0@c": {"three_sigma": 0.3, "floor": FLOOR}}, N),
                                   ({"g0@c": {"three_sigma": math.nan, "floor": FLOOR, "sigma": SIGMA}}, N),
                                   ({"g0@c": None}, N), (mc(1.5), 1), (mc(1.5), None),
                                   ({"g0@c": {"three_sigma": 0.3, "floor": FLOOR, "sigma": SIGMA}}, N),
                                   ({"g0@c": {"three_sigma": 0.3, "floor": FLOOR, "sigma": SIGMA, "below_floor": None}}, N)])
def test_a_missing_or_garbled_result_is_no_verdict(bad, n):
    with pytest.raises(V.VerdictError, match="unit"):
        V.unit_yield("u", bad, n)


@pytest.mark.parametrize("order", [(0.9, 1.3), (1.3, 0.9)])
def test_a_candidates_reported_margin_is_its_least_in_either_order(order):
    """figures(): the estimate (mean - 3 sigma over the floor) is the least over gates and corners."""
    gs = ["acscl_scl__buf_1", "acscl_scl__and2_1"]
    rec = {"x": unit.start(), "width_sites": {n: 10 for n in unit.SET},
           "bench": {f"{g}@{c.name}": {"arcs": {"A/rise": 1e-7}, "swing": 0.25} for g in gs for c in cornerset.corners("stscl")},
           "mc": {f"{g}@c": {"three_sigma": r * FLOOR, "floor": FLOOR, "sigma": SIGMA, "below_floor": 0}
                  for g, r in zip(gs, order)}}
    unit.figures(rec, gs, N)
    assert rec["margin"] == pytest.approx(0.9) and rec["margin_at"] == f"{gs[order.index(0.9)]}@c"


def _measured(ratio: float, below: dict[str, int]) -> dict:
    """A measured candidate's record: buf_1 and and2_1 at every STSCL corner, mean - 3 sigma at
    `ratio` x the floor (well above its error), `below` samples below the floor where named."""
    gs = ["acscl_scl__buf_1", "acscl_scl__and2_1"]
    cs = [c.name for c in cornerset.corners("stscl")]
    rec = {"key": "k", "ok": True, "x": unit.start(), "width_sites": {n: 10 for n in unit.SET}, "access_points": 2,
           "bench": {f"{g}@{c}": {"arcs": {"A/rise": 1e-7}, "swing": 0.25} for g in gs for c in cs},
           "mc": {f"{g}@{c}": {"three_sigma": ratio * FLOOR, "floor": FLOOR, "sigma": SIGMA,
                               "below_floor": below.get(f"{g}@{c}", 0)} for g in gs for c in cs}}
    unit.figures(rec, gs, N)
    return rec


def test_a_candidate_with_a_sample_below_the_floor_is_not_met_and_the_report_names_where_and_how_many(tmp_path):
    """The count beside mean - 3 sigma: a candidate whose figure is well above the floor but with
    samples below it is not met; the report shows the count per candidate and names it."""
    ss = next(c.name for c in cornerset.corners("stscl") if c.name.startswith("ss"))
    where = f"acscl_scl__and2_1@{ss}"
    good, bad = _measured(1.5, {}), _measured(1.5, {where: 2})
    bad["key"] = "b"
    assert good["met"] and good["below"] == {}
    assert not bad["met"] and bad["below"] == {where: 2} and bad["lower"] > 1
    assert unit.below_text(bad) == f"2 at and2_1 {ss}" and unit.below_text(good) == "0"
    for r in (good, bad):
        r["scored"] = r["met"]
    good["score"] = 1.0
    res = {"candidates": [good, bad], "front": ["k"], "choice": "k", "start": "k", "samples": N, "seed": 1,
           "budget": 2, "workers": 1, "grid": unit.grid(), "set": list(unit.SET), "wall": 1.0, "made_by": "Test."}
    text = unit.report(res, tmp_path).read_text()
    assert "samples below 4 n U_T" in text
    assert f"not scored: 2 samples below 4 n U_T (2 at and2_1 {ss})" in text
    assert f"and2_1 {ss} 1.50 (sigma 40 mV, 2 of {N} below)" in text


@pytest.mark.parametrize("order", [0, 1])
def test_the_search_leads_with_the_lowest_score_else_the_greatest_margin_in_either_order(order):
    a = {"key": "a", "scored": True, "score": 1.2, "margin": 1.5}
    b = {"key": "b", "scored": True, "score": 1.1, "margin": 1.1}
    c = {"key": "c", "scored": False, "margin": 0.9}
    d = {"key": "d", "scored": False, "margin": 0.7}
    recs = [a, b, c, d] if order == 0 else [d, c, b, a]
    assert unit.leader(recs)["key"] == "b", "the lowest score, not the greatest margin"
    assert unit.leader([c, d] if order == 0 else [d, c])["key"] == "c", "none scored: the greatest margin"


GATES = ["acscl_scl__buf_1", "acscl_scl__and2_1"]


def report_entries(fig=lambda g, c: 1.2 * FLOOR, chain=lambda g, c: (1.2 * FLOOR, 0)):
    """Planted entries of a mismatch report for GATES at every STSCL corner: loop and ideal, and
    chain (mean - 3 sigma of the least stage, samples below the floor)."""
    out = [{"cell": g, "corner": c.name, "mode": m, "three_sigma": fig(g, c.name) if m == "loop" else 0.0,
            "floor": FLOOR} for g in GATES for c in cornerset.corners("stscl") for m in ("loop", "ideal")]
    return out + [{"cell": g, "corner": c.name, "mode": "chain", "three_sigma": chain(g, c.name)[0], "floor": FLOOR,
                   "below_floor_count": chain(g, c.name)[1]} for g in GATES for c in cornerset.corners("stscl")]


def test_the_written_unit_needs_every_gate_and_corner_above_the_floor():
    assert unit.missed(report_entries(), GATES) == [], "other modes (ideal, below the floor here) do not count"
    c0 = cornerset.corners("stscl")[0].name
    for fig in (FLOOR, FLOOR * 0.999):   # at the floor and just below it: missed, the rest passing
        e = report_entries(lambda g, c: fig if (g, c) == (GATES[1], c0) else 1.2 * FLOOR)
        assert unit.missed(e, GATES) == [f"{GATES[1]}@{c0}"]
    e = report_entries(lambda g, c: FLOOR * 1.001 if (g, c) == (GATES[1], c0) else 1.2 * FLOOR)
    assert unit.missed(e, GATES) == [], "just above the floor"


def test_the_written_unit_needs_every_gates_chain_met_at_every_corner():
    c0 = cornerset.corners("stscl")[-1].name
    for bad in ((FLOOR * 0.999, 0), (1.2 * FLOOR, 1)):   # mean - 3 sigma just below, or one sample below
        e = report_entries(chain=lambda g, c: bad if (g, c) == (GATES[0], c0) else (1.2 * FLOOR, 0))
        assert unit.missed(e, GATES) == [f"{GATES[0]}:chain@{c0}"], bad
    e = report_entries(chain=lambda g, c: (FLOOR, 0) if (g, c) == (GATES[0], c0) else (1.2 * FLOOR, 0))
    assert unit.missed(e, GATES) == [], "at the floor with no sample below"
    e = [x for x in report_entries() if not (x["mode"] == "chain" and x["cell"] == GATES[1] and x["corner"] == c0)]
    assert unit.missed(e, GATES) == [f"{GATES[1]}:chain@{c0}"], "a chain with no entry counts as missed"


@pytest.mark.parametrize("damage", ["none", "drop", "text"])
def test_a_gate_corner_without_a_figure_counts_as_missed(damage):
    e = report_entries()
    victim = next(x for x in e if x["mode"] == "loop" and x["cell"] == GATES[0])
    if damage == "none":
        victim["three_sigma"] = None
    elif damage == "drop":
        e.remove(victim)
    else:
        victim["three_sigma"] = "0.3"
    assert unit.missed(e, GATES) == [f"{GATES[0]}@{victim['corner']}"]


X = {"load_model": "pfet_01v8_hvt", "load_w": 0.5, "load_l": 0.25, "load_fingers": 1, "tail_w": 1.29, "tail_l": 2.0,
     "vsw": 0.3, "mirror_w": 0.65, "mirror_l": 0.3, "replicas": 1, "mirror_fingers": 1, "pair_w": 0.42, "pair_l": 0.3}


def test_a_unit_reaches_every_stscl_cell_and_corner_and_is_put_back():
    before_cells, before_corners = dict(library.CELLS), dict(cornerset.CORNERS)
    with unit.applied(X):
        for n, c in library.CELLS.items():
            if c.style != "stscl":
                assert c is before_cells[n]
                continue
            if c.kind not in ("logic", "bias"):   # the decap's devices on VBN / VBP are capacitors
                continue
            for d in c.devices:
                if d.g == "VBP":
                    assert (d.model, d.w, d.l) == ("pfet_01v8_hvt", 0.5, 0.25), f"{n} {d.name}"
                if d.g == "VBN":
                    assert (d.w, d.l) == (1.29, 2.0), f"{n} {d.name}"
        assert all(c.vsw == 0.3 for c in cornerset.corners("stscl"))
        mirror = {(d.w, d.l) for d in library.get("acscl_scl__bias_1").devices if d.name in ("MP1", "MP2")}
        assert mirror == {(0.65, 0.3)}, "the bias cell's mirror is the unit's"
        assert {(d.w, d.l) for d in library.get("acscl_scl__tocmos_1").devices if d.name in ("MP1", "MP2")} == \
            {(0.65, 0.15)}, "the converter's mirror stays MIRROR"
        assert library.get("acscl_scl__bias_1").devices != before_cells["acscl_scl__bias_1"].devices
        # a new pair: every gate on it, their own pairs set aside; the replica's pair copy and the converters' too
        for n, c in library.CELLS.items():
            if c.style == "stscl" and c.kind in ("logic", "bias"):
                pairs = {(d.w, d.l) for d in c.devices if (d.g in c.inputs or d.g == "VPWR") and "nfet" in d.model}
                # besides the pair: fromcmos_1's input inverter, the bias cell's amplifier input (VREF)
                assert (0.42, 0.3) in pairs and (len(pairs) == 1 or c.single), (n, pairs)
    assert library.CELLS == before_cells and cornerset.CORNERS == before_corners
    assert table.sizes(table.UNIT) == table.table().get(table.UNIT, {}), "the table file is untouched"


def test_a_unit_with_the_committed_pair_keeps_the_gates_own_pairs():
    keep = dict(X, pair_w=unit.start()["pair_w"], pair_l=unit.start()["pair_l"])
    assert not unit.new_pair(keep) and unit.new_pair(X)
    with unit.applied(keep):
        for n, v in table.table().items():
            if n.startswith("acscl_scl__") and "pair" in v:
                c = library.get(n)
                assert {(d.w, d.l) for d in c.devices if d.g in c.inputs} == {tuple(v["pair"])}, n


def test_the_starts_are_the_committed_unit_then_the_speed_fronts_units():
    s = unit.starts()
    assert s[0] == unit.start()
    assert [(x["pair_w"], x["pair_l"], x["vsw"], x["load_w"], x["load_l"], x["load_fingers"], x["tail_l"])
            for x in s[1:]] == [(0.42, 0.3, 0.30, 0.65, 0.18, 2, 2.0), (0.42, 0.3, 0.30, 0.5, 0.18, 2, unit.start()["tail_l"]),
                                (0.42, 0.3, 0.32, 0.65, 0.15, 1, unit.start()["tail_l"])]
    g = unit.grid()
    assert all(x["replicas"] == max(g["replicas"]) and x["mirror_fingers"] == max(g["mirror_fingers"]) for x in s[1:])
    for x in s:
        unit.validate(x)
        assert all(x[k] in g[k] for k in g), x


def test_writing_a_unit_with_a_new_pair_takes_the_gates_own_pairs_out_and_failing_puts_them_back(tmp_path, monkeypatch):
    """write_back on a copy of the table, its cell flow stopped by a planted ToolError (a deliberate
    test bug: flow.check_all replaced by one that raises)."""
    from acscl.verify.tools import ToolError
    p = tmp_path / "sizes.json"
    p.write_text(table.PATH.read_text())
    monkeypatch.setattr(table, "PATH", p)
    monkeypatch.setattr(table, "_cache", None)
    before = table.load(p)
    seen = {}

    def planted(names, *a, **k):
        seen["table"] = table.load(p)
        raise ToolError("planted: no cell flow in this test")
    monkeypatch.setattr(unit.flow, "check_all", planted)
    res = {"candidates": [{"key": "k", "x": X}], "choice": "k"}
    said = unit.write_back(res, tmp_path / "build", 1, progress=lambda m: None)
    assert said.startswith("Not written") and "gates' pairs" in said
    assert seen["table"][table.UNIT]["pair"] == [0.42, 0.3]
    assert not any("pair" in v for n, v in seen["table"].items() if n.startswith("acscl_scl__")), seen["table"]
    assert table.load(p) == before


def test_the_start_reads_the_load_fingers_and_an_entry_writes_them():
    s = unit.start()
    assert s["load_fingers"] == table.unit()["load_fingers"] == 1
    two = dict(s, load_fingers=2)
    unit.validate(two)
    assert unit.entry(two)["load_fingers"] == 2 and unit.grid()["load_fingers"] == (1, 2)
    with unit.applied(two):
        assert [d.name for d in library.get("acscl_scl__buf_1").devices if d.g == "VBP"] == \
            ["ML0_0", "ML0_1", "ML1_0", "ML1_1"]
    with pytest.raises(ValueError, match="stscl unit: knobs"):
        unit.validate({k: v for k, v in s.items() if k != "load_fingers"})


def test_the_start_is_the_committed_unit_with_MIRROR_and_a_written_entry_carries_the_mirror():
    from acscl.cells.stscl import MIRROR
    s = unit.start()
    assert (s["mirror_w"], s["mirror_l"]) == MIRROR
    for x in (s, X):
        e = unit.entry(x)
        assert e["mirror"] == [x["mirror_w"], x["mirror_l"]]
        table.check(table.UNIT, e)
    g = unit.grid()
    assert MIRROR[0] in g["mirror_w"] and MIRROR[1] in g["mirror_l"]
    assert all(w <= tech.TEMPLATE.island_pfet_w_max for w in g["mirror_w"])


def test_the_load_grid_reaches_what_a_turned_island_holds_and_no_further_in_w():
    """A gate's load island turned up the row holds L 0.24 (the grid's longest turned point) and
    not 0.245 (difftap.9 to the NMOS row); the grid's W stays within what an island across the row
    holds (the bias cell's replica load and fromcmos_1's), where the VBP contact licon.9 above the
    pdiff refuses 0.665."""
    from acscl.layout import generate as G
    from acscl.layout.frame import frame
    from acscl.spec import pfet
    lay = frame("t", "stscl", 20 * tech.TEMPLATE.site, "logic")
    G._turned_island(lay, pfet("ML0", "Z", "VBP", "VPWR", 0.65, 0.24, b="Z"), 1.0, True)
    with pytest.raises(ValueError, match="difftap.9"):
        G._turned_island(lay, pfet("ML0", "Z", "VBP", "VPWR", 0.65, 0.245, b="Z"), 1.0, True)
    g = unit.grid()
    assert 0.24 in g["load_l"] and max(g["load_w"]) < 0.665
    G._island(lay, pfet("ML0", "Z", "VBP", "VPWR", max(g["load_w"]), 0.15, b="Z"), False, 2.0)
    with pytest.raises(ValueError, match="licon.9"):
        G._island(lay, pfet("ML0", "Z", "VBP", "VPWR", 0.665, 0.15, b="Z"), False, 2.0)


def test_a_written_unit_carries_the_mirror_field(tmp_path, monkeypatch):
    """write_back's first step, table.write(UNIT, entry(x)), on a copy of the table."""
    p = tmp_path / "sizes.json"
    p.write_text(table.PATH.read_text())
    monkeypatch.setattr(table, "PATH", p)
    monkeypatch.setattr(table, "_cache", None)
    table.write(table.UNIT, unit.entry(X))
    assert table.load(p)[table.UNIT]["mirror"] == [0.65, 0.3]


def test_the_key_changes_with_every_knob_and_the_sample_count():
    s = unit.start()
    k0 = unit.key(s)
    assert unit.key(dict(s)) == k0
    g = unit.grid()
    for k, v in g.items():
        # a count the grid holds one value of (mirror_fingers): the next count
        other = next((x for x in v if x != s[k]), s[k] + 1 if len(v) == 1 and isinstance(s[k], int) else None)
        assert unit.key(dict(s, **{k: other})) != k0, k
    assert unit.key(s, samples=unit.SAMPLES + 1) != k0


@pytest.mark.parametrize("field,value,why", [("load_model", "nokit_pfet", "not one of"), ("load_l", 0.151, "grid"),
                                             ("tail_w", 1.5, "wider than a row"), ("vsw", 0.7, "outside"),
                                             ("mirror_l", 0.151, "grid"), ("mirror_w", 0.67, "wider than an island"),
                                             ("load_fingers", 3, "not one of"), ("load_fingers", 0, "not one of"),
                                             ("load_fingers", True, "not one of"),
                                             ("replicas", 0, "whole number"), ("mirror_fingers", 1.0, "whole number")])
def test_a_unit_off_its_grid_or_limits_is_refused_by_field(field, value, why):
    with pytest.raises(ValueError, match=f"field '{field}'.*{why}"):
        with unit.applied(dict(unit.start(), **{field: value})):
            pass


def test_a_layout_is_copied_only_from_a_drawing_of_the_same_spec_with_its_files(tmp_path):
    """reuse_layout: the files the layout stage writes, copied from a build folder whose drawing
    has the cell's stamp now; a drawing of another unit, or one missing a file, is not copied."""
    name = "acscl_scl__buf_1"
    src, other = tmp_path / "src", tmp_path / "other"
    flow.run_stage("layout", name, src)
    with unit.applied(X):   # loads and tails of X: another spec, another stamp
        flow.run_stage("layout", name, other)
    d = tmp_path / "d"
    assert not unit.reuse_layout(name, d, [other, tmp_path / "none"]), "drawn with another unit"
    assert unit.reuse_layout(name, d, [other, src])
    for f in (f"{name}.gds", f"{name}.lef"):
        assert (flow.cell_dir(name, d) / f).read_bytes() == (flow.cell_dir(name, src) / f).read_bytes()
    got = json.loads((flow.cell_dir(name, d) / "layout.json").read_text())
    assert got["reused"] and got["stamp"] == flow.layout_stamp(library.get(name))
    (flow.cell_dir(name, src) / f"{name}.lef").unlink()
    assert not unit.reuse_layout(name, tmp_path / "d2", [src]), "a drawing missing its LEF"
    with unit.applied(X):
        assert unit.reuse_layout(name, tmp_path / "d3", [src, other]), "the drawing of X's unit, under X"


# The short loop's two candidates: the committed unit, and it at V_SW 0.30 with the mirror 0.65 x 0.2,
# which keeps every gate's spec (loads, tails, pair), so its gates' layouts are the start's, copied
# (unit.checks), and only the bias cell is drawn again; the start's are copied from the session's
# cell flow (conftest.py's records) when it ran first, as in `make test`. The loop's own starts put
# the speed front's units with the small pair after the committed unit (unit.starts, tested above), which changes every gate: a candidate that does
# (seed 2's random one, loads 0.5 x 0.15, tails 1.0 x 1.0) took 1434 s on CI's two cores (run 45)
# when each cell checked drew its neighbours again; its layouts of ao22_1 and oa22_1 alone took 218
# and 308 s on one core (the start's 61 and 60 s). The fixture replaces unit.starts in this module's
# runs with these two (the seeded draws come after them, so budget 2 never reaches one).
SHORT_SEED = 2


def short_starts() -> list[dict]:
    s = unit.start()
    return [s, dict(s, vsw=0.30, mirror_w=0.65, mirror_l=0.2)]


@pytest.fixture(scope="module")
def short_unit(build_dir, measure):
    n = min(2, len(os.sched_getaffinity(0)))
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(unit, "starts", short_starts)
        res = unit.run(build_dir, budget=2, seed=SHORT_SEED, workers=n, progress=lambda m: None, samples=10)
    measure("sizing.knobs.stscl.unit", sorted(unit.grid()))
    return res


def test_the_short_unit_loop_measures_clean_candidates_and_scores_only_those_meeting_the_floor(short_unit, tmp_path,
                                                                                                 build_dir):
    recs = short_unit["candidates"]
    assert [r["x"] for r in recs] == short_starts()
    laid = build_dir / "sizing" / "unit" / recs[1]["key"] / "cells"
    reused = {n for n in unit.SET if json.loads((laid / n / "layout.json").read_text()).get("reused")}
    assert reused == set(unit.SET), "the second candidate keeps the start's gates: their layouts are copied"
    gs, cs = unit.gates(), [c.name for c in cornerset.corners("stscl")]
    for r in recs:
        if r["ok"]:
            assert set(r["mc"]) == {f"{g}{m}@{c}" for g in gs for c in cs for m in ("", ":chain")}
            assert set(r["bench"]) == {f"{g}@{c}" for g in gs for c in cs} and all(b["pass"] for b in r["bench"].values())
            assert r["delay"] > 0 and r["width"] > 0 and r["access_points"] >= 2
            assert r.get("scored") == r["met"] and ("score" in r) == r["met"]
        else:
            assert r["failed"]["stage"] and r["failed"]["why"] and not r.get("scored")
    assert {r["key"] for r in unit.pareto(recs)} == set(short_unit["front"])
    short_unit["made_by"] = "Made by the test."
    text = unit.report(short_unit, tmp_path).read_text()
    for r in recs:
        assert unit._knobs(r["x"]) in text


def test_the_short_unit_loop_reruns_from_its_cache(short_unit, build_dir, monkeypatch):
    monkeypatch.setattr(unit, "starts", short_starts)
    again = unit.run(build_dir, budget=2, seed=SHORT_SEED, workers=1, progress=lambda m: None, samples=10)
    assert all(r.get("cached") for r in again["candidates"])
    assert [r["key"] for r in again["candidates"]] == [r["key"] for r in short_unit["candidates"]]
