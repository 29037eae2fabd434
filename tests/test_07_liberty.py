"""Liberty views (lib/*.lib): liberty-parser and OpenSTA read every file, and OpenSTA takes the
state groups (`when`) where the side inputs are constant and the unconditional (slowest) group
where they are not; the committed files equal ones regenerated from this run's extractions
(REGEN below, within tech.LIBERTY's tolerance); every arc of every timed cell, driven by a library
cell at off-grid slews and loads, lands within tech.LIBERTY.driven_max_error of its table at every
corner; every file's pin limits, CMOS leakage rule and timing senses hold (verify/libcheck.py);
aoi22_1's tables are its slowest state's simulation. Planted faults: a halved delay, the
characterizer taking the fastest state, and the ten Liberty faults of a planted-fault draw
(DRAW), each on a copy, each caught by the check it names.

Time: the `records` fixture's extractions are reused; regeneration covers REGEN (the whole library
takes minutes per corner: `make bench-char` measures it), and the driven check runs one ngspice
process per cell and corner."""
import importlib.util
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from acscl import cells as library
from acscl.char import liberty as L
from acscl.char import nldm
from acscl.verify.tools import ToolError
from acscl.tech import LIBERTY
from acscl.corners import CORNERS
from acscl.verify import libcheck
from acscl.verify import verdicts as V

LIB = Path(__file__).resolve().parent.parent / "lib"
CORNER_NAMES = L.default_corners()
FILES = {c: LIB / f"{L.lib_name(CORNERS[c])}.lib" for c in CORNER_NAMES}
EPS = 1e-3   # a step either side of a limit, relative (the files write six digits: 5e-6)

# Regenerated at every corner of its style: a cell of each function kind. CMOS: inverter (inv_1),
# two-stage buffer (buf_2), NAND (nand2_1), NOR (nor2_1), staged AND (and2_1), AOI compound with a
# three-state input (aoi21_1), tie (conb_1). STSCL: buffer (buf_1), series-gated AND (and2_1),
# compound AO with a three-state input (ao21_1), decision-diagram mux (mux2_1), both converters
# (fromcmos_1, tocmos_1). At its corner, each cell of a DRAW fault below that the regeneration
# must catch, and aoi22_1 (AOI22 below: its tables against each state's simulation).
REGEN_KINDS = {"cmos": ["inv_1", "buf_2", "nand2_1", "nor2_1", "and2_1", "aoi21_1", "conb_1"],
               "stscl": ["buf_1", "and2_1", "ao21_1", "mux2_1", "fromcmos_1", "tocmos_1"]}


def _full(style: str, short: str) -> str:
    return f"{L.STYLE_PREFIX[style]}__{short}"


def _timed_cells(path):
    return sorted({c for c, _, _ in L.read_tables(path)})


def _block(text: str, cell: str) -> str:
    return L.blocks(text)[cell]


def _replace_block(text: str, cell: str, new: str) -> str:
    old = _block(text, cell)
    assert text.count(old) == 1
    return text.replace(old, new)


def _groups(blk: str, name: str) -> list[tuple[int, int]]:
    """(start, end) of each `name (...) {...}` group in a cell block, braces balanced."""
    out = []
    for m in re.finditer(rf"\b{name} \([^)]*\) \{{", blk):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(blk[i], 0)
            i += 1
        out.append((m.start(), i))
    return out


def _scale_values(group: str, k: float) -> str:
    """Every number of each `values (...)` statement of the text times k."""
    def sc(m):
        return "values (" + L._NUM.sub(lambda n: f"{float(n.group()) * k:.6g}", m.group(1)) + ") ;"
    return re.sub(r"values \((.*?)\) ;", sc, group, flags=re.S)


# ------------------------------------------------------------------ read
def test_every_corner_has_a_committed_file():
    missing = [str(p.name) for p in FILES.values() if not p.exists()]
    assert not missing, f"missing Liberty files (run `make liberty`): {missing}"


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_parser_reads(corner, records):
    from liberty.parser import parse_liberty
    lib = parse_liberty(FILES[corner].read_text())
    names = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
    style = CORNERS[corner].style
    every = {n for n, s in library.CELLS.items() if s.style == style}
    assert every <= names, f"cells missing from {FILES[corner].name}: {sorted(every - names)}"
    dirty = sorted(n for n in names if not records[n]["clean"])
    assert not dirty, f"{FILES[corner].name} holds cells not clean in this run: {dirty}"
    for c in lib.get_groups("cell"):
        spec = library.get(str(c.args[0]).strip('"'))
        pg = {str(p.args[0]).strip('"') for p in c.get_groups("pg_pin")}
        assert pg == set(spec.power), f"{spec.name}: pg_pins {pg} vs {spec.power}"
        if spec.kind == "logic":
            for p in c.get_groups("pin"):
                if str(p["direction"]) == "output":
                    assert p.get_groups("timing"), f"{spec.name}/{p.args[0]}: no timing arcs"
                    assert len(p.get_groups("timing")[0].get_group("cell_rise").get_array("index_1").ravel()) >= 5


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_times_every_cell(corner, tmp_path):
    r = L.sta_check(FILES[corner], tmp_path)
    assert r["arrival"], f"{corner}: no path reported\n{r['log'][-2000:]}"
    untimed = [t for t, a in r["arrival"].items() if a is None or a <= 0]
    assert not untimed, f"{corner}: no positive arrival through {untimed}"
    bias = [w for w in r["warnings"] if re.search(r"\bVB[NP]\b", w)]
    assert not bias, f"{corner}: OpenSTA reports the bias pins: {bias}"
    assert not r["warnings"], f"{corner}: OpenSTA warnings: {r['warnings'][:10]}"
    cells = {t.split("/")[0] for t in r["arrival"]}
    assert len(cells) == len(_timed_cells(FILES[corner])), f"{corner}: not every timed cell has a path"


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_0v65_10nA"])
def test_opensta_takes_the_state_group_under_constants_and_the_slowest_without(corner, tmp_path):
    """aoi22_1 / ao22_1's B1 arc: with no constants OpenSTA's delay is the unconditional
    (slowest) table's; with A1, A2 and B2 set by set_case_analysis to one sensitizing state it
    is that state's own `when` table, and differs between states."""
    from acscl.verify.tools import run
    from liberty.parser import parse_liberty
    cell = _full(CORNERS[corner].style, "aoi22_1" if CORNERS[corner].style == "cmos" else "ao22_1")
    spec = library.get(cell)
    out = spec.outputs[0]
    lib = parse_liberty(FILES[corner].read_text())
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell)
    pin = next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == out)
    groups = [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == "B1"]
    whens = [str(t["when"]).strip('"') for t in groups if any(a.name == "when" for a in t.attributes)]
    assert len(whens) == 3, f"{cell}: B1 has state groups {whens}"
    # a grid point of the tables (the middle slew and load): there the unconditional table is the
    # largest of the states' by construction, with no interpolation between
    g = groups[0].get_groups("cell_rise")[0]
    slew, load = (float(np.array(g.get_array(f"index_{k}")).ravel()[2]) for k in (1, 2))
    # a port per pin; a pair's _N pin is a port of its own, held at the opposite constant
    ports = [p for p in spec.inputs] + list(spec.outputs)
    v = ("module top (" + ", ".join(f"p_{p}" for p in ports) + ");\n" + "".join(
        f"  {'input' if p in spec.inputs else 'output'} p_{p};\n" for p in ports)
        + f"  {cell} u (" + ", ".join(f".{p}(p_{p})" for p in ports) + ");\nendmodule\n")
    (tmp_path / "top.v").write_text(v)
    tcl = [f"read_liberty {FILES[corner]}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 1e7", "set_input_delay 0 -clock clk [all_inputs]",
           "set_output_delay 0 -clock clk [all_outputs]", f"set_input_transition {slew:.6g} [all_inputs]",
           f"set_load {load:.6g} [get_ports p_{out}]", "puts \"CASE none\"",
           f"report_checks -from p_B1 -to p_{out} -digits 6 -format end"]
    for w in whens:
        vals = {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in w.split("&")}
        tcl.append(f"puts \"CASE {w}\"")
        for p, x in vals.items():
            tcl.append(f"set_case_analysis {x} p_{p}")
            if f"{p}_N" in spec.inputs:
                tcl.append(f"set_case_analysis {1 - x} p_{p}_N")
        tcl.append(f"report_checks -from p_B1 -to p_{out} -digits 6 -format end")
        tcl += [f"unset_case_analysis p_{p}" for p in vals] + [
            f"unset_case_analysis p_{p}_N" for p in vals if f"{p}_N" in spec.inputs]
    (tmp_path / "sta.tcl").write_text("\n".join(tcl) + "\n")
    text = run(["sta", "-no_init", "-exit", "sta.tcl"], tmp_path, tmp_path / "tools.log").stdout
    got = {}
    for blk in text.split("CASE ")[1:]:
        m = re.search(rf"p_{out} \(output\)\s+\S+\s+([-0-9.]+)", blk)
        assert m, f"{corner}: no arrival for case {blk.split()[0]}\n{blk[:800]}"
        got[blk.split()[0]] = float(m.group(1))
    assert len(got) == 4, got
    assert got["none"] == pytest.approx(max(got[w] for w in whens), rel=1e-4), got
    assert len({round(got[w], 6) for w in whens}) > 1, f"{corner}: every state group gave one delay: {got}"


# ------------------------------------------------------------------ regeneration
def _regen_plan() -> dict[str, list[str]]:
    plan = {c: [_full(CORNERS[c].style, n) for n in REGEN_KINDS[CORNERS[c].style]] for c in CORNER_NAMES}
    extra = [(corner, cell) for _, corner, cell, _, check in (d.values for d in DRAW) if check == "regen"]
    for corner, cell in extra + [AOI22]:
        if cell not in plan[corner]:
            plan[corner].append(cell)
    return plan


@pytest.fixture(scope="module")
def regenerated(records, build_dir):
    """Each corner's REGEN cells characterized again from this run's extractions; the files and
    the characterization results."""
    out, results = Path(build_dir) / "lib_regen", {}
    for corner, names in _regen_plan().items():
        dirty = [n for n in names if not records[n]["clean"]]
        assert not dirty, f"cells the regeneration compares are not clean in this run: {dirty}"
        r = L.generate([corner], Path(build_dir), out, only=names, progress=lambda m: None)
        assert not r["left_out"], r["left_out"]
        results.update(r["results"])
    return out, results


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_equals_regenerated(corner, regenerated):
    new = L.blocks((regenerated[0] / FILES[corner].name).read_text())
    old = L.blocks(FILES[corner].read_text())
    bad = L.compare_text(old[""].split("*/", 1)[1], new[""].split("*/", 1)[1])
    assert set(new) - {""} == set(_regen_plan()[corner]), "the regenerated file holds other cells than REGEN"
    for cell in [c for c in new if c]:
        assert cell in old, f"{cell} missing from the committed {FILES[corner].name}"
        bad += L.compare_text(old[cell], new[cell])
    assert not bad, f"{FILES[corner].name} differs from a regeneration beyond {L.REGEN_TOLERANCE}: " + "; ".join(bad[:8])


# the gate's own cases on planted statements: |a - b| <= rel max(|a|, |b|) + abs (largest |value|)
_REL, _ABS = LIBERTY.regen_rel, LIBERTY.regen_abs


def _rel_b(a: float, side: str, f: float) -> float:
    """A regenerated number f times as far from the committed a as the tolerance allows, below
    it (side high: the committed one above) or above it (side low), in a one-number statement."""
    r = f * (_REL + _ABS)
    return a * (1 - r) if side == "high" else a / (1 - r)


def _abs_edge(big: float) -> float:
    """The farthest a zero may move in a statement whose largest |value| is big (a below it)."""
    return _ABS * big / (1 - _REL)


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.gate("liberty.regen", "inside")
def test_regen_a_number_just_inside_the_tolerance_passes(side):
    a = 2.5
    b = _rel_b(a, side, 1 - EPS)
    assert L.compare_text(f"cell_rise : {a:.9g} ;", f"cell_rise : {b:.9g} ;") == []
    z = _abs_edge(4.0) * (1 - EPS)
    assert L.compare_text(f"values ( \"{0.0:g}, 4\" ) ;", f"values ( \"{z if side == 'low' else -z:.9g}, 4\" ) ;") == []


@pytest.mark.parametrize("side, term", [pytest.param(s, t, marks=pytest.mark.gate("liberty.regen", f"past:{s}:{t}"),
                                                     id=f"{s}-{t}") for s in ("high", "low") for t in ("rel", "abs")])
def test_regen_a_number_one_step_past_the_tolerance_fails(side, term):
    """Committed (a) above the regenerated (b): high; below: low."""
    if term == "rel":
        a = 2.5
        b = _rel_b(a, side, 1 + EPS)
        sa, sb = f"cell_rise : {a:.9g} ;", f"cell_rise : {b:.9g} ;"
    else:
        z = _abs_edge(4.0) * (1 + EPS)
        sa, sb = f"values ( \"{z if side == 'high' else -z:.9g}, 4\" ) ;", "values ( \"0, 4\" ) ;"
    assert L.compare_text(sa, sb), (sa, sb)


@pytest.mark.parametrize("side, term", [pytest.param(s, t, marks=pytest.mark.gate("liberty.regen", f"single:{s}:{t}"),
                                                     id=f"{s}-{t}") for s in ("high", "low") for t in ("rel", "abs")])
def test_regen_one_statement_of_many_past_fails_and_is_named(side, term):
    base = [f"cell ({n}) {{ area : {k + 1.5:g} ; values ( \"0, 4\" ) ;" for k, n in enumerate(("c_a", "c_b", "c_c"))]
    bad = list(base)
    if term == "rel":
        a = 2.5   # c_b's area is 2.5
        b = _rel_b(a, side, 1 + EPS)
        bad[1] = bad[1].replace("area : 2.5 ;", f"area : {b:.9g} ;")
    else:
        z = _abs_edge(4.0) * (1 + EPS)
        bad[1] = bad[1].replace("\"0, 4\"", f"\"{-z if side == 'high' else z:.9g}, 4\"")
    diff = L.compare_text(" ".join(base), " ".join(bad))
    assert len(diff) == 1 and diff[0].startswith("c_b:"), diff


@pytest.mark.parametrize("garble", [pytest.param(g, marks=pytest.mark.gate("liberty.regen", f"garbled:{g}"), id=g)
                                    for g in ("statement missing", "words differ", "empty")])
def test_regen_a_garbled_regeneration_fails(garble):
    a = "cell (c_a) { area : 1.5 ; timing_sense : positive_unate ; values ( \"1, 2\" ) ;"
    b = {"statement missing": a.replace(" area : 1.5 ;", ""),
         "words differ": a.replace("positive_unate", "negative_unate"), "empty": ""}[garble]
    assert L.compare_text(a, b)


# ------------------------------------------------------------------ the slowest state
def _copy(pin, side, slew, load, delays, q_in=1e-15):
    """A planted measurement of one copy: delays = (rise output delay, fall output delay)."""
    arc = nldm.Arc(pin, side)
    edge = {"in_slew": slew, "in_swing": 1.8, "energy": 1e-15, "q_in": q_in, "i_static": 0.0}
    return {"arc": arc, "slew": slew, "load": load, "driven": False, "point": 0,
            "rise": {**edge, "Y": {"dir": "fall", "delay": delays[0], "slew": 2 * delays[0]}},
            "fall": {**edge, "Y": {"dir": "rise", "delay": delays[1], "slew": 2 * delays[1]}}}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_takes_the_largest_delay_in_either_order(order):
    fast = {"state": "B", "delay": 1e-10, "slew": 5e-11, "energy": 3e-15}
    slow = {"state": "!B", "delay": 2e-10, "slew": 4e-11, "energy": 1e-15}
    assert L.slowest([fast, slow] if order == 0 else [slow, fast]) is slow


@pytest.mark.parametrize("order", [0, 1])
def test_tables_hold_the_slowest_state_per_point_in_either_order(order, tmp_path):
    """Two sensitizing states of A (B = 0 and B = 1, planted on an inverter-like function): B = 0
    slower on the output's fall, B = 1 slower on its rise; each table entry is the slower one's,
    whichever order the copies come in, and each state keeps its own group."""
    spec = library.get("acscl_cmos__nor2_1")
    rows = [({"A": a, "B": b}, {"Y": str(int(not a))}) for a in (0, 1) for b in (0, 1)]
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    copies = []
    for s in slews:
        for c in loads:
            copies += [_copy("A", {"B": 0}, s, c, (3e-10, 1e-10), 1.8e-15),
                       _copy("A", {"B": 1}, s, c, (2e-10, 4e-10), 3.6e-15)]
    res = {"slews": slews, "loads": loads, "copies": copies if order == 0 else copies[::-1]}
    got = L.tables(spec, CORNERS["tt_025C_1v80"], res, rows)
    t = got["arcs"][("A", "Y")]
    # the pin's capacitance: the larger state's charge over its swing (3.6 fC / 1.8 V), in pF
    assert got["cap"]["A"] == pytest.approx((2e-3, 2e-3))
    assert np.allclose(t["cell_fall"], 0.3) and np.allclose(t["cell_rise"], 0.4)
    assert np.allclose(t["fall_transition"], 0.6) and np.allclose(t["rise_transition"], 0.8)
    assert np.allclose(t["states"]["!B"]["cell_rise"], 0.1) and np.allclose(t["states"]["B"]["cell_fall"], 0.2)


def _state_tables(res: dict, pin: str, out: str) -> dict[str, dict[str, np.ndarray]]:
    """From the characterization's own copies: per sensitizing state of the pin (its side
    values) the delay table of each output edge, in s, on the grid; computed here, not by the
    writer."""
    ns, nl = len(res["slews"]), len(res["loads"])
    per = {}
    for cp in res["copies"]:
        if cp["arc"].pin != pin:
            continue
        st = tuple(sorted(cp["arc"].side.items()))
        i, j = res["slews"].index(cp["slew"]), res["loads"].index(cp["load"])
        for e in ("rise", "fall"):
            m = cp[e].get(out)
            if isinstance(m, dict):
                per.setdefault(st, {}).setdefault(f"cell_{m['dir']}", np.full((ns, nl), np.nan))[i, j] = m["delay"]
    return per


def _table_against_slowest(lib_text: str, res: dict, cell: str) -> list[str]:
    """Each delay table of the cell in lib_text against the largest over the sensitizing states
    of the simulated delays, within the regeneration tolerance."""
    tabs = {k: v for k, v in L.read_tables_text(lib_text).items() if k[0] == cell}
    bad = []
    for (_, pin, out), t in tabs.items():
        per = _state_tables(res, pin, out)
        for kind in ("cell_rise", "cell_fall"):
            slowest = np.max([p[kind] for p in per.values()], axis=0)
            lib = t[kind][2]
            tol = L.REGEN_TOLERANCE["rel"] * np.maximum(abs(lib), abs(slowest)) + L.REGEN_TOLERANCE["abs"] * abs(slowest).max()
            if np.any(abs(lib - slowest) > tol):
                bad.append(f"{pin}->{out} {kind}: largest off {np.max(abs(lib - slowest) / slowest):.1%}")
    return bad


AOI22 = ("tt_025C_1v80", "acscl_cmos__aoi22_1")


def test_aoi22_tables_are_its_slowest_states_simulation(regenerated):
    corner, cell = AOI22
    res = regenerated[1][(cell, corner)]
    assert _table_against_slowest(FILES[corner].read_text(), res, cell) == []
    # the states differ: the first state's delay is off the slowest by more than the tolerance
    per = _state_tables(res, "A1", "Y")
    first = per[min(per)]["cell_rise"]
    slowest = np.max([p["cell_rise"] for p in per.values()], axis=0)
    assert np.max(slowest / first) > 1 + 2 * L.REGEN_TOLERANCE["rel"], "aoi22_1's A1 states do not differ"


def _planted_characterizer(tmp_path: Path, edit) -> object:
    """A copy of acscl/char/liberty.py with `edit` applied, loaded as a module of acscl.char."""
    src = Path(L.__file__).read_text()
    bad = edit(src)
    assert bad != src
    p = tmp_path / "liberty_planted.py"
    p.write_text(bad)
    spec = importlib.util.spec_from_file_location("acscl.char.liberty_planted", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _fastest_state(src: str) -> str:
    """Deliberate test bug: slowest() takes the smallest delay, so each table holds the fastest
    sensitizing state."""
    return src.replace('return max(cands, key=lambda m: m["delay"])', 'return min(cands, key=lambda m: m["delay"])')


@pytest.mark.fault("Liberty: the characterizer takes the fastest sensitizing state",
                   "aoi22_1's tables against its slowest state's simulation")
def test_planted_fastest_state_is_caught(regenerated, tmp_path):
    corner, cell = AOI22
    res = regenerated[1][(cell, corner)]
    mod = _planted_characterizer(tmp_path, _fastest_state)
    spec, c = library.get(cell), CORNERS[corner]
    rows = mod.truth(spec, tmp_path / "truth")
    text = mod.library_text(c, [(spec, 1.0, res, rows)])
    bad = _table_against_slowest(text, res, cell)
    assert bad, "tables of the fastest state passed against the slowest state's simulation"


# ------------------------------------------------------------------ the driven check
def _driven(args):
    corner, build_dir, name = args
    return corner, [L.characterize_shared(name, corner, build_dir, "driven", str(Path(build_dir) / "lib_driven" / corner / name))]


def _function_arcs(name: str, d: Path) -> list[str]:
    """input -> output for every logical input an output depends on, from the Verilog model's
    truth table (not from the characterizer's arc list)."""
    spec = library.get(name)
    rows = L.truth(spec, d)
    out = set()
    for v, o in rows:
        for p in v:
            flip = next(oo for vv, oo in rows if vv == {**v, p: 1 - v[p]})
            out |= {f"{p}->{x}" for x in spec.outputs if flip[x] != o[x]}
    return sorted(out)


@pytest.fixture(scope="module")
def driven(records, build_dir):
    """Every arc (every sensitizing state of every input) of every timed cell driven by a library
    cell at CHECK's cases: a job per cell and corner, its shares of arcs (liberty.shares) one
    ngspice run each (a run loads its corner's models in a fraction of a second; one run of every
    cell of a corner took five times as long, all its benches stepping on every one's time
    points)."""
    jobs = []
    for c in CORNER_NAMES:
        names = _timed_cells(FILES[c])
        dirty = [n for n in names if not records[n]["clean"]]
        assert not dirty, f"{FILES[c].name} times cells that are not clean in this run: {dirty}"
        jobs += [(c, str(build_dir), n) for n in names]
    res = {c: [] for c in CORNER_NAMES}
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        for c, r in ex.map(_driven, jobs):
            res[c] += r
    arcs = {n: _function_arcs(n, Path(build_dir) / "lib_driven" / "truth" / n)
            for n in {r["cell"] for v in res.values() for r in v}}
    return res, arcs


def _verdict_rows(result: dict, tabs: dict) -> list[dict]:
    return [{k: x[k] for k in ("arc", "table", "case", "sim", "lib")}
            for x in L.offgrid_errors(result, tabs, True) if x["table"] in V.DELAYS]


def _judge(results: list, arcs: dict, tabs: dict, corner: str) -> dict[str, tuple]:
    return {r["cell"]: V.liberty_driven(r["cell"], corner, arcs[r["cell"]], _verdict_rows(r, tabs)) for r in results}


def test_every_arc_of_every_timed_cell_is_driven(driven, measure):
    res, arcs = driven
    missing = {}
    for c in CORNER_NAMES:
        got = {r["cell"]: sorted({x["arc"] for x in L.offgrid_errors(r, {}, True)}) for r in res[c]}
        missing[c] = {n: sorted(set(arcs[n]) - set(got.get(n, []))) for n in _timed_cells(FILES[c])}
    # brief.toml's check.liberty.every_arc: per corner, per cell, the arcs of its function not driven
    measure("liberty.driven", missing)
    lack = [f"{n}@{c}: {a}" for c, v in missing.items() for n, a in v.items() if a]
    assert not lack, lack


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.gate("liberty.driven", "inside")
def test_driven_arc_matches_table(corner, driven):
    res, arcs = driven
    tabs = L.read_tables(FILES[corner])
    verdicts = _judge(res[corner], arcs, tabs, corner)
    assert set(verdicts) == set(_timed_cells(FILES[corner])), f"{corner}: cells without a driven verdict"
    outside = [x["cell"] for r in res[corner] for x in L.offgrid_errors(r, tabs, True) if x["inside"] is False]
    assert not outside, f"{corner}: the driven slew fell outside the table for {sorted(set(outside))}"
    bad = {n: v[1] for n, v in verdicts.items() if not v[0]}
    assert not bad, f"{corner}: beyond {LIBERTY.driven_max_error:.0%}: {bad}"


def _scaled(tabs: dict, cell: str, k: float, arc: str | None = None, kind: str | None = None) -> dict:
    """tabs with the cell's delay tables (or one arc's, or one edge's) times k."""
    out = dict(tabs)
    for key, t in tabs.items():
        if key[0] == cell and (arc is None or f"{key[1]}->{key[2]}" == arc):
            out[key] = {n: (v[0], v[1], v[2] * k) if n in V.DELAYS and kind in (None, n) else v for n, v in t.items()}
    return out


def _errors(result: dict, tabs: dict) -> list[float]:
    return [(x["lib"] - x["sim"]) / x["sim"] for x in _verdict_rows(result, tabs)]


# a CMOS and an STSCL cell, each with several arcs
DRIVEN_CASES = [("tt_025C_1v80", "acscl_cmos__aoi21_1"), ("tt_025C_0v65_10nA", "acscl_scl__ao21_1")]


def _k(errs: list[float], side: str, past: bool) -> float:
    """The factor that puts the worst error of the side one step past the limit (or inside it)."""
    lim = LIBERTY.driven_max_error * ((1 + EPS) if past else (1 - EPS))
    return (1 + lim) / (1 + max(errs)) if side == "slow" else (1 - lim) / (1 + min(errs))


@pytest.mark.parametrize("corner, cell", DRIVEN_CASES, ids=["cmos", "stscl"])
@pytest.mark.parametrize("side", ["slow", "fast"])
@pytest.mark.gate("liberty.driven", "inside")
def test_driven_tables_scaled_one_step_inside_pass(corner, cell, side, driven):
    res, arcs = driven
    r = next(x for x in res[corner] if x["cell"] == cell)
    tabs = L.read_tables(FILES[corner])
    k = _k(_errors(r, tabs), side, past=False)
    ok, bad, _ = V.liberty_driven(cell, corner, arcs[cell], _verdict_rows(r, _scaled(tabs, cell, k)))
    assert ok, bad


@pytest.mark.parametrize("corner, cell", DRIVEN_CASES, ids=["cmos", "stscl"])
@pytest.mark.parametrize("side, kind", [pytest.param(s, t, marks=pytest.mark.gate("liberty.driven", f"past:{s}:{t}"),
                                                     id=f"{s}-{t}") for s in ("slow", "fast") for t in V.DELAYS])
def test_driven_tables_scaled_one_step_past_fail(corner, cell, side, kind, driven):
    """The cell's tables of one edge (cell_rise or cell_fall) scaled so their worst point is one
    step past the limit on the side."""
    res, arcs = driven
    r = next(x for x in res[corner] if x["cell"] == cell)
    tabs = L.read_tables(FILES[corner])
    k = _k([(x["lib"] - x["sim"]) / x["sim"] for x in _verdict_rows(r, tabs) if x["table"] == kind], side, past=True)
    ok, bad, _ = V.liberty_driven(cell, corner, arcs[cell], _verdict_rows(r, _scaled(tabs, cell, k, kind=kind)))
    assert not ok and all(kind in b and side in b for b in bad), bad


@pytest.mark.parametrize("corner, cell", DRIVEN_CASES, ids=["cmos", "stscl"])
@pytest.mark.parametrize("side, kind", [pytest.param(s, t, marks=pytest.mark.gate("liberty.driven", f"single:{s}:{t}"),
                                                     id=f"{s}-{t}") for s in ("slow", "fast") for t in V.DELAYS])
def test_driven_one_arc_of_several_past_fails_alone(corner, cell, side, kind, driven):
    """One arc's tables of one edge scaled one step past the limit, the cell's other arcs and
    edges as they are."""
    res, arcs = driven
    r = next(x for x in res[corner] if x["cell"] == cell)
    tabs = L.read_tables(FILES[corner])
    victim = arcs[cell][-1]
    assert len(arcs[cell]) > 1
    k = _k([(x["lib"] - x["sim"]) / x["sim"] for x in _verdict_rows(r, tabs) if x["arc"] == victim and x["table"] == kind],
           side, past=True)
    ok, bad, _ = V.liberty_driven(cell, corner, arcs[cell], _verdict_rows(r, _scaled(tabs, cell, k, victim, kind)))
    assert not ok and bad and all(b.startswith(f"{victim} {kind} ") and side in b for b in bad), bad


@pytest.mark.parametrize("corner, cell", DRIVEN_CASES, ids=["cmos", "stscl"])
@pytest.mark.gate("liberty.driven", "garbled:a table missing")
def test_driven_an_arc_without_its_table_fails(corner, cell, driven):
    res, arcs = driven
    r = next(x for x in res[corner] if x["cell"] == cell)
    tabs = L.read_tables(FILES[corner])
    key = next(k for k in tabs if k[0] == cell)
    cut = {k: ({n: v for n, v in t.items() if n != "cell_fall"} if k == key else t) for k, t in tabs.items()}
    ok, bad, _ = V.liberty_driven(cell, corner, arcs[cell], _verdict_rows(r, cut))
    assert not ok and f"{key[1]}->{key[2]} cell_fall: no table" in bad, bad
    gone = {k: t for k, t in tabs.items() if k != key}
    ok, bad, _ = V.liberty_driven(cell, corner, arcs[cell], _verdict_rows(r, gone))
    assert not ok and f"{key[1]}->{key[2]} cell_rise: no table" in bad, bad


@pytest.mark.gate("liberty.driven", "garbled:an arc not measured")
def test_driven_an_arc_not_measured_is_not_judged(driven):
    corner, cell = DRIVEN_CASES[0]
    res, arcs = driven
    r = next(x for x in res[corner] if x["cell"] == cell)
    rows = [x for x in _verdict_rows(r, L.read_tables(FILES[corner])) if x["arc"] != arcs[cell][0]]
    with pytest.raises(V.VerdictError):
        V.liberty_driven(cell, corner, arcs[cell], rows)


@pytest.mark.fault("Liberty: a cell's delay tables halved", "driven arc against the table")
def test_planted_halved_delay_is_caught(driven, tmp_path):
    res, arcs = driven
    corner = CORNER_NAMES[0]
    victim = res[corner][0]["cell"]
    text = FILES[corner].read_text()
    blk = _block(text, victim)
    # deliberate test bug: every cell_rise and cell_fall table of the victim at half its value
    bad_blk = re.sub(r"cell_(?:rise|fall) \(delay_template\) \{.*?\}", lambda m: _scale_values(m.group(0), 0.5),
                     blk, flags=re.S)
    assert bad_blk != blk
    planted = tmp_path / FILES[corner].name
    planted.write_text(_replace_block(text, victim, bad_blk))
    verdicts = _judge(res[corner], arcs, L.read_tables(planted), corner)
    assert {n for n, v in verdicts.items() if not v[0]} == {victim}


# ------------------------------------------------------------------ limits, leakage, senses
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.gate("liberty.limits", "inside")
@pytest.mark.gate("liberty.sense", "inside")
@pytest.mark.gate("liberty.leakage", "inside")
def test_every_file_holds_its_limits_leakage_rule_and_senses(corner):
    got = libcheck.check(FILES[corner])
    assert set(got) == set(_timed_cells(FILES[corner]))
    bad = {c: {k: v[1] for k, v in r.items() if not v[0]} for c, r in got.items()}
    assert not {c: v for c, v in bad.items() if v}, bad


# ------------------------------------------------------------------ the planted-fault draw
def _cell_edit(fn):
    """An edit of one cell's block of a Liberty text."""
    def edit(text, cell):
        return _replace_block(text, cell, fn(_block(text, cell)))
    return edit


def _pin_cap_x2(pin):
    def fn(blk):
        m = re.search(rf"pin \({pin}\) \{{[^}}]*\}}", blk)
        new = re.sub(r"(capacitance : )([-+0-9.eE]+)", lambda n: f"{n.group(1)}{float(n.group(2)) * 2:.6g}", m.group(0))
        return blk.replace(m.group(0), new)
    return fn


def _tables_x(name, k, related=None):
    def fn(blk):
        out, last = [], 0
        for a, b in _groups(blk, "timing" if name.startswith(("cell", "rise_t", "fall_t")) else "internal_power"):
            g = blk[a:b]
            if related and f"related_pin : \"{related}\"" not in g:
                continue
            out.append((a, b, re.sub(rf"({name} \([^)]*\) \{{.*?\}})", lambda m: _scale_values(m.group(1), k), g, flags=re.S)))
        for a, b, g in reversed(out):
            blk = blk[:a] + g + blk[b:]
        return blk
    return fn


def _leakage_x(k):
    def fn(blk):
        return re.sub(r"(cell_leakage_power : )([-+0-9.eE]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * k:.6g}", blk)
    return fn


def _swap_rise_fall(related, out):
    def fn(blk):
        m = next((a, b) for a, b in _groups(blk, "pin") if blk[a:b].startswith(f"pin ({out})"))
        pin = blk[m[0]:m[1]]
        new = pin
        for a, b in reversed(_groups(pin, "timing")):
            g = pin[a:b]
            if f"related_pin : \"{related}\"" not in g:
                continue
            vals = {k: re.search(rf"{k} \([^)]*\) \{{.*?values \((.*?)\) ;", g, re.S).group(1) for k in V.DELAYS}
            swapped = g
            for k, other in zip(V.DELAYS, V.DELAYS[::-1]):
                swapped = re.sub(rf"({k} \([^)]*\) \{{.*?values \()(.*?)(\) ;)", lambda n: n.group(1) + "@" + other + "@" + n.group(3),
                                 swapped, count=1, flags=re.S)
            for k in V.DELAYS:
                swapped = swapped.replace(f"@{k}@", vals[k])
            new = new[:a] + swapped + new[b:]
        return blk.replace(pin, new)
    return fn


def _sense_flipped(blk):
    return re.sub(r"timing_sense : (positive|negative)_unate",
                  lambda m: f"timing_sense : {'negative' if m.group(1) == 'positive' else 'positive'}_unate", blk)


def _max_transition_to_middle(pin):
    def fn(blk):
        i1 = re.search(r"index_1 \(\"([^\"]*)\"\)", blk).group(1).split(",")
        return re.sub(rf"(pin \({pin}\) \{{[^}}]*max_transition : )([-+0-9.eE]+)",
                      lambda m: m.group(1) + i1[len(i1) // 2].strip(), blk)
    return fn


CHECK_NAMES = {"regen": "the committed Liberty against a regeneration", "sense": "timing_sense against the function",
               "limits": "max_transition/max_capacitance against the tables' ends"}


def fault(name: str, corner: str, cell: str, edit, check: str):
    """One planted fault of the draw: its edit of the cell's block at the corner, and the check
    (CHECK_NAMES) that must catch it."""
    return pytest.param(name, corner, cell, edit, check, marks=pytest.mark.fault(name, CHECK_NAMES[check]),
                        id=name.split(": ", 1)[1])


# Deliberate test bugs, each applied to a copy of the committed file: the ten Liberty faults a
# planted-fault draw at review left standing, on the cell, corner and entry it named. Each names
# the check that must catch it: "regen" (the committed file against REGEN's regeneration),
# "limits", "sense" (verify/libcheck.py).
DRAW = [
    fault("Liberty: oai22_1 B1 pin capacitance x2", "tt_025C_1v80", "acscl_cmos__oai22_1", _pin_cap_x2("B1"), "regen"),
    fault("Liberty: STSCL mux2_1 rise_transition x0.5", "ss_100C_0v65_10nA", "acscl_scl__mux2_1",
          _tables_x("rise_transition", 0.5), "regen"),
    fault("Liberty: STSCL mux2_1 fall_transition x0.5", "tt_025C_0v65_50nA", "acscl_scl__mux2_1",
          _tables_x("fall_transition", 0.5), "regen"),
    fault("Liberty: oai22_1 B1 fall_power x0.5", "tt_025C_1v80", "acscl_cmos__oai22_1", _tables_x("fall_power", 0.5, "B1"),
          "regen"),
    fault("Liberty: STSCL or2_1 cell_leakage_power x0.5", "tt_025C_0v65_10nA", "acscl_scl__or2_1", _leakage_x(0.5), "regen"),
    fault("Liberty: STSCL ao21_1 B1->Z cell_rise and cell_fall swapped", "tt_025C_0v65_10nA", "acscl_scl__ao21_1",
          _swap_rise_fall("B1", "Z"), "regen"),
    fault("Liberty: STSCL ao22_1 A2->Z_N cell_rise and cell_fall swapped", "tt_025C_0v65_10nA", "acscl_scl__ao22_1",
          _swap_rise_fall("A2", "Z_N"), "regen"),
    fault("Liberty: buf_2 timing_sense flipped", "tt_025C_1v80", "acscl_cmos__buf_2", _sense_flipped, "sense"),
    fault("Liberty: STSCL oa22_1 timing_sense flipped", "ss_100C_0v65_50nA", "acscl_scl__oa22_1", _sense_flipped, "sense"),
    fault("Liberty: STSCL ao22_1 B2_N max_transition cut to the middle of its axis", "tt_025C_0v65_10nA",
          "acscl_scl__ao22_1", _max_transition_to_middle("B2_N"), "limits"),
]


@pytest.mark.parametrize("name, corner, cell, edit, check", DRAW)
def test_planted_liberty_fault_of_the_draw_is_caught(name, corner, cell, edit, check, tmp_path, request):
    text = FILES[corner].read_text()
    bad = _cell_edit(edit)(text, cell)
    assert bad != text, f"{name}: the edit changed nothing"
    if check == "regen":
        regen = request.getfixturevalue("regenerated")[0]
        new = L.blocks((regen / FILES[corner].name).read_text())
        assert L.compare_text(_block(text, cell), new[cell]) == [], f"{cell}: the unplanted block differs already"
        assert L.compare_text(_block(bad, cell), new[cell]), f"{name}: not caught by the regeneration"
    else:
        p = tmp_path / FILES[corner].name
        p.write_text(bad)
        got = libcheck.check(p)
        failing = {c for c, r in got.items() if not r[check][0]}
        assert failing == {cell}, f"{name}: {check} check fails on {failing}"


@pytest.mark.parametrize("order", [0, 1])
def test_an_edge_takes_the_recording_nearest_in_slew_in_either_order(order):
    """A converter's pin holds recordings of its driver's edge at several loads (liberty.
    driver_shapes); each edge asked for at a slew takes the one whose own slew is nearest in ratio."""
    def rec(slew, level):   # an edge that steps to `level` of its way at once, then the rest
        edge = ([0.0, 0.5, 1.0], [0.0, level, 1.0], [0.0, level, 1.0])
        return {"rise": edge, "fall": edge, "slew": {"rise": slew, "fall": slew}}
    fast, slow = rec(10e-9, 0.2), rec(100e-9, 0.7)
    pin = nldm.Pin("A", 0.3, 0.65, None, [fast, slow] if order == 0 else [slow, fast])
    for slew, level in ((12e-9, 0.2), (25e-9, 0.2), (40e-9, 0.7), (300e-9, 0.7)):
        pts = [float(x) for x in nldm._wave(pin, 1e-6, 1e-5, slew, False).split()]
        v = pts[1::2]
        assert v[2] == pytest.approx(0.3 + level * 0.35), (slew, "the recording nearest in slew")


# ------------------------------------------------------------------ make liberty: whole files or none
def test_a_cell_not_clean_leaves_its_corners_file_unwritten(tmp_path):
    """A cell whose stage results say it is not clean (LVS) is left out, named with its corner,
    and the corner's file is not written."""
    import json
    from acscl import flow
    from acscl.tech import DRC_CONTEXTS, DRC_DECKS
    name, corner = "acscl_cmos__conb_1", "tt_025C_1v80"
    d = flow.cell_dir(name, tmp_path)
    d.mkdir(parents=True)
    (d / "extract.json").write_text("{}")
    (d / "drc.json").write_text(json.dumps({ctx: {deck: {} for deck in DRC_DECKS} for ctx in DRC_CONTEXTS}))
    (d / "lvs.json").write_text(json.dumps({"lvs": "mismatch"}))
    (d / "sim.json").write_text(json.dumps({k: {"pass": True} for k in flow.sim_required(library.get(name))}))
    r = L.generate([corner], tmp_path, tmp_path / "lib", only=[name], progress=lambda m: None)
    assert r["paths"] == [] and r["left_out"] == [f"{name} at {corner}: not clean"]
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_make_liberty_exits_non_zero_naming_a_cell_left_out(monkeypatch, capsys):
    monkeypatch.setattr(L, "generate", lambda *a, **k: {"paths": [], "left_out": ["acscl_cmos__conb_1 at tt_025C_1v80: not clean"]})
    assert L.cli(["liberty", "tt_025C_1v80"]) == 1
    assert "acscl_cmos__conb_1 at tt_025C_1v80: not clean" in capsys.readouterr().err


@pytest.mark.parametrize("cell", ["acscl_cmos__aoi22_1", "acscl_scl__mux2_1", "acscl_cmos__conb_1"])
def test_shares_hold_every_arc_once_and_cmos_leakage_alone(cell, tmp_path):
    spec = library.get(cell)
    rows = L.truth(spec, tmp_path)
    got = L.shares(spec, rows)
    keys = [L.arc_key(a) for a in L.arcs(spec, rows)]
    arcs_in = [k for s in got for k in s]
    assert sorted(arcs_in) == sorted(keys) and len(set(arcs_in)) == len(arcs_in)
    assert all(0 < len(s) <= L.ARCS_PER_RUN for s in got if s)
    assert [s for s in got if not s] == ([[]] if spec.style == "cmos" else [])
    assert [s for s in L.shares(spec, rows, "driven") if not s] == []


# ------------------------------------------------------------------ an output unsettled at the window's end
@pytest.mark.parametrize("fails, want", [(1, [1.0, 2.0]), (2, [1.0, 2.0])])
def test_an_unsettled_output_is_measured_again_with_a_longer_window(monkeypatch, fails, want):
    """Once with the window doubled; unsettled there too, the error stands (never a table from an
    output still moving). Another error is not retried."""
    seen = []

    def sim(names, corner, build_dir, mode, shapes, share, cwd, tag, t0, stretch):
        seen.append(stretch)
        if len(seen) <= fails:
            raise ToolError(f"{names[0]} {corner.name}: Z of copy 1 {nldm.UNSETTLED}")
        return [{"cell": names[0], "stretch": stretch}]
    monkeypatch.setattr(L, "_simulate", sim)
    args = ("acscl_scl__buf_1", "tt_025C_0v65_10nA", "build", "offgrid")
    if fails < len(L.WINDOW_STRETCHES):
        assert L.characterize(*args, shapes={})[0]["stretch"] == 2.0
    else:
        with pytest.raises(ToolError, match=nldm.UNSETTLED):
            L.characterize(*args, shapes={})
    assert seen == want


def test_another_characterization_error_is_not_retried(monkeypatch):
    seen = []

    def sim(*a):
        seen.append(a[-1])
        raise ToolError("buf_1: the pin of copy 1 never crossed its levels")
    monkeypatch.setattr(L, "_simulate", sim)
    with pytest.raises(ToolError, match="never crossed"):
        L.characterize("acscl_scl__buf_1", "tt_025C_0v65_10nA", "build", "offgrid", shapes={})
    assert seen == [1.0]


def test_the_ideal_bias_refuses_a_unit_of_two_load_fingers():
    # its replica load is one device: with two fingers of the unit it would carry I_SS in one
    from acscl.size import unit
    corner = next(c for c in CORNERS.values() if c.style == "stscl")
    assert "XRL RL VBP VPWR RL" in L.preamble(corner)
    with unit.applied(dict(unit.start(), load_fingers=2)):
        with pytest.raises(ToolError, match="acscl_scl__buf_1: field 'load_fingers'.* the unit has 2"):
            L.preamble(corner)
