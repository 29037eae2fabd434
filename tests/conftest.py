import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from acscl import brief, cells as library
from acscl.flow import check_all
from acscl.verify.verdicts import GATES

_SEEN = {"measures": {}}


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def records(build_dir):
    """Every cell through the whole flow once, from scratch, in parallel over the cores there are."""
    workers = len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=workers) as ex:
        recs, _ = check_all(list(library.CELLS), build_dir, ex, workers)
    _SEEN["records"] = {r["name"]: r for r in recs}
    return _SEEN["records"]


@pytest.fixture(scope="session")
def measure():
    """Record a measurement of this run that a row of brief.toml reads (key -> JSON value)."""
    def put(key, value):
        _SEEN["measures"][key] = value
    return put


def session_run() -> brief.Run:
    """What this session has measured so far, as brief.toml's rows read it."""
    return brief.Run(records=_SEEN.get("records"), outcomes=dict(_NODES), faults=_fault_table(),
                     measures=dict(_SEEN["measures"]), where={"records": "this session", "tests": "this session"})


def pytest_configure(config):
    config.addinivalue_line("markers", "fault(name, check): a planted fault that the named check must catch")
    config.addinivalue_line("markers", "gate(gate, case): a case of a verdict of acscl/verify/verdicts.py's GATES: "
                            "inside | past:<side>[:<term>] | single:<side>[:<term>] | garbled[:<what>] | "
                            "worst:<order> | physical:<detail>")


_FAULTS: dict[str, dict] = {}   # test id -> fault name, check, caught
_GATE_CASES: dict[str, list[tuple[str, str]]] = {}   # test id -> (gate, case) of each gate marker
GATES_MD = Path(__file__).resolve().parent.parent / "reports" / "gates.md"
CASE = re.compile(r"^(inside|(past|single):[^:]+(:[^:]+)?|garbled(:.+)?|worst:.+|physical:.+)$")
_OUTCOMES = {"passed": 0, "failed": 0}
_NODES: dict[str, str] = {}     # test id -> "passed" | "failed", for brief.toml
_FILE_TIME: dict[str, float] = {}
NO_SKIP = "nothing is skipped: what is not yet built or met is a row of brief.toml's unmet list"


@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_runtest_makereport(item, call):
    """A skip or an expected failure is a failure: the unmet list is the one place for what is not
    yet true."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped or hasattr(rep, "wasxfail"):
        why = getattr(rep, "wasxfail", None) or (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped or xfail ({why}); {NO_SKIP}"
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail


def pytest_runtest_logreport(report):
    _FILE_TIME[report.nodeid.split("::")[0]] = _FILE_TIME.get(report.nodeid.split("::")[0], 0.0) + report.duration
    if report.outcome == "failed" or report.when == "call":
        # a node's outcome is its worst phase: setup, call or teardown
        if _NODES.get(report.nodeid) != "failed":
            _NODES[report.nodeid] = "passed" if report.outcome == "passed" else "failed"
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        _OUTCOMES["passed" if report.outcome == "passed" else "failed"] += 1
        f = _FAULTS.get(report.nodeid)
        if f is not None:
            f["caught"] = report.outcome == "passed"


def _fault_table() -> dict[str, list]:
    out: dict[str, list] = {}
    for f in _FAULTS.values():
        out.setdefault(f["name"], []).append(f["caught"])
    return out


def pytest_sessionfinish(session):
    """This run's measurements, for `make unmet` and `make release` (build/measured/); on a full
    run, reports/gates.md, and a failed run when a gate lacks a required case."""
    if getattr(session.config, "workerinput", None) is not None or session.config.option.collectonly:
        return
    if _full_run(session.config):
        lines, missing = _gates_report()
        tmp = GATES_MD.with_suffix(".md.tmp")
        tmp.write_text("\n".join(lines) + "\n")
        tmp.replace(GATES_MD)
        _SEEN["gates_missing"] = missing
        if missing:
            session.exitstatus = 1
    if _SEEN.get("records"):
        brief.save("records", {"run": "make test", "records": _SEEN["records"]})
    from acscl.flow_bench import TARGET_CELLS, commit, project
    cells, workers = len(library.CELLS), len(os.sched_getaffinity(0))
    _SEEN["measures"]["check.projected"] = {"seconds": round(project(_FILE_TIME, cells), 1), "target": TARGET_CELLS,
                                            "now": round(sum(_FILE_TIME.values()), 1), "cells": cells, "workers": workers}
    brief.save("tests", {"run": "make test", "outcomes": _NODES, "faults": _fault_table(),
                         "measures": _SEEN["measures"], "collected": [i.nodeid for i in getattr(session, "items", [])],
                         "file_seconds": {k: round(v, 1) for k, v in _FILE_TIME.items()}, "cells": cells,
                         "workers": workers, "commit": commit()})


def pytest_collection_modifyitems(items):
    for it in items:
        m = it.get_closest_marker("fault")
        if m:
            _FAULTS[it.nodeid] = {"name": m.args[0], "check": m.args[1], "caught": None}
        cases = [tuple(m.args) for m in it.iter_markers("gate")]
        if cases:
            _GATE_CASES[it.nodeid] = cases


def _full_run(config) -> bool:
    """The whole tests/ folder, nothing selected out (no -k, -m, --deselect, --lf)."""
    o = config.option
    if o.keyword or o.markexpr or getattr(o, "deselect", None) or getattr(o, "lf", False):
        return False
    here = Path(__file__).resolve().parent
    return [Path(config.invocation_params.dir, a).resolve() for a in config.args] == [here]


def required_cases(g) -> list[str]:
    """The cases a gate must have: inside; past and (when it judges over items) single for each
    side and term; garbled."""
    st = [f"{s}:{t}" for s in g.sides for t in g.terms] if g.terms else list(g.sides)
    return ["inside", *[f"past:{x}" for x in st], *([f"single:{x}" for x in st] if g.items else []), "garbled"]


def _physical_cases() -> list[str]:
    """The DRC cases drawn through both decks (tests/test_17_drc_cases.py): which deck fired at
    the rule and one grid step past it, and which deck has no rule of that name."""
    table = _SEEN["measures"].get("drc.physical")
    if not table:
        return ["No physical DRC case ran in this run.", ""]
    L = ["Physical cases (one sheet through Magic drc(full) and the kit's KLayout deck): fired at the rule "
         "value (inside) and one grid step past it (past); a deck without a rule of that name is named.", "",
         "| case | Magic | KLayout | no such rule in |", "|---|---|---|---|"]
    for case, r in table.items():
        L.append(f"| {case} | {'fired' if r['magic'] else '-'} | {'fired' if r['klayout'] else '-'} | "
                 f"{', '.join(r['missing_in']) or '-'} |")
    return L + [""]


def _gates_report() -> tuple[list[str], list[str]]:
    """reports/gates.md's lines, and what fails the run: a gate lacking a required case, a
    marker naming no gate of GATES or a case of no known form."""
    from acscl.flow_bench import commit
    cases: dict[str, dict[str, list[str]]] = {}
    missing = []
    for nid, marks in _GATE_CASES.items():
        for m in marks:
            if len(m) != 2 or m[0] not in GATES or not CASE.match(str(m[1])):
                missing.append(f"{nid}: gate marker {m!r} names no gate of verdicts.GATES or no known case")
                continue
            cases.setdefault(m[0], {}).setdefault(m[1], []).append(nid)
    L = ["# Verdict gates and their tested cases", "",
         f"Written by the test summary (tests/conftest.py) of a full run of tests/ at {commit()}: every gate "
         "of acscl/verify/verdicts.py's GATES, its limit (tech.py) and where it lives, then each case the tests "
         "mark with @pytest.mark.gate and the outcome of its tests. Required: inside; past for each side and "
         "term; single (one item failing while the rest pass) for each side and term where the gate judges "
         "over items; garbled. A gate lacking one fails the run.", ""]
    for gid, g in GATES.items():
        have = cases.get(gid, {})
        req = required_cases(g)
        lack = [r for r in req if not (r in have or (r == "garbled" and any(c.startswith("garbled") for c in have)))]
        missing += [f"{gid}: no {r} case" for r in lack]
        limit = ", ".join(f"{k} = {v}" for k, v in g.limit.items()) or "-"
        L += [f"## {gid}", "", f"- limit: {limit}", f"- where: {g.where}",
              f"- sides: {', '.join(g.sides) or '-'}; terms: {', '.join(g.terms) or '-'}; items: {', '.join(g.items) or '-'}",
              *([f"- fails when: {g.what}"] if g.what else []),
              f"- required cases: {'all present' if not lack else 'MISSING ' + ', '.join(lack)}", "",
              "| case | required | tests | outcome |", "|---|---|---|---|"]
        order = {k: i for i, k in enumerate(("inside", "past", "single", "garbled", "worst", "physical"))}
        for c in sorted(have, key=lambda c: (order[c.split(":")[0]], c)):
            outs = [_NODES.get(n, "not run") for n in have[c]]
            bad = len(outs) - outs.count("passed")
            L.append(f"| {c} | {'yes' if c in req or (c.startswith('garbled') and 'garbled' in req) else 'no'} | "
                     f"{len(outs)} | {'passed' if not bad else f'{bad} of {len(outs)} not passed'} |")
        L += [f"| {r} | yes | 0 | MISSING |" for r in lack]
        L.append("")
        if gid == "drc":
            L += _physical_cases()
    unknown = [m for m in missing if "gate marker" in m]
    if unknown:
        L += ["## Markers naming no gate", "", *[f"- {m}" for m in unknown], ""]
    return L, missing


def pytest_terminal_summary(terminalreporter):
    """The landing check's summary: cells checked, planted faults and the check that caught each,
    the block, time per stage, and the plain line 'N passed, N failed'. What is not yet built or
    met follows it (`make unmet`, from the measurements this session wrote)."""
    tr = terminalreporter
    recs = _SEEN.get("records")
    if recs:
        from acscl.flow import STAGES
        clean = sum(r["clean"] for r in recs.values())
        tr.write_line(f"cells checked: {len(recs)}, clean: {clean}")
        tr.write_line("cell flow time per stage (cell-seconds):")
        for s in STAGES:
            tr.write_line(f"  {s:<8} {sum((r.get('times') or {}).get(s, 0) for r in recs.values()):8.1f} s")
    if _FAULTS:
        tr.write_line("planted faults:")
        tr.write_line(f"  {'fault':<52} {'check':<40} caught")
        for f in _FAULTS.values():
            st = {True: "yes", False: "NO", None: "not run"}[f["caught"]]
            tr.write_line(f"  {f['name']:<52} {f['check']:<40} {st}")
        n = sum(1 for f in _FAULTS.values() if f["caught"])
        tr.write_line(f"faults planted: {len(_FAULTS)}, caught: {n}")
    block = _SEEN.get("block")
    if block:
        tr.write_line("block: " + ", ".join(f"{k} {v}" for k, v in block.items()))
    tr.write_line("time per test file (s):")
    for k, v in sorted(_FILE_TIME.items()):
        tr.write_line(f"  {k:<36} {v:8.1f}")
    from acscl.flow_bench import PER_CELL_FILES, TARGET_CELLS, project
    tr.write_line(f"tests {sum(_FILE_TIME.values()):.0f} s for {len(library.CELLS)} cells; at {TARGET_CELLS} cells "
                  f"(the files that grow with the library, {len(PER_CELL_FILES)}, scaled): "
                  f"{project(_FILE_TIME, len(library.CELLS)):.0f} s")
    missing = _SEEN.get("gates_missing")
    if missing is not None:
        tr.write_line(f"verdict gates: {len(GATES)}, written to {GATES_MD.relative_to(GATES_MD.parent.parent)}")
        if missing:
            tr.write_line(f"GATES FAIL: {len(missing)} required case(s) missing: " + "; ".join(missing))
    tr.write_line(f"{_OUTCOMES['passed']} passed, {_OUTCOMES['failed']} failed")
