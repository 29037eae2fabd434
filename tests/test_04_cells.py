"""Every cell of the library, from spec to checked layout: DRC in all contexts, LVS, simulation."""
import pytest

from acscl import cells as library

NAMES = list(library.CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_flow_ran(records, name):
    r = records[name]
    assert "error" not in r, r.get("error")


def _signal_pins(name):
    spec = library.get(name)
    return set(spec.inputs) | set(spec.outputs)


@pytest.mark.parametrize("name", NAMES)
def test_pins_have_two_access_points(records, name):
    pins = _signal_pins(name)
    got = records[name].get("access_points")
    if pins:
        assert got is not None, f"{name}: no access-point count in its record (layout stage did not finish)"
        assert set(got) == pins, f"{name}: access points counted for {sorted(got)}, pins are {sorted(pins)}"
    for pin, n in (got or {}).items():
        assert n >= 2, (pin, n)


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean_in_every_context(records, name):
    r = records[name]
    assert r.get("drc_clean"), r.get("drc_failures")
    for deck in ("magic_drc_errors", "klayout_drc_errors"):
        assert r[deck]["taps"] == 0 and r[deck]["array"] == 0


@pytest.mark.parametrize("name", NAMES)
def test_lvs_matches_the_schematic(records, name):
    assert records[name].get("lvs") == "match"


@pytest.mark.parametrize("name", NAMES)
def test_simulation_passes_every_corner(records, name):
    r = records[name]
    assert r.get("sim") and all(v["pass"] for v in r["sim"].values()), r.get("sim")


def test_report_is_written(records, tmp_path):
    from acscl.report import write, write_times
    write(list(records.values()), tmp_path)
    text = (tmp_path / "cells.md").read_text()
    assert all(n in text for n in NAMES)
    wall = {"cell layouts": 10.0, "cell checks": 20.0, "kit comparison": None, "total": 30.0}
    write_times(list(records.values()), wall, 2, tmp_path)
    times = (tmp_path / "time.md").read_text()
    assert "| cell checks | 20 |" in times and "not rerun" in times and "**30**" in times and "on 2 worker(s)" in times


def test_openroad_pin_access_agrees_with_our_count(records, build_dir):
    from acscl.flow import library_pin_access
    names = [n for n in records if _signal_pins(n)]
    res = library_pin_access(names, build_dir)
    assert set(res) == set(names), f"no OpenROAD pin access for {sorted(set(names) - set(res))}"
    bad = {f"{c}/{p}": r for c, v in res.items() for p, r in v.items() if not r["agree"]}
    assert not bad, bad


def test_stscl_buffer_chain_restores_levels_with_gain(records, build_dir):
    from acscl.char.stscl_report import bench
    from acscl.corners import corners
    r = bench("acscl_scl__buf_1", corners("stscl")[0].name, str(build_dir))
    assert r["swing_ok"] and r["chain_ok"] and r["gain"] > 1, r


def test_stscl_report_jobs_given_the_shared_bias_and_fit_run_the_same_decks(records, build_dir):
    # the report extracts the bias cell once and fits n once per corner (prepare); a job given
    # them writes the decks, and reads included files, that a job making its own does, and so
    # measures the same
    import math
    import re
    import shutil
    from concurrent.futures import ThreadPoolExecutor
    from pathlib import Path
    from acscl.char.stscl_report import bench, prepare
    from acscl.flow import cell_dir
    from acscl.corners import corners
    name, corner = "acscl_scl__buf_1", corners("stscl")[-1].name
    wd = cell_dir(name, build_dir) / "stscl_report" / corner

    def job(*shared):
        shutil.rmtree(wd, ignore_errors=True)
        r = bench(name, corner, str(build_dir), *shared)
        decks = {f: (wd / f).read_text() for f in ("report.cir", "gain.cir")}
        files = {p: Path(p).read_text() for d in decks.values() for p in re.findall(r'^\.include "(.*)"', d, re.M)}
        return r, decks, files

    own, own_decks, own_files = job()
    with ThreadPoolExecutor(max_workers=2) as ex:
        bias, n = prepare(build_dir, ex)
    shared, decks, files = job(bias, n[corner])
    assert decks == own_decks
    assert files == own_files and len(files) == 3   # the buffer (DUT and loads), the bias cell, the decap
    assert shared["floor"] == own["floor"]
    bad = {k: (own[k], v) for k, v in shared.items()
           if isinstance(v, float) and not math.isclose(v, own[k], rel_tol=1e-6)}
    assert not bad, bad
