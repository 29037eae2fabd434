"""The brief as data (brief.toml, acscl/brief.py): every row names a measurement that exists, toy
briefs (tests/cases/brief/) behave at their limits, the real brief's list holds what is not yet built
or met today, and `make release` refuses while the list holds a row (in a temporary clone)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from acscl import brief, cells as library
from conftest import session_run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "brief"
ROWS = brief.load()


def _ids(verdicts):
    return {v.row.id for v in verdicts}


# ------------------------------------------------------------------ the real brief
def _suite_faults() -> set[str]:
    """Every planted fault's name, as its marker (or a test file's fault() helper) gives it: the
    name the summary prints."""
    return {m.group(1) for p in Path(__file__).parent.glob("test_*.py")
            for m in re.finditer(r'\bfault\("([^"]+)"', p.read_text())}


def _test_exists(pattern: str) -> bool:
    """A node-id pattern names a test file of the suite and, unless '*', a test function in it."""
    path, _, name = pattern.partition("::")
    f = ROOT / path
    if not f.is_file() or not name:
        return False
    func = name.split("[", 1)[0]
    return func == "*" or re.search(rf"^def {re.escape(func)}\(", f.read_text(), re.M) is not None


def test_every_row_names_a_measurement_that_exists():
    faults = _suite_faults()
    for r in ROWS:
        brief.check_row(r)
        for p in r.get("tests") or []:
            assert _test_exists(p), f"{r.id}: no test of the suite matches {p!r}"
        if r.measure == "fault":
            assert r.get("fault") in faults, f"{r.id}: no planted fault named {r.get('fault')!r}"


def test_every_cell_and_fault_of_the_suite_has_its_row():
    cells = {r.get("cell") for r in ROWS if r.kind == "cell"}
    assert not set(library.CELLS) - cells, f"cells with no row in brief.toml: {sorted(set(library.CELLS) - cells)}"
    named = {r.get("fault") for r in ROWS if r.measure == "fault"}
    lack = _suite_faults() - named
    assert not lack, f"planted faults with no row in brief.toml: {sorted(lack)}"


class _Outcome:
    def __init__(self, rep):
        self.rep = rep

    def get_result(self):
        return self.rep


class _Item:
    nodeid = "tests/test_toy.py::test_toy"


@pytest.mark.parametrize("outcome, longrepr, wasxfail, want", [
    ("skipped", ("test_toy.py", 3, "Skipped: not built yet"), None, "failed"),   # a skip
    ("skipped", "reason: known to fail", "known to fail", "failed"),              # an expected failure
    ("passed", None, "known to fail", "failed"),                                  # an xfail that passed
    ("passed", None, None, "passed"),
    ("failed", "assert False", None, "failed"),
])
def test_a_skip_or_xfail_counts_as_a_failure(outcome, longrepr, wasxfail, want):
    """The suite's report hook on the reports pytest makes for a skip and an expected failure."""
    from _pytest.reports import TestReport
    import conftest
    rep = TestReport(_Item.nodeid, ("test_toy.py", 3, "test_toy"), {}, outcome, longrepr, "call")
    if wasxfail:
        rep.wasxfail = wasxfail
    hook = conftest.pytest_runtest_makereport(_Item(), None)
    next(hook)
    with pytest.raises(StopIteration):
        hook.send(_Outcome(rep))
    assert rep.outcome == want and not hasattr(rep, "wasxfail")
    if want == "failed" and outcome != "failed":
        assert conftest.NO_SKIP in str(rep.longrepr)


def test_the_real_list_holds_what_is_not_yet_built(records):
    """On this session's own measurements: the study, the four next-release rows, the loop's load
    and tail tuning and the width figure the library misses today are listed."""
    bad = _ids(brief.unmet(ROWS, session_run()))
    want = {"study.stscl_chains", "study.cmos_chains", "study.vddmin", "study.crossover",
            "release.source_follower", "release.pipelined", "release.temp_sweep", "release.drive2",
            "loop.stscl.load", "loop.stscl.tail", "fig.width.stscl.buf.buf_1"}
    assert want <= bad, f"expected unmet but not listed: {sorted(want - bad)}"
    clean_listed = [r.id for r in ROWS if r.measure == "cell" and records.get(r.get("cell"), {}).get("clean")
                    and r.id in bad]
    assert not clean_listed, f"clean cells listed as unmet: {clean_listed}"


# ------------------------------------------------------------------ toy briefs
def _run(records=None, reports=None, outcomes=None):
    return brief.Run(records=records, outcomes=outcomes, faults={}, reports=Path(reports or ROOT / "reports"),
                     where={"records": "toy", "tests": "toy"})


def test_a_row_with_no_builder_is_listed_not_built():
    (v,) = brief.unmet(brief.load(CASES / "not_built.toml"), _run())
    assert v.row.id == "toy.study" and v.measured.startswith("not built") and "reports/toy.json" in v.measured


def test_a_row_naming_no_measurement_stops_with_its_name():
    with pytest.raises(brief.BriefError, match=r"row 'toy.typo': field 'measure': no measurement named 'recrods'"):
        brief.evaluate(brief.load(CASES / "bad_measure.toml"), _run())


@pytest.mark.parametrize("buf, inv, listed", [
    (10, 3, set()),                          # on the upper target, inside the band
    (9, 2, set()),                           # one step inside; the band's lower end
    (11, 3, {"toy.upper.buf_1"}),            # one step past the upper target
    (10, 5, {"toy.band.inv_1"}),             # one step past the band's top
    (10, 1, {"toy.band.inv_1"}),             # one step under the band's bottom
])
def test_a_figure_one_step_past_its_target_is_listed(buf, inv, listed):
    rows = brief.load(CASES / "figures.toml")
    recs = {"acscl_scl__buf_1": {"width_sites": buf}, "acscl_cmos__inv_1": {"width_sites": inv}}
    assert _ids(brief.unmet(rows, _run(records=recs))) == listed


@pytest.mark.parametrize("nand2, aoi21, listed", [
    (3, 4, set()),                              # as wide as the kit's nand2_1 (3 sites) and a21oi_1 (4)
    (2, 3, set()),                              # a step narrower
    (4, 4, {"toy.width.nand2_1"}),              # a step wider
    (3, 5, {"toy.width.aoi21_1"}),
])
def test_a_cell_one_site_wider_than_the_kits_is_listed(nand2, aoi21, listed):
    rows = brief.load(CASES / "kit_width.toml")
    assert {r.get("kit_cell") for r in rows} == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__a21oi_1"}
    recs = {"acscl_cmos__nand2_1": {"width_sites": nand2}, "acscl_cmos__aoi21_1": {"width_sites": aoi21}}
    assert _ids(brief.unmet(rows, _run(records=recs))) == listed


@pytest.mark.parametrize("nand2, aoi21, buf, listed", [
    ((4, 3), (4, 4), (12, 11), set()),                              # one site over its floor, and on it
    ((5, 3), (4, 4), (12, 11), {"toy.floor.nand2_1"}),              # two over
    ((4, 3), (6, 4), (11, 11), {"toy.floor.aoi21_1"}),
    ((4, 3), (4, 4), (13, 11), {"toy.floor.buf_1"}),                # the STSCL cell two over
    ((4, None), (4, 4), (12, 11), {"toy.floor.nand2_1"}),           # no floor in the record
    ((4, 3), (4, 4), (12, None), {"toy.floor.buf_1"}),
])
def test_a_cell_two_sites_over_its_floor_is_listed(nand2, aoi21, buf, listed):
    rows = brief.load(CASES / "floor.toml")
    recs = {"acscl_cmos__nand2_1": {"width_sites": nand2[0], "floor_sites": nand2[1]},
            "acscl_cmos__aoi21_1": {"width_sites": aoi21[0], "floor_sites": aoi21[1]},
            "acscl_scl__buf_1": {"width_sites": buf[0], "floor_sites": buf[1]}}
    bad = brief.unmet(rows, _run(records=recs))
    assert _ids(bad) == listed
    assert all("floor" in v.measured for v in bad)


def test_every_cell_with_a_floor_has_a_floor_row():
    """The floor rows of the real brief: one per CMOS logic or tie cell and per STSCL logic or bias
    cell (converters and the bias cell with the gates), whatever the selector."""
    from acscl import cells as library
    from acscl.layout.floor import has_floor
    rows = [r for r in brief.load() if r.measure == "floor"]
    assert sorted(r.get("cell") for r in rows) == sorted(c.name for c in library.CELLS.values() if has_floor(c))
    assert {"acscl_scl__fromcmos_1", "acscl_scl__tocmos_1", "acscl_scl__bias_1"} <= {r.get("cell") for r in rows}


def test_a_figure_with_no_record_is_listed():
    rows = brief.load(CASES / "figures.toml")
    bad = brief.unmet(rows, _run(records={}))
    assert {v.row.id for v in bad} == {"toy.upper.buf_1", "toy.band.inv_1"}
    assert all("no width_sites in this run's record" in v.measured for v in bad)
    run = brief.Run(missing={"records": "no records of a run"})
    assert all(v.measured == "no records of a run" for v in brief.unmet(rows, run))


@pytest.mark.parametrize("ours, listed", [(1.00e-13, False), (0.99e-13, False), (1.01e-13, True)])
def test_a_stale_report_is_listed_and_a_current_one_measured(tmp_path, ours, listed):
    from acscl.char import compare
    rows = brief.load(CASES / "stale.toml")
    data = json.loads((CASES / "kit_compare.json").read_text())
    (tmp_path / "kit_compare.json").write_text(json.dumps(data))
    stale = brief.unmet(rows, _run(reports=tmp_path))
    assert _ids(stale) == {"toy.report", "toy.leakage.nand2_1"}
    assert all(v.measured.startswith("stale: reports/kit_compare.json records spec hash 0000000000000000") for v in stale)
    data["spec_hash"] = compare.spec_hash()
    data["pairs"][0]["corners"]["tt_025C_1v80"]["leakage_w"][0] = ours
    (tmp_path / "kit_compare.json").write_text(json.dumps(data))
    assert _ids(brief.unmet(rows, _run(reports=tmp_path))) == ({"toy.leakage.nand2_1"} if listed else set())


# each measure of tests/cases/brief/gates.toml, met at its limit and listed one step past it
GATES = {r.id: r for r in brief.load(CASES / "gates.toml")}


def _one(rid, run):
    (v,) = brief.evaluate([GATES[rid]], run)
    return v


def _stscl_entry(ratio=1.0, delay_ns=100.0, swing_ok=True, corner="tt_025C_0v65_10nA", step_ns=None):
    """A stscl_cells entry whose PDP over ln2 VDD V_SW C_L is `ratio` (at its step delay, 100 ns
    unless step_ns) and whose driven delay is delay_ns."""
    import math
    vdd, vsw, c = 0.65, 0.25, 10e-15
    d = (delay_ns if step_ns is None else step_ns) * 1e-9
    return {"cell": "acscl_scl__buf_1", "corner": corner, "vdd": vdd, "vsw": vsw, "c_out": c / 2, "c_load": c / 2,
            "delay": d, "delay_driven": delay_ns * 1e-9, "power": ratio * math.log(2) * vdd * vsw * c / d,
            "swing": 0.24, "floor": 0.15, "swing_ok": swing_ok}


def _reports(tmp_path, entries=None, arcs=None):
    from acscl.char import compare, stscl_report
    if entries is not None:
        (tmp_path / "stscl_cells.json").write_text(json.dumps({"spec_hash": stscl_report.spec_hash(), "entries": entries}))
    if arcs is not None:
        pair = {"ours": "acscl_cmos__nand2_1", "kit": "sky130_fd_sc_hd__nand2_1", "corners": {
            "tt_025C_1v80": {"arcs": arcs, "leakage_w": [1e-13, 1e-13]}}}
        (tmp_path / "kit_compare.json").write_text(json.dumps({"spec_hash": compare.spec_hash(), "pairs": [pair]}))
    return tmp_path


@pytest.mark.parametrize("ratio, met", [(1.2, True), (1.19, True), (1.21, False)])
def test_stscl_pdp_at_its_limit(tmp_path, ratio, met):
    # the worst corner decides: a corner well inside does not hide one past the limit
    es = [_stscl_entry(0.9, corner="ss_100C_0v65_50nA"), _stscl_entry(ratio)]
    assert _one("toy.pdp.buf_1", _run(reports=_reports(tmp_path, entries=es))).met is met


@pytest.mark.parametrize("delay_ns, swing_ok, met", [(120, True, True), (119, True, True), (121, True, False),
                                                     (100, False, False)])
def test_stscl_delay_at_its_limit_and_with_the_swing_floor_missed(tmp_path, delay_ns, swing_ok, met):
    es = [_stscl_entry(delay_ns=delay_ns, swing_ok=swing_ok)]
    v = _one("toy.delay.buf_1", _run(reports=_reports(tmp_path, entries=es)))
    assert v.met is met, v.measured
    if not swing_ok:
        assert "swing misses its floor" in v.measured


@pytest.mark.parametrize("step_ns, driven_ns, met", [(100, 121, False), (130, 119, True)])
def test_stscl_delay_reads_the_driven_delay_not_the_step_one(tmp_path, step_ns, driven_ns, met):
    es = [_stscl_entry(delay_ns=driven_ns, step_ns=step_ns)]
    v = _one("toy.delay.buf_1", _run(reports=_reports(tmp_path, entries=es)))
    assert v.met is met and f"{driven_ns:.1f} ns" in v.measured, v.measured


def test_stscl_delay_without_a_driven_delay_is_not_met(tmp_path):
    e = _stscl_entry(delay_ns=100)
    e["delay_driven"] = None
    v = _one("toy.delay.buf_1", _run(reports=_reports(tmp_path, entries=[e])))
    assert not v.met and "no driven delay" in v.measured


@pytest.mark.parametrize("tp, cin, met", [
    ((1.00, 1.00), (1.00, 1.00), True),          # equal to the kit
    ((1.00, 0.99), (1.00, 1.00), True),          # one arc a step faster
    ((1.01, 1.00), (1.00, 1.00), False),         # a step slower
    ((1.00, 1.00), (1.01, 1.00), False),         # as fast, with a step more input capacitance
    ((0.95, 1.00), (1.00, 1.00), True),
])
def test_kit_delay_at_equal_input_capacitance(tmp_path, tp, cin, met):
    # two arcs: the worst one (the second) decides, never the best
    arcs = [{"pin": "A", "fo": 4, "tp_LH": [0.9, 1.0], "tp_HL": [0.9, 1.0], "cin": [1.0, 1.0]},
            {"pin": "B", "fo": 4, "tp_LH": [tp[0], 1.0], "tp_HL": [tp[1], 1.0], "cin": list(cin)}]
    assert _one("toy.kitdelay.nand2_1", _run(reports=_reports(tmp_path, arcs=arcs))).met is met


def _all_records(**over):
    recs = {n: {"clean": True, "drc_clean": True} for n in library.CELLS}
    for n, r in over.items():
        recs[n] = dict(recs[n], **r)
    return recs


def test_cell_and_records_rows_list_a_cell_that_is_not_clean():
    assert _one("toy.cell", _run(records=_all_records())).met
    bad = _one("toy.cell", _run(records=_all_records(acscl_scl__buf_1={"clean": False, "lvs": "no match",
                                                                        "sim": {}})))
    assert not bad.met and "LVS no match" in bad.measured
    assert _one("toy.drc", _run(records=_all_records())).met
    v = _one("toy.drc", _run(records=_all_records(acscl_cmos__inv_1={"drc_clean": False})))
    assert not v.met and "acscl_cmos__inv_1" in v.measured
    recs = _all_records()
    del recs["acscl_cmos__inv_1"]
    assert not _one("toy.drc", _run(records=recs)).met, "a cell with no record in the run"


@pytest.mark.parametrize("caught, met", [([True, True], True), ([True, False], False), ([], False)])
def test_a_fault_missed_in_one_case_is_listed(caught, met):
    run = _run(outcomes={})
    run.faults = {"toy fault": caught} if caught else {}
    assert _one("toy.fault", run).met is met


def test_knobs_and_arcs_rows_list_what_the_run_lacks():
    from acscl.corners import corners
    run = _run(outcomes={})
    run.measures = {"sizing.knobs.stscl": ["load_w", "pair_l", "pair_w"]}
    assert _one("toy.knobs", run).met
    run.measures = {"sizing.knobs.stscl": ["pair_l", "pair_w"]}
    v = _one("toy.knobs", run)
    assert not v.met and v.measured.endswith("not load_w")
    # the style's loops add up: the pair loop's knobs and the unit loop's, each under its own key
    run.measures = {"sizing.knobs.stscl": ["pair_l", "pair_w"], "sizing.knobs.stscl.unit": ["load_l", "load_w"]}
    assert _one("toy.knobs", run).met
    run.measures = {"sizing.knobs.stscl.unit": ["load_l", "load_w"], "sizing.knobs.stsclx": ["pair_w"]}
    v = _one("toy.knobs", run)
    assert not v.met and v.measured.endswith("not pair_w"), "another style's key does not count"
    # per corner, per cell driven, the arcs of its function that were not
    driven = {c.name: {n: [] for n, s in library.CELLS.items() if s.kind == "logic" and s.style == c.style}
              for st in ("cmos", "stscl") for c in corners(st)}
    run.measures = {"liberty.driven": driven}
    assert _one("toy.arcs", run).met
    driven["ss_100C_1v60"]["acscl_cmos__aoi21_1"] = ["B1->Y"]
    v = _one("toy.arcs", run)
    assert not v.met and "acscl_cmos__aoi21_1@ss_100C_1v60 (B1->Y)" in v.measured, "one arc not driven"
    driven["ss_100C_1v60"]["acscl_cmos__aoi21_1"] = []
    del driven["tt_025C_1v80"]["acscl_cmos__inv_1"]
    v = _one("toy.arcs", run)
    assert not v.met and "acscl_cmos__inv_1@tt_025C_1v80" in v.measured, "a cell not driven"


def test_a_view_missing_for_a_cell_is_listed(tmp_path):
    assert _one("toy.lef", _run()).met
    text = (ROOT / "lib" / "lef" / "acscl.lef").read_text()
    (tmp_path / "lef").mkdir()
    i = text.index("MACRO acscl_cmos__inv_2\n")
    j = text.index("END acscl_cmos__inv_2\n") + len("END acscl_cmos__inv_2\n")
    (tmp_path / "lef" / "acscl.lef").write_text(text[:i] + text[j:])
    run = _run()
    run.lib = tmp_path
    v = _one("toy.lef", run)
    assert not v.met and v.measured == "missing for acscl_cmos__inv_2"


def test_run_measurements_from_other_sources_are_stale(tmp_path):
    d = tmp_path / "measured"
    d.mkdir()
    (d / "records.json").write_text(json.dumps({"source_hash": "0" * 16, "records": {}}))
    run = brief.Run.load(tmp_path)
    assert run.records is None and "made from other sources" in run.missing["records"]
    assert run.outcomes is None and "no tests of a run" in run.missing["tests"]


# ------------------------------------------------------------------ make release, in a temporary clone
def _git(cwd, *args):
    env = dict(os.environ, GIT_AUTHOR_NAME="acscl test", GIT_AUTHOR_EMAIL="test@acscl",
               GIT_COMMITTER_NAME="acscl test", GIT_COMMITTER_EMAIL="test@acscl")
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True, env=env, check=True)


def _release(clone, version):
    venv = Path(sys.prefix)     # this suite's own venv serves the clone: nothing is installed
    env = dict(os.environ, GIT_AUTHOR_NAME="acscl test", GIT_AUTHOR_EMAIL="test@acscl",
               GIT_COMMITTER_NAME="acscl test", GIT_COMMITTER_EMAIL="test@acscl")
    env.pop("ACSCL_BUILD", None)
    return subprocess.run(["make", "--no-print-directory", "-o", f"{venv}/.ok", "release", f"VERSION={version}",
                           f"VENV={venv}"], cwd=clone, capture_output=True, text=True, env=env, timeout=300)


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    d = tmp_path_factory.mktemp("release") / "acscl"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(d)], check=True, capture_output=True)
    return d


def _toy(clone, case):
    (clone / "brief.toml").write_text((CASES / case).read_text())
    _git(clone, "commit", "-q", "-am", f"toy brief {case}")
    brief.save("tests", {"outcomes": {"tests/test_toy.py::test_ok": "passed"}, "faults": {}, "measures": {}},
               build_dir=clone / "build", root=clone)


def test_release_refuses_while_the_list_holds_a_row(clone):
    _toy(clone, "release_unmet.toml")
    p = _release(clone, "0.1.0")
    assert p.returncode != 0, p.stdout + p.stderr
    assert "toy.later" in p.stdout and "toy.passes" not in p.stdout and "refused" in p.stderr, p.stdout + p.stderr
    assert not (clone / "VERSION").exists()
    assert _git(clone, "tag", "-l").stdout.strip() == ""


def test_release_writes_the_version_and_a_tag_on_an_empty_list(clone):
    assert _release(clone, "1.0").returncode == 2
    _toy(clone, "release_met.toml")
    p = _release(clone, "0.1.0")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "unmet: 0 of 1 rows" not in p.stderr
    assert (clone / "VERSION").read_text() == "0.1.0\n"
    assert _git(clone, "tag", "-l").stdout.split() == ["v0.1.0"]
    assert _git(clone, "status", "--porcelain", "--untracked-files=no").stdout == ""
    again = _release(clone, "0.1.0")
    assert again.returncode != 0 and "exists already" in again.stderr


@pytest.mark.parametrize("minutes, met", [(30.0, True), (29.9, True), (30.1, False), (None, False)])
def test_check_time_at_its_limit(minutes, met):
    run = _run(outcomes={})
    if minutes is not None:
        run.measures = {"check.projected": {"seconds": minutes * 60, "target": 70, "now": 900.0, "cells": 43, "workers": 2}}
    assert _one("toy.check_time", run).met is met


def _bench(per_cell, workers=2, commit="x"):
    return {"commit": commit, "cells": 10, "workers": workers, "wall": {"total": per_cell * 10}}


@pytest.mark.parametrize("after, workers, met", [(5.0, 2, True), (4.9, 2, True), (5.1, 2, False), (4.0, 8, False)])
def test_flow_cost_at_its_limit_and_on_other_cores(tmp_path, after, workers, met):
    (tmp_path / "bench_flow_before.json").write_text(json.dumps(_bench(10.0)))
    (tmp_path / "bench_flow.json").write_text(json.dumps(_bench(after, workers)))
    v = _one("toy.flow_cost", _run(reports=tmp_path))
    assert v.met is met, v.measured
    if workers != 2:
        assert "rerun `taskset -c 0,1 make bench-flow`" in v.measured


@pytest.mark.parametrize("extra, why", [
    ('each_corner = "stscl"', "field 'each_corner': a row per corner is a row per cell and corner: it needs `each`"),
    ('each = ["acscl_scl__buf_1"]\neach_corner = "analog"', "field 'each_corner': no corners of the style 'analog'"),
])
def test_a_row_per_corner_needs_cells_and_a_style_with_corners(tmp_path, extra, why):
    p = tmp_path / "brief.toml"
    p.write_text(f'[[row]]\nid = "toy.corners"\nkind = "figure"\nmeasure = "none"\nsentence = "per corner"\n{extra}\n')
    with pytest.raises(brief.BriefError, match=re.escape(f"row 'toy.corners': {why}")):
        brief.load(p)


def test_a_row_per_cell_and_corner_names_both():
    from acscl.corners import corners
    rows = [r for r in brief.load(CASES / "gates.toml") if r.id.startswith("toy.chain.")]
    names = [c.name for c in corners("stscl")]
    assert [r.id for r in rows] == [f"toy.chain.buf_1.{c}" for c in names]
    assert [r.get("corner") for r in rows] == names and all(r.get("cell") == "acscl_scl__buf_1" for r in rows)
    assert rows[1].sentence.startswith(f"acscl_scl__buf_1 at {names[1]}: ")
