import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from acscl import brief, cells as library
from acscl.flow import check_all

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


_FAULTS: dict[str, dict] = {}   # test id -> fault name, check, caught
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
    """This run's measurements, for `make unmet` and `make release` (build/measured/)."""
    if getattr(session.config, "workerinput", None) is not None or session.config.option.collectonly:
        return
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
    tr.write_line(f"{_OUTCOMES['passed']} passed, {_OUTCOMES['failed']} failed")
