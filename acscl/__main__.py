"""acscl command line: python -m acscl <verb> [cell ...]

verbs: netlist layout drc extract lvs sim   one stage, for the named cells (default: all)
       check CELL                          every stage of one cell, one result row
       all                                 every cell, in parallel over the cores there are, and reports
       compare                             our CMOS cells beside sky130_fd_sc_hd (reports/kit_compare.md)
       devices                             STSCL device facts (reports/stscl_devices.md)
       stscl-report                        STSCL swing, delay vs tau, power, gain, 8-stage chain (reports/stscl_cells.md)
       mismatch                            STSCL cells under device mismatch, Monte Carlo (reports/stscl_mismatch.md)
       views                               LEF, Verilog, SPICE and datasheets of the clean cells under lib/
       list                                the cells
       kitxor [cell ...]                   no cell of ours equals a kit cell: XOR search (reports/kitxor.md)
       liberty [corner ...]                lib/*.lib from our ngspice runs on the extracted netlists (all corners)
       bench-char [corner ...]             Liberty characterization timed, tables against off-grid simulation (reports/char.md)
       size CELL [--budget N --seed S --write] the sizing loop of one cell (reports/sizing/<cell>.md)
       bench-size [CELL]                   the sizing loop timed from an empty cache (reports/sizing/bench.md)
       size-unit [--budget N --write]      the STSCL unit: loads, tail and V_SW (reports/sizing/unit.md)
       block                               the routed block: both adders and every cell (reports/block.md)
       bench-flow                          the cell flow timed from an empty build: stages, tool starts, cost per cell (reports/time.md)
"""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells as library
from .flow import BUILD, STAGES, StageError, check, check_all, run_stage
from .verify.tools import ToolError, require_kit


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def _row(r: dict) -> str:
    st = "clean" if r["clean"] else f"NOT CLEAN ({r.get('error', {}).get('stage', '') or 'checks'}: " \
        f"{r.get('error', {}).get('message', '') or '; '.join(r.get('drc_failures', [])) or r.get('lvs')})"
    return (f"{r['name']:<26} sites={r.get('width_sites', '-'):<3} ap={r.get('access_points', {})} "
            f"drc(magic)={r.get('magic_drc_errors', {})} drc(klayout)={r.get('klayout_drc_errors', {})} "
            f"lvs={r.get('lvs', '-')} sim={ {k: v['pass'] for k, v in (r.get('sim') or {}).items()} } {st}")


def run_all(names: list[str], build_dir: Path, reports: Path | None, wall: dict) -> tuple[int, list[dict]]:
    """Every cell through the flow, then OpenROAD's pin access; wall seconds of each go into wall."""
    from .report import write
    t0 = time.time()
    n = workers()
    print(f"acscl: {len(names)} cells on {n} workers", flush=True)
    with ProcessPoolExecutor(max_workers=n) as ex:
        recs, phases = check_all(names, build_dir, ex, n, progress=say,
                                 on_record=lambda r, i: say(f"[{i}/{len(names)}] {_row(r)}"))
    wall.update({"cell layouts": phases["layouts"], "cell DRC": phases["drc"], "cell checks": phases["checks"]})
    from . import brief
    brief.save("records", {"run": "make", "records": {r["name"]: r for r in recs}})
    # pin access of every cell with signal pins; a cell whose layout failed is not clean already
    signal = [r["name"] for r in recs if r.get("access_points")]
    pa, pa_error = {}, None
    t1 = time.time()
    if signal:
        from .flow import library_pin_access
        from .report import pin_access
        print(f"acscl: OpenROAD pin access on {len(signal)} cells ...", flush=True)
        try:
            pa = library_pin_access(signal, build_dir)
            disagree = [f"{c}/{p}" for c, v in pa.items() for p, r in v.items() if not r["agree"]]
            print(f"acscl: OpenROAD pin access on {len(signal)} cells: {len(disagree)} pin(s) disagree "
                  + (", ".join(disagree) if disagree else ""), flush=True)
            if disagree:
                pa_error = f"OpenROAD pin access disagrees with our count on {', '.join(disagree)}"
        except ToolError as e:
            pa_error = f"OpenROAD pin access failed: {e}"
    wall["pin access"] = time.time() - t1
    if reports:
        write(recs, reports)
        if pa:
            pin_access(pa, reports)
    bad = [r["name"] for r in recs if not r["clean"]]
    print(f"acscl: {len(recs) - len(bad)} of {len(recs)} cells clean in {time.time() - t0:.0f} s", flush=True)
    rc = 0
    if bad:
        print("acscl: not clean: " + ", ".join(sorted(bad)), file=sys.stderr)
        rc = 1
    if pa_error:
        print(f"acscl: {pa_error}", file=sys.stderr)
        rc = 1
    return rc, recs


def say(msg: str) -> None:
    print(msg, flush=True)


def make_all(names: list[str]) -> int:
    """`make`: the cells, their pin access, the device facts, the STSCL report and the kit comparison
    when its specs changed; every stage's wall clock into reports/time.md."""
    from .char import compare, devices, stscl_report
    from .report import write_times
    reports, wall, t0 = Path("reports"), {}, time.time()
    rc, recs = run_all(names, BUILD, reports, wall)
    t = time.time()
    say(f"acscl: wrote {devices.run_all(reports, BUILD, progress=say, command='make')}")
    wall["device facts"] = time.time() - t
    t = time.time()
    say(f"acscl: wrote {stscl_report.run(reports, BUILD, progress=say, command='make')}")
    wall["STSCL report"] = time.time() - t
    if compare.current_hash(reports / "kit_compare.md") != compare.spec_hash():
        say("acscl: specs changed since reports/kit_compare.md: regenerating it")
        t = time.time()
        compare.run(reports, BUILD, progress=say)
        wall["kit comparison"] = time.time() - t
    else:
        wall["kit comparison"] = None   # its report is current: not rerun
    wall["total"] = time.time() - t0
    write_times(recs, wall, workers(), reports)
    return rc


def main(argv: list[str]) -> int:
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    if argv[0] != "list":
        try:
            require_kit()
        except ToolError as e:
            print(f"acscl: {e}", file=sys.stderr)
            return 2
    if argv[0] == "block":
        from .block import report as block_report, run as block_run
        rec = block_run(BUILD, progress=say)
        print(f"acscl: wrote {block_report.write(rec, Path('reports'))}")
        return 0 if rec["clean"] else 1
    if argv[0] == "size-unit":
        from .size import unit
        return unit.main(argv[1:], BUILD)
    if argv[0] in ("size", "bench-size"):
        from .size import cli
        return (cli.size if argv[0] == "size" else cli.bench)(argv[1:], BUILD)
    if argv[0] == "bench-flow":
        from . import flow_bench
        print(f"acscl: wrote {flow_bench.main(BUILD, Path('reports'), progress=say)}")
        return 0
    if argv[0] in ("liberty", "bench-char"):
        from .char.liberty import cli as liberty_cli
        return liberty_cli(argv)
    verb, names = argv[0], argv[1:] or list(library.CELLS)
    for n in names:
        if n not in library.CELLS:
            print(f"acscl: no cell named {n!r}", file=sys.stderr)
            return 2
    if verb == "list":
        print("\n".join(library.CELLS))
        return 0
    if verb == "kitxor":
        from .verify import kitxor
        return kitxor.main(names, BUILD, Path("reports"), workers())
    if verb == "all":
        return make_all(names)
    if verb == "views":
        from .views import library as views
        t0 = time.time()
        with ProcessPoolExecutor(max_workers=workers()) as ex:
            written = views.run(BUILD, ex)
        print(f"acscl: wrote {len(written)} view files under lib/ in {time.time() - t0:.0f} s")
        return 0
    if verb == "stscl-report":
        from .char import stscl_report
        print(f"acscl: wrote {stscl_report.run(Path('reports'), BUILD, progress=say)}")
        return 0
    if verb == "mismatch":
        from .char import mismatch
        print(f"acscl: wrote {mismatch.run(Path('reports'), BUILD, progress=say)}")
        return 0
    if verb == "devices":
        from .char import devices
        print(f"acscl: wrote {devices.run_all(Path('reports'), BUILD, progress=say)}")
        return 0
    if verb == "compare":
        from .char import compare
        t0 = time.time()
        p = compare.run(Path("reports"), BUILD, progress=say)
        print(f"acscl: wrote {p} in {time.time() - t0:.0f} s")
        return 0
    if verb == "check":
        if len(argv) != 2:
            print("acscl: check takes one cell", file=sys.stderr)
            return 2
        style = library.CELLS[names[0]].style
        for other in (c.name for c in library.CELLS.values() if c.style == style):
            run_stage("layout", other, BUILD)
        r = check(names[0], BUILD, progress=say)
        print(_row(r))
        return 0 if r["clean"] else 1
    if verb in STAGES:
        rc = 0
        for n in names:
            try:
                res = run_stage(verb, n, BUILD)
                print(f"{n} {verb} done ({res['seconds']:.1f} s)")
            except StageError as e:
                print(f"acscl: {e}", file=sys.stderr)
                rc = 1
        return rc
    print(f"acscl: unknown verb {verb!r}\n{__doc__}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
