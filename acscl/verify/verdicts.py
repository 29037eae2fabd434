"""Every pass/fail verdict of the cell flow and of the STSCL report, each a pure function of the
numbers measured (no tool runs, no files): the measuring code measures and calls these. Every
limit is a named value of tech.py. An input that is missing or garbled (an absent context or deck,
an empty table, fewer vectors than expected, None, NaN, a non-number) is never judged: it raises
a VerdictError naming the cell, the stage and the input. GATES lists every verdict with its limit,
where it lives, the sides and terms it judges and the items it judges them over (reports/gates.md,
written by the test summary, shows each one's tested cases)."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..tech import DRC_CONTEXTS, DRC_DECKS, DRC_LONE_ALLOWED, FLOOR_SLACK_SITES, LIBERTY, SIM


class VerdictError(ValueError):
    """An input a verdict cannot judge; the flow records it as the named stage's error."""

    def __init__(self, cell: str, stage: str, input: str, why: str):
        self.cell, self.stage, self.input, self.why = cell, stage, input, why
        self.msg = f"{input}: {why}"
        super().__init__(f"{cell}: {stage}: {self.msg}")


def _number(cell: str, stage: str, what: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise VerdictError(cell, stage, what, f"not a number: {v!r}")
    if not math.isfinite(v):
        raise VerdictError(cell, stage, what, f"not a finite number: {v!r}")
    return float(v)


def _positive(cell: str, stage: str, what: str, v) -> float:
    x = _number(cell, stage, what, v)
    if x <= 0:
        raise VerdictError(cell, stage, what, f"not above zero: {v!r}")
    return x


def _table(cell: str, stage: str, what: str, v, empty: bool = False) -> dict:
    if v is None:
        raise VerdictError(cell, stage, what, "no result")
    if not isinstance(v, dict):
        raise VerdictError(cell, stage, what, f"not a table: {v!r}")
    if not v and not empty:
        raise VerdictError(cell, stage, what, "empty")
    return v


def _names(cell: str, stage: str, what: str, v) -> list:
    if not isinstance(v, (list, tuple)) or not v:
        raise VerdictError(cell, stage, what, f"no names: {v!r}")
    return list(v)


# ------------------------------------------------------------------ drc
def lone_allowed(rule: str) -> bool:
    """A rule the lone cell may show: Magic names it in parentheses, KLayout by its name."""
    return any(f"({r})" in rule or rule == r for r in DRC_LONE_ALLOWED)


def drc(cell: str, res: dict) -> tuple[bool, list[str]]:
    """res[context][deck][rule] = error count, for every context of DRC_CONTEXTS and deck of
    DRC_DECKS (other keys, e.g. the run's seconds, are not judged): no rule listed, but in the
    lone context the rules of DRC_LONE_ALLOWED. Returns (clean, the failures)."""
    _table(cell, "drc", "result", res)
    bad = []
    for ctx in DRC_CONTEXTS:
        decks = _table(cell, "drc", f"context {ctx}", res.get(ctx))
        for deck in DRC_DECKS:
            errs = _table(cell, "drc", f"{ctx}/{deck}", decks.get(deck), empty=True)
            for rule, n in errs.items():
                # the parsers list a rule only with its errors: a count below 1 is not a count of them
                if isinstance(n, bool) or not isinstance(n, int) or n < 1:
                    raise VerdictError(cell, "drc", f"{ctx}/{deck}/{rule}", f"not a count of errors: {n!r}")
                if not (ctx == "lone" and lone_allowed(rule)):
                    bad.append(f"{ctx}/{deck}: {rule} x{n}")
    return not bad, bad


# ------------------------------------------------------------------ sim: logic levels
def _outputs(cell: str, corner: str, outputs: list[str], exp: list[dict], levels: list[dict], margin) -> float:
    """The worst of margin(output, expected bit, level) over every vector and output."""
    _names(cell, "sim", f"{corner}/outputs", outputs)
    if not isinstance(exp, list) or not exp:
        raise VerdictError(cell, "sim", f"{corner}/expected", f"no vectors: {exp!r}")
    if not isinstance(levels, list) or len(levels) != len(exp):
        n = len(levels) if isinstance(levels, list) else levels
        raise VerdictError(cell, "sim", f"{corner}/levels", f"{n} vectors measured, {len(exp)} expected")
    margins = []
    for k, (e, row) in enumerate(zip(exp, levels)):
        _table(cell, "sim", f"{corner}/expected/vector {k}", e)
        _table(cell, "sim", f"{corner}/levels/vector {k}", row)
        for o in outputs:
            bit = e.get(o)
            if bit not in ("0", "1"):
                raise VerdictError(cell, "sim", f"{corner}/vector {k}/{o}", f"the Verilog model gives {bit!r}")
            margins.append(margin(o, bit, _number(cell, "sim", f"{corner}/vector {k}/{o}", row.get(o))))
    return min(margins)


def _rail(bit: str, v: float, vdd: float) -> float:
    """A full-swing level's margin, as a fraction of the rail: past 90% for a 1, below 10% for a 0."""
    lo, hi = SIM.cmos_levels
    return v / vdd - hi if bit == "1" else lo - v / vdd


def cmos(cell: str, corner: str, vdd: float, outputs: list[str], exp: list[dict],
         levels: list[dict]) -> tuple[bool, float]:
    """CMOS outputs (levels[vector][output], V) against the Verilog model's bits (exp): each past
    SIM.cmos_levels of the rail. Returns (pass, worst margin over vectors and outputs, fraction of
    the rail)."""
    vdd = _positive(cell, "sim", f"{corner}/VDD", vdd)
    m = _outputs(cell, corner, outputs, exp, levels, lambda o, bit, v: _rail(bit, v, vdd))
    return m >= 0, m


def stscl(cell: str, corner: str, vdd: float, vsw: float, diff: list[str], single: list[str],
          exp: list[dict], levels: list[dict]) -> tuple[bool, float]:
    """STSCL outputs against the Verilog model's bits: a differential output (levels: V(o) -
    V(o_N)) of the model's sign and at least SIM.stscl_min_swing V_SW, a single-ended one (a
    converter's, levels: V) past SIM.cmos_levels of VDD. Returns (pass, worst margin over vectors
    and outputs: of V_SW for a differential output, of VDD for a single-ended one)."""
    vdd = _positive(cell, "sim", f"{corner}/VDD", vdd)
    vsw = _positive(cell, "sim", f"{corner}/V_SW", vsw)
    if not isinstance(diff, list) or not isinstance(single, list):
        raise VerdictError(cell, "sim", f"{corner}/outputs", f"not lists: {diff!r}, {single!r}")

    def margin(o, bit, v):
        if o in single:
            return _rail(bit, v, vdd)
        return (1 if bit == "1" else -1) * v / vsw - SIM.stscl_min_swing
    m = _outputs(cell, corner, diff + single, exp, levels, margin)
    return m >= 0, m


# ------------------------------------------------------------------ sim: DC tests
def conb(cell: str, corner: str, vdd: float, hi: float, lo: float) -> tuple[bool, float]:
    """conb: HI within SIM.conb_margin of VPWR and LO within it of VGND, either way. Returns
    (pass, worst margin, V)."""
    vdd = _positive(cell, "sim", f"{corner}/VDD", vdd)
    hi = _number(cell, "sim", f"{corner}/HI", hi)
    lo = _number(cell, "sim", f"{corner}/LO", lo)
    m = min(SIM.conb_margin - abs(vdd - hi), SIM.conb_margin - abs(lo))
    return m >= 0, m


def supply(cell: str, corner: str, i_vdd: float) -> tuple[bool, float]:
    """No path between the rails: |I_VDD| below SIM.supply_max_current, either sign. Returns
    (pass, margin as a fraction of the limit)."""
    i = abs(_number(cell, "sim", f"{corner}/I_VDD", i_vdd))
    return i < SIM.supply_max_current, (SIM.supply_max_current - i) / SIM.supply_max_current


def bias(cell: str, corner: str, iss: float, vsw: float, i_tail: float, swing: float) -> tuple[bool, float]:
    """Replica bias: a biased gate's tail current within SIM.bias_current_tol of I_SS and its swing
    within SIM.bias_swing_tol of V_SW, above or below. Returns (pass, the worse of the two margins,
    each a fraction of its target)."""
    iss = _positive(cell, "sim", f"{corner}/I_SS", iss)
    vsw = _positive(cell, "sim", f"{corner}/V_SW", vsw)
    i_tail = _number(cell, "sim", f"{corner}/I_tail", i_tail)
    swing = _number(cell, "sim", f"{corner}/swing", swing)
    m = min(SIM.bias_current_tol - abs(i_tail / iss - 1), SIM.bias_swing_tol - abs(swing / vsw - 1))
    return m >= 0, m


def well_ties(cell: str, want: dict[str, str], ports: list[str]) -> tuple[bool, list[str]]:
    """A tap's extraction with its wells labelled: each rail of want joined to its well, i.e. one
    node that carries one of the two names as its port. Returns (pass, the rails left apart)."""
    _table(cell, "sim", "well_ties/rails", want)
    names = set(_names(cell, "sim", "well_ties/ports", ports))
    bad = []
    for rail, well in want.items():
        n = len({rail, well} & names)
        if n == 0:
            raise VerdictError(cell, "sim", f"well_ties/{rail}",
                               f"neither {rail} nor {well} is a port of the extraction")
        if n == 2:
            bad.append(f"{rail} apart from {well}")
    return not bad, bad


def sim(cell: str, res: dict, required: list[str]) -> tuple[bool, list[str], float | None]:
    """The sim stage's results by corner (and a tap's well ties), each {"pass", "margin"}: every
    required one there, passing, its margin (where it has one) at or above zero. Other keys are
    not judged. Returns (pass, the failures, the worst margin over corners)."""
    _table(cell, "sim", "result", res)
    bad, margins = [], {}
    for k in _names(cell, "sim", "required", required):
        v = _table(cell, "sim", k, res.get(k))
        ok = v.get("pass")
        if not isinstance(ok, bool):
            raise VerdictError(cell, "sim", f"{k}/pass", f"not true or false: {ok!r}")
        if "margin" in v:
            margins[k] = _number(cell, "sim", f"{k}/margin", v["margin"])
            ok = ok and margins[k] >= 0
        if not ok:
            bad.append(f"{k}: margin {margins[k]}" if k in margins else f"{k}: {v.get('ports')}")
    worst = min(margins.values()) if margins else None
    return not bad, bad, worst


# ------------------------------------------------------------------ the STSCL report
def stscl_swing(cell: str, corner: str, vsw: float, n_ut: float, sw_hi: float,
                sw_lo: float) -> tuple[bool, float, float]:
    """One stage's settled differential output after each edge: the lesser magnitude above
    SIM.stscl_floor_nut n U_T (n_ut: n U_T of the pair) and at least SIM.stscl_min_swing V_SW.
    Returns (pass, the swing, the floor)."""
    stage = "stscl_report"
    vsw = _positive(cell, stage, f"{corner}/V_SW", vsw)
    floor = SIM.stscl_floor_nut * _positive(cell, stage, f"{corner}/n U_T", n_ut)
    hi = _number(cell, stage, f"{corner}/swing hi", sw_hi)
    swing = min(abs(hi), abs(_number(cell, stage, f"{corner}/swing lo", sw_lo)))
    return swing >= SIM.stscl_min_swing * vsw and swing > floor, swing, floor


def stscl_gain(cell: str, corner: str, gain: float) -> bool:
    """The largest small-signal gain about the crossing above SIM.stscl_min_gain."""
    return _number(cell, "stscl_report", f"{corner}/gain", gain) > SIM.stscl_min_gain


def stscl_chain(cell: str, corner: str, vsw: float, ch_hi: float, ch_lo: float) -> tuple[bool, float]:
    """The 8-stage chain's last differential output after the rise and after the fall: opposite
    signs, each at least SIM.stscl_min_swing V_SW. Returns (pass, the lesser magnitude)."""
    stage = "stscl_report"
    vsw = _positive(cell, stage, f"{corner}/V_SW", vsw)
    hi = _number(cell, stage, f"{corner}/chain hi", ch_hi)
    lo = _number(cell, stage, f"{corner}/chain lo", ch_lo)
    level = min(abs(hi), abs(lo))
    return level >= SIM.stscl_min_swing * vsw and hi * lo < 0, level


def stscl_load_wiring(cell: str, corner: str, d_sch: list, d_ext: list, c_wire: float, vsw: float, iss: float,
                      fanout: int) -> tuple[bool, float]:
    """The FO4 bench with extracted loads against the same bench with schematic loads (each a
    list of the two edges' delays): the mean delay added over fanout x c_wire x V_SW / I_SS (the
    specification's prediction), within SIM.load_wiring_tol of 1 either way. Returns (pass, that ratio)."""
    stage = "stscl_report"
    if not isinstance(d_sch, (list, tuple)) or len(d_sch) != 2 or not isinstance(d_ext, (list, tuple)) or len(d_ext) != 2:
        raise VerdictError(cell, stage, f"{corner}/edges", "two edges' delays of each bench are required")
    s = sum(_positive(cell, stage, f"{corner}/schematic-load delay {e}", v) for e, v in zip(("up", "down"), d_sch)) / 2
    x = sum(_positive(cell, stage, f"{corner}/extracted-load delay {e}", v) for e, v in zip(("up", "down"), d_ext)) / 2
    want = (_positive(cell, stage, f"{corner}/fanout", fanout)
            * _positive(cell, stage, f"{corner}/C_wire", c_wire) * _positive(cell, stage, f"{corner}/V_SW", vsw)
            / _positive(cell, stage, f"{corner}/I_SS", iss))
    ratio = (x - s) / want
    return abs(ratio - 1) <= SIM.load_wiring_tol, ratio


def stscl_cap_split(cell: str, corner: str, states: dict) -> tuple[bool, list[str], float]:
    """The output capacitance split (char/stscl_cap.py) in every state of SIM.cap_states:
    states[state] = {"total": C at SIM.cap_freq, "total_hf": C at SIM.cap_freq_ratio times it,
    "rest": C with every part taken out, "parts": {part: C} for every part of SIM.cap_parts} (F).
    In each state the parts plus the rest give the total within SIM.cap_split_tol of it, either
    way, and the total at the higher frequency is within SIM.cap_freq_tol of it, either way.
    Returns (pass, the failures, the worst |parts + rest - total| / total over the states)."""
    stage = "stscl_report"
    _table(cell, stage, f"{corner}/output capacitance", states)
    bad, worst = [], 0.0
    for s in SIM.cap_states:
        st = _table(cell, stage, f"{corner}/output capacitance/{s}", states.get(s))
        total = _positive(cell, stage, f"{corner}/{s}/total", st.get("total"))
        hf = _positive(cell, stage, f"{corner}/{s}/total_hf", st.get("total_hf"))
        rest = _number(cell, stage, f"{corner}/{s}/rest", st.get("rest"))
        parts = _table(cell, stage, f"{corner}/{s}/parts", st.get("parts"))
        extra = sorted(set(parts) - set(SIM.cap_parts))
        if extra:
            raise VerdictError(cell, stage, f"{corner}/{s}/parts", f"not a part of SIM.cap_parts: {extra}")
        got = sum(_number(cell, stage, f"{corner}/{s}/{p}", parts.get(p)) for p in SIM.cap_parts) + rest
        err = got / total - 1
        worst = max(worst, abs(err))
        if abs(err) > SIM.cap_split_tol:
            bad.append(f"{s}: parts + rest {got * 1e15:.4g} fF {'above' if err > 0 else 'below'} the total "
                       f"{total * 1e15:.4g} fF by {abs(err):.2%}")
        moved = hf / total - 1
        if abs(moved) > SIM.cap_freq_tol:
            bad.append(f"{s}: total at {SIM.cap_freq_ratio:g} x the frequency {'above' if moved > 0 else 'below'} "
                       f"the total by {abs(moved):.2%}")
    return not bad, bad, worst


def unit_yield(unit: str, mc: dict, samples: int, sigmas: int = 3) -> tuple[bool, float, str, dict[str, int]]:
    """The STSCL unit loop's yield verdict on one candidate: mc maps 'gate@corner' to its Monte
    Carlo mean - `sigmas` sigma of the swing (three_sigma), the swing's sigma, its floor (4 n U_T)
    and the count of its samples whose swing is below that floor (below_floor), from `samples`
    samples. Two terms, each at every gate and corner. The figure is known to one standard error,
    sqrt(1 + sigmas^2 / 2) sigma / sqrt(samples): three_sigma less that error must be above the
    floor. The swing is skewed towards low values at ss, so mean - 3 sigma can read better than
    the samples: no sample may be below the floor either. Returns (met, the least (three_sigma -
    error) / floor, where, the gate-corners with samples below the floor and how many, the most
    first)."""
    if not mc:
        raise VerdictError(unit, "unit", "monte carlo", "no gate and corner measured")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise VerdictError(unit, "unit", "samples", f"not a count of 2 or more: {samples!r}")
    lower, below = {}, {}
    for where, e in mc.items():
        floor = _positive(unit, "unit", f"{where}/floor", (e or {}).get("floor"))
        sigma = _positive(unit, "unit", f"{where}/sigma", (e or {}).get("sigma"))
        fig = _number(unit, "unit", f"{where}/mean - 3 sigma", (e or {}).get("three_sigma"))
        lower[where] = (fig - math.sqrt(1 + sigmas ** 2 / 2) * sigma / math.sqrt(samples)) / floor
        k = (e or {}).get("below_floor")
        if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k <= samples:
            raise VerdictError(unit, "unit", f"{where}/below_floor",
                               f"not a count of samples below the floor, 0 to {samples}: {k!r}")
        if k:
            below[where] = k
    worst = min(lower, key=lower.get)
    below = dict(sorted(below.items(), key=lambda kv: -kv[1]))
    return all(r > 1 for r in lower.values()) and not below, lower[worst], worst, below


def mismatch_chain(cell: str, corner: str, floor: float,
                   stages: list[list[float]]) -> tuple[bool, int, int, float, tuple[int, int]]:
    """A chain of SIM.mc_chain_stages stages of one gate under mismatch (char/mismatch.py, chain
    mode) at one corner: stages[sample][stage], V, is the stage's differential output times the
    sign the gate's function gives it, the lesser over both input states (negative: the stage
    resolved the wrong way). A sample fails when any of its stages is below the floor (4 n U_T,
    SIM.stscl_floor_nut n U_T of the pair) or of the wrong sign; the chain passes when no sample
    fails. Returns (pass, samples below the floor, samples with a stage of the wrong sign, the
    least stage value, (sample, stage) of that value, both from 0)."""
    stage = "mismatch"
    floor = _positive(cell, stage, f"{corner}/floor", floor)
    if not isinstance(stages, list) or not stages:
        raise VerdictError(cell, stage, f"{corner}/samples", f"no samples: {stages!r}")
    below = wrong = 0
    least = None
    for i, s in enumerate(stages):
        if not isinstance(s, (list, tuple)) or len(s) != SIM.mc_chain_stages:
            raise VerdictError(cell, stage, f"{corner}/sample {i}", f"not {SIM.mc_chain_stages} stages: {s!r}")
        v = [_number(cell, stage, f"{corner}/sample {i}/stage {j + 1}", x) for j, x in enumerate(s)]
        m = min(v)
        below += m < floor
        wrong += m < 0
        if least is None or m < least[0]:
            least = (m, i, v.index(m))
    return below == 0, below, wrong, least[0], least[1:]


# ------------------------------------------------------------------ Liberty
DELAYS = ("cell_rise", "cell_fall")


def liberty_driven(cell: str, corner: str, arcs: list[str], rows: list[dict]) -> tuple[bool, list[str], float]:
    """The driven check of one cell at one corner: every arc of the cell's function (arcs:
    'A->Y') driven by a library cell at CHECK's off-grid cases. rows: per arc, case and delay
    table ('cell_rise' | 'cell_fall'), the slowest sensitizing state's simulated delay ('sim', s)
    and the table's interpolation there ('lib', s; None where the Liberty has no such table).
    Each table value within LIBERTY.driven_max_error of its simulation, either way (above: the
    table is too slow; below: too fast); a table the Liberty lacks fails; an arc without a
    measured delay of both edges is not judged. Returns (pass, failures, the largest
    |lib - sim| / sim)."""
    stage = "liberty"
    _names(cell, stage, f"{corner}/arcs", arcs)
    if not isinstance(rows, list) or not rows:
        raise VerdictError(cell, stage, f"{corner}/driven", f"no measurement: {rows!r}")
    seen, bad, worst = {}, [], 0.0
    for k, r in enumerate(rows):
        _table(cell, stage, f"{corner}/driven row {k}", r)
        arc, kind = r.get("arc"), r.get("table")
        if arc not in arcs:
            raise VerdictError(cell, stage, f"{corner}/driven row {k}/arc", f"not an arc of the cell: {arc!r}")
        if kind not in DELAYS:
            raise VerdictError(cell, stage, f"{corner}/{arc}/table", f"not a delay table: {kind!r}")
        sim = _positive(cell, stage, f"{corner}/{arc}/{kind}/sim", r.get("sim"))
        seen.setdefault(arc, set()).add(kind)
        if r.get("lib") is None:
            bad.append(f"{arc} {kind}: no table")
            continue
        err = (_number(cell, stage, f"{corner}/{arc}/{kind}/lib", r["lib"]) - sim) / sim
        worst = max(worst, abs(err))
        if abs(err) > LIBERTY.driven_max_error:
            bad.append(f"{arc} {kind} case {r.get('case')}: the table {'slow' if err > 0 else 'fast'} by {err:+.2%}")
    for a in arcs:
        if seen.get(a) != set(DELAYS):
            raise VerdictError(cell, stage, f"{corner}/{a}", f"no driven delay of {sorted(set(DELAYS) - seen.get(a, set()))}")
    return not bad, bad, worst


def _written_equal(a: float, b: float, spread: float = 0.0) -> float:
    """|a - b| against half a unit of the last digit the Liberty writes (LIBERTY.digits) of the
    larger, plus that of `spread` (the mean size of the numbers b was computed from, each
    written rounded): a margin, zero or above while the two read as one number."""
    return 0.5 * 10 ** (1 - LIBERTY.digits) * (max(abs(a), abs(b)) + spread) - abs(a - b)


def liberty_limits(cell: str, corner: str, items: list[dict]) -> tuple[bool, list[str]]:
    """max_transition of each input pin equal to the last input-transition index of the tables
    its arcs use, max_capacitance of each output equal to the last load index of its tables
    (items: {'pin', 'attr', 'value', 'end'}), to the digits the file writes. Returns (pass,
    failures)."""
    stage = "liberty"
    if not isinstance(items, list) or not items:
        raise VerdictError(cell, stage, f"{corner}/limits", f"no pin to judge: {items!r}")
    bad = []
    for k, it in enumerate(items):
        _table(cell, stage, f"{corner}/limit {k}", it)
        attr = it.get("attr")
        if attr not in ("max_transition", "max_capacitance"):
            raise VerdictError(cell, stage, f"{corner}/{it.get('pin')}", f"not a limit: {attr!r}")
        v = _positive(cell, stage, f"{corner}/{it.get('pin')}/{attr}", it.get("value"))
        end = _positive(cell, stage, f"{corner}/{it.get('pin')}/{attr} table end", it.get("end"))
        if _written_equal(v, end) < 0:
            bad.append(f"{it['pin']}: {attr} {v:g} {'above' if v > end else 'below'} the tables' end {end:g}")
    return not bad, bad


def liberty_leakage(cell: str, corner: str, value: float, states: list[float]) -> tuple[bool, float]:
    """A CMOS cell's cell_leakage_power by the rule its file's header states: the mean of its
    input states' leakage_power (states), to the digits the file writes. (An STSCL file writes
    one static power per cell and no states: nothing in the file to judge it by.) Returns (pass,
    the difference over the states' mean size)."""
    stage = "liberty"
    v = _number(cell, stage, f"{corner}/cell_leakage_power", value)
    if not isinstance(states, list) or not states:
        raise VerdictError(cell, stage, f"{corner}/leakage_power", f"no states: {states!r}")
    xs = [_number(cell, stage, f"{corner}/leakage_power {k}", x) for k, x in enumerate(states)]
    mean = sum(xs) / len(xs)
    spread = sum(abs(x) for x in xs) / len(xs)
    return _written_equal(v, mean, spread) >= 0, (v - mean) / spread if spread else v


def liberty_sense(cell: str, corner: str, arcs: dict) -> tuple[bool, list[str]]:
    """Each arc's timing_sense (arcs: 'A->Y' -> (written, the sense the output's function gives:
    positive_unate, negative_unate or non_unate)) equal. Returns (pass, failures)."""
    stage = "liberty"
    _table(cell, stage, f"{corner}/senses", arcs)
    senses = ("positive_unate", "negative_unate", "non_unate")
    bad = []
    for arc, pair in arcs.items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise VerdictError(cell, stage, f"{corner}/{arc}", f"not (written, from the function): {pair!r}")
        for what, v in zip(("written", "from the function"), pair):
            if v not in senses:
                raise VerdictError(cell, stage, f"{corner}/{arc}/{what}", f"not a timing sense: {v!r}")
        if pair[0] != pair[1]:
            bad.append(f"{arc}: timing_sense {pair[0]}, the function gives {pair[1]}")
    return not bad, bad


# ------------------------------------------------------------------ width against the floor
def width_floor(cells: dict) -> tuple[bool, list[str]]:
    """Each cell's width (cells: name -> (width in sites, floor in sites from the rule table,
    layout/floor.py)) at most FLOOR_SLACK_SITES over its floor. Returns (pass, the cells over)."""
    _table("-", "width", "cells", cells)
    bad = []
    for name, pair in cells.items():
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise VerdictError(name, "width", "width and floor", f"not a pair: {pair!r}")
        for what, v in zip(("width", "floor"), pair):
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise VerdictError(name, "width", what, f"not a count of sites: {v!r}")
        if pair[0] - pair[1] > FLOOR_SLACK_SITES:
            bad.append(f"{name}: {pair[0]} sites, floor {pair[1]}")
    return not bad, bad


# ------------------------------------------------------------------ the cell
def cell(name: str, drc_clean: bool, lvs: str, sim_pass: bool) -> bool:
    """Clean: the DRC verdict clean, LVS "match", the sim verdict passing at every corner."""
    for what, v in (("drc", drc_clean), ("sim", sim_pass)):
        if not isinstance(v, bool):
            raise VerdictError(name, "cell", what, f"no verdict: {v!r}")
    if not isinstance(lvs, str):
        raise VerdictError(name, "cell", "lvs", f"no result: {lvs!r}")
    return drc_clean and lvs == "match" and sim_pass


# ------------------------------------------------------------------ the table of gates
@dataclass(frozen=True)
class Gate:
    limit: dict          # tech.py name -> value
    where: str           # module:function
    sides: tuple         # the ways past the limit that fail
    terms: tuple = ()    # the quantities judged, each on every side
    items: tuple = ()    # what the verdict takes its worst over, or requires all of
    what: str = ""


_V = "acscl/verify/verdicts.py"
GATES: dict[str, Gate] = {
    "drc": Gate({"DRC_CONTEXTS": DRC_CONTEXTS, "DRC_DECKS": DRC_DECKS, "DRC_LONE_ALLOWED": DRC_LONE_ALLOWED},
                f"{_V}:drc", ("high",), ("tapped", "lone"), ("context", "deck", "rule"),
                "error count above zero; in the lone context, above zero for a rule not allowed there"),
    "sim.cmos": Gate({"SIM.cmos_levels": SIM.cmos_levels}, f"{_V}:cmos", ("short",), ("1", "0"),
                     ("corner", "vector", "output"),
                     "an output short of its level: a 1 below the high one, a 0 above the low one"),
    "sim.stscl": Gate({"SIM.stscl_min_swing": SIM.stscl_min_swing, "SIM.cmos_levels": SIM.cmos_levels},
                      f"{_V}:stscl", ("short",), ("diff1", "diff0", "single1", "single0"),
                      ("corner", "vector", "output"),
                      "a differential output short of the least swing of the model's sign; a single-ended "
                      "one short of its level of VDD"),
    "conb": Gate({"SIM.conb_margin": SIM.conb_margin}, f"{_V}:conb", ("low", "high"), ("HI", "LO"), ("corner",),
                 "HI farther than the margin from VPWR, LO farther from VGND"),
    "supply": Gate({"SIM.supply_max_current": SIM.supply_max_current}, f"{_V}:supply", ("high",),
                   ("positive", "negative"), ("corner",), "|I_VDD| at or above the limit"),
    "bias": Gate({"SIM.bias_current_tol": SIM.bias_current_tol, "SIM.bias_swing_tol": SIM.bias_swing_tol},
                 f"{_V}:bias", ("low", "high"), ("current", "swing"), ("corner",),
                 "tail current off I_SS, or swing off V_SW, by more than its tolerance"),
    "well_ties": Gate({}, f"{_V}:well_ties", ("apart",), ("VPWR", "VGND"), ("pin",),
                      "a rail and its well two nodes of the extraction"),
    "sim": Gate({}, f"{_V}:sim", ("fail",), (), ("corner",), "a corner (or a tap's well ties) failing or missing"),
    "stscl.swing": Gate({"SIM.stscl_floor_nut": SIM.stscl_floor_nut, "SIM.stscl_min_swing": SIM.stscl_min_swing},
                        f"{_V}:stscl_swing", ("low",), ("floor", "v_sw"), ("edge",),
                        "the lesser settled swing at or below the floor (n U_T times its factor), or below the "
                        "least swing"),
    "stscl.gain": Gate({"SIM.stscl_min_gain": SIM.stscl_min_gain}, f"{_V}:stscl_gain", ("low",), (), (),
                       "gain at or below the limit"),
    "stscl.chain": Gate({"SIM.stscl_min_swing": SIM.stscl_min_swing}, f"{_V}:stscl_chain", ("low",),
                        ("level", "alternation"), ("edge",),
                        "the chain's lesser level below the least swing, or its two levels of one sign"),
    "stscl.cap_split": Gate({"SIM.cap_split_tol": SIM.cap_split_tol, "SIM.cap_freq_tol": SIM.cap_freq_tol,
                             "SIM.cap_parts": SIM.cap_parts},
                            f"{_V}:stscl_cap_split", ("high", "low"), ("sum", "frequency"), ("state",),
                            "the parts plus the rest off the total by more than the split tolerance of it, or the "
                            "total at the higher frequency off it by more than the frequency tolerance, in either "
                            "output state"),
    "stscl.load_wiring": Gate({"SIM.load_wiring_tol": SIM.load_wiring_tol}, f"{_V}:stscl_load_wiring",
                              ("high", "low"), (), (),
                              "the delay the extracted loads add over the schematic loads off fanout x C_wire x "
                              "V_SW / I_SS by more than the tolerance of it, either way"),
    "unit.yield": Gate({"SIM.stscl_floor_nut": SIM.stscl_floor_nut, "sigmas": 3, "samples below the floor": 0},
                       f"{_V}:unit_yield", ("short",), ("three_sigma", "below_floor"), ("gate@corner",),
                       "a gate's mean - 3 sigma of the swing, less one standard error of that figure, at or below "
                       "4 n U_T at a corner (not met, or not decided by the samples), or any of its Monte Carlo "
                       "samples' swing below 4 n U_T at a corner"),
    "mismatch.chain": Gate({"SIM.stscl_floor_nut": SIM.stscl_floor_nut, "SIM.mc_chain_stages": SIM.mc_chain_stages,
                            "samples below the floor": 0},
                           f"{_V}:mismatch_chain", ("low",), ("floor", "sign"), ("sample", "stage"),
                           "a stage of a chain's sample below 4 n U_T, or of a sign other than the one the gate's "
                           "function gives: that sample fails, and the chain with it"),
    "cell": Gate({}, f"{_V}:cell", ("fail",), ("drc", "lvs", "sim"), (),
                 "DRC not clean, LVS not \"match\", or a sim corner failing"),
    "liberty.driven": Gate({"LIBERTY.driven_max_error": LIBERTY.driven_max_error}, f"{_V}:liberty_driven",
                           ("slow", "fast"), DELAYS, ("arc", "case"),
                           "a delay table's interpolation off the driven simulation by more than the limit, above "
                           "(too slow) or below (too fast), or a table missing"),
    "liberty.regen": Gate({"LIBERTY.regen_rel": LIBERTY.regen_rel, "LIBERTY.regen_abs": LIBERTY.regen_abs},
                          "acscl/char/liberty.py:compare_text", ("high", "low"), ("rel", "abs"), ("statement",),
                          "a committed number off the regenerated one by more than rel x the larger plus abs x the "
                          "statement's largest, or a statement's words differing"),
    "liberty.limits": Gate({"LIBERTY.digits": LIBERTY.digits}, f"{_V}:liberty_limits", ("above", "below"),
                           ("max_transition", "max_capacitance"), ("pin",),
                           "a pin's max_transition or max_capacitance off the last index of its tables"),
    "liberty.leakage": Gate({"LIBERTY.digits": LIBERTY.digits}, f"{_V}:liberty_leakage", ("high", "low"), (), (),
                            "a CMOS cell_leakage_power off the mean of its input states' leakage_power"),
    "liberty.sense": Gate({}, f"{_V}:liberty_sense", ("wrong",), (), ("arc",),
                          "an arc's timing_sense other than the one its output's function gives"),
    "width.floor": Gate({"FLOOR_SLACK_SITES": FLOOR_SLACK_SITES}, f"{_V}:width_floor", ("wide",), (), ("cell",),
                        "a cell (CMOS logic or tie, STSCL logic or bias) more than the slack over its width "
                        "floor from the rule table"),
    "lvs": Gate({"the MOS W and L tolerance of the kit's netgen setup": "read from it at run time (lvs.kit_tolerance)",
                 "ports": "the spec's order (CellSpec.ports)"},
                "acscl/verify/lvs.py:verdict", ("layout", "schematic"), ("W+", "W-", "L+", "L-", "ports"),
                ("finger", "port"),
                "netgen finds no unique match or property errors (each MOS finger on its own), a .subckt line "
                "out of the spec's order, or a layout without devices for a schematic with them"),
}
