"""Every verdict of acscl/verify/verdicts.py on planted numbers: just inside its limit passes, just
past fails on each side and term, one item failing among passing ones fails, a missing or garbled
input stops with an error naming the cell, the stage and the input, and each worst value is the
worst in either order of its inputs. Limits are read from tech.py; a step is EPS of the limit.
Each case carries @pytest.mark.gate(gate, case): the test summary writes reports/gates.md."""
import json
import math

import pytest

from acscl import flow
from acscl.tech import DRC_CONTEXTS, DRC_DECKS, DRC_LONE_ALLOWED, LIBERTY, SIM
from acscl.corners import CORNERS, corners
from acscl.verify import verdicts as V
from acscl.verify.verdicts import VerdictError

EPS = 1e-6   # relative step either side of a limit
CELL = "planted_cell_1"
CMOS = CORNERS["tt_025C_1v80"]
STSCL = corners("stscl")[0]
FOUR = [c.name for c in corners("stscl")]   # four corner names
GARBAGE = [None, math.nan, math.inf, "0.5", True]


def gate(gid, case, *args, **kw):
    return pytest.param(*args, marks=pytest.mark.gate(gid, case), id=kw.get("id") or case)


def raises_naming(stage, what, fn, *args):
    with pytest.raises(VerdictError) as e:
        fn(*args)
    assert (e.value.cell, e.value.stage) == (CELL, stage) and what in e.value.input, e.value
    assert CELL in str(e.value) and stage in str(e.value) and e.value.input in str(e.value)
    return e.value


def corners_with(one_failing: tuple[bool, float], passing: tuple[bool, float]) -> dict:
    """Four corners' sim results, the third one's planted."""
    return {c: {"pass": ok, "margin": m} for c, (ok, m) in
            zip(FOUR, [passing, passing, one_failing, passing])}


# ------------------------------------------------------------------ drc
def drc_clean() -> dict:
    """Every context clean in both decks but the lone one, which shows each allowed rule (Magic
    names it in parentheses, KLayout by its name); the run's own keys beside them."""
    res = {ctx: {deck: {} for deck in DRC_DECKS} for ctx in DRC_CONTEXTS}
    res["lone"]["magic"] = {f"planted message ({r})": 3 for r in DRC_LONE_ALLOWED}
    res["lone"]["klayout"] = {r: 2 for r in DRC_LONE_ALLOWED}
    return {**res, "seconds": 1.0, "sheet": "/planted"}


@pytest.mark.gate("drc", "inside")
def test_drc_clean_with_the_lone_cells_allowed_rules():
    assert V.drc(CELL, drc_clean()) == (True, [])


@pytest.mark.parametrize("ctx, deck", [
    gate("drc", "past:high:tapped", c, d, id=f"{c}-{d}") for c in DRC_CONTEXTS if c != "lone" for d in DRC_DECKS])
def test_drc_one_error_in_a_tapped_context_fails(ctx, deck):
    res = drc_clean()
    res[ctx][deck] = {"li.1": 1}
    assert V.drc(CELL, res) == (False, [f"{ctx}/{deck}: li.1 x1"])


@pytest.mark.parametrize("deck, rule", [gate("drc", "past:high:lone", "magic", "planted message (li.1)", id="magic"),
                                        gate("drc", "past:high:lone", "klayout", "li.1", id="klayout")])
def test_drc_one_error_of_a_rule_not_allowed_alone_fails(deck, rule):
    res = drc_clean()
    res["lone"][deck] = {rule: 1}
    assert V.drc(CELL, res) == (False, [f"lone/{deck}: {rule} x1"])


@pytest.mark.gate("drc", "past:high:tapped")
def test_drc_an_allowed_lone_rule_counts_between_taps():
    res = drc_clean()
    res["taps"]["magic"] = {f"planted message ({DRC_LONE_ALLOWED[0]})": 1}
    assert not V.drc(CELL, res)[0]


@pytest.mark.parametrize("ctx", [gate("drc", "single:high:tapped", c, id=c) for c in DRC_CONTEXTS if c != "lone"])
def test_drc_one_context_of_three_fails_alone(ctx):
    res = drc_clean()
    res[ctx]["klayout"] = {"m1.2": 4}
    ok, bad = V.drc(CELL, res)
    assert not ok and bad == [f"{ctx}/klayout: m1.2 x4"]


@pytest.mark.parametrize("deck", [gate("drc", "single:high:tapped", d, id=d) for d in DRC_DECKS])
def test_drc_one_deck_of_two_fails_alone(deck):
    res = drc_clean()
    res["array"][deck] = {"poly.7": 1}
    other = [d for d in DRC_DECKS if d != deck][0]
    assert res["array"][other] == {}
    assert V.drc(CELL, res) == (False, [f"array/{deck}: poly.7 x1"])


@pytest.mark.gate("drc", "single:high:lone")
def test_drc_one_rule_among_the_allowed_fails_alone():
    res = drc_clean()
    res["lone"]["magic"]["planted message (licon.5a)"] = 1
    assert V.drc(CELL, res) == (False, ["lone/magic: planted message (licon.5a) x1"])


@pytest.mark.parametrize("ctx", [gate("drc", "garbled:context missing", c, id=c) for c in DRC_CONTEXTS])
def test_drc_context_missing_stops_naming_it(ctx):
    res = drc_clean()
    del res[ctx]
    raises_naming("drc", f"context {ctx}", V.drc, CELL, res)


@pytest.mark.parametrize("ctx, deck", [gate("drc", "garbled:deck missing", c, d, id=f"{c}-{d}")
                                       for c in DRC_CONTEXTS for d in DRC_DECKS])
def test_drc_deck_missing_stops_naming_it(ctx, deck):
    res = drc_clean()
    del res[ctx][deck]
    raises_naming("drc", f"{ctx}/{deck}", V.drc, CELL, res)


@pytest.mark.parametrize("res, what", [gate("drc", "garbled:empty", {}, "result", id="empty"),
                                       gate("drc", "garbled:none", None, "result", id="none"),
                                       gate("drc", "garbled:not a table", [1], "result", id="list")])
def test_drc_no_result_stops(res, what):
    raises_naming("drc", what, V.drc, CELL, res)


@pytest.mark.parametrize("n", [gate("drc", "garbled:count", n, id=repr(n)) for n in [*GARBAGE, -1, 0, 1.0]])
def test_drc_count_not_a_count_stops(n):
    res = drc_clean()
    res["array"]["magic"] = {"planted rule (m1.1)": n}
    raises_naming("drc", "array/magic/planted rule (m1.1)", V.drc, CELL, res)


@pytest.mark.gate("drc", "garbled:empty context")
def test_drc_context_without_decks_stops():
    res = drc_clean()
    res["taps"] = {}
    raises_naming("drc", "context taps", V.drc, CELL, res)


# ------------------------------------------------------------------ sim.cmos
LO, HI = SIM.cmos_levels


def cmos_level(bit: str, inside: bool, vdd: float = CMOS.vdd) -> float:
    """A full-swing output one step inside or past its level (90% for a 1, 10% for a 0)."""
    if bit == "1":
        return vdd * HI * (1 + EPS if inside else 1 - EPS)
    return vdd * LO * (1 - EPS if inside else 1 + EPS)


def cmos_run(bits: list[dict], inside: dict | None = None):
    """bits: the model's bits per vector; every output one step inside but those named in inside
    ((vector, output) -> False)."""
    levels = [{o: cmos_level(b, (inside or {}).get((k, o), True)) for o, b in e.items()} for k, e in enumerate(bits)]
    return V.cmos(CELL, CMOS.name, CMOS.vdd, sorted(bits[0]), bits, levels)


PAIR = [{"X": "1", "Y": "0"}, {"X": "0", "Y": "1"}, {"X": "1", "Y": "1"}, {"X": "0", "Y": "0"}]


@pytest.mark.gate("sim.cmos", "inside")
def test_cmos_levels_one_step_inside_pass():
    ok, m = cmos_run(PAIR)
    assert ok and 0 < m < EPS


@pytest.mark.parametrize("bit", [gate("sim.cmos", f"past:short:{b}", b, id=b) for b in ("1", "0")])
def test_cmos_level_one_step_past_fails(bit):
    ok, m = cmos_run([{"X": bit}], {(0, "X"): False})
    assert not ok and -EPS < m < 0


@pytest.mark.parametrize("bit", [gate("sim.cmos", f"single:short:{b}", b, id=b) for b in ("1", "0")])
def test_cmos_one_vector_of_four_fails_alone(bit):
    k = next(k for k, e in enumerate(PAIR) if e["X"] == bit and e["Y"] != bit)
    assert not cmos_run(PAIR, {(k, "X"): False})[0]


@pytest.mark.parametrize("bit", [gate("sim.cmos", f"single:short:{b}", b, id=b) for b in ("1", "0")])
def test_cmos_one_output_of_a_pair_fails_alone(bit):
    k = next(k for k, e in enumerate(PAIR) if e["Y"] == bit)
    assert not cmos_run(PAIR, {(k, "Y"): False})[0]


@pytest.mark.parametrize("bit", [gate("sim.cmos", f"single:short:{b}", b, id=b) for b in ("1", "0")])
def test_cmos_one_corner_of_four_fails_alone(bit):
    res = {c: dict(zip(("pass", "margin"), cmos_run([{"X": bit}], {(0, "X"): c != FOUR[1]}))) for c in FOUR}
    ok, bad, _ = V.sim(CELL, res, FOUR)
    assert not ok and [b.split(":")[0] for b in bad] == [FOUR[1]]


@pytest.mark.parametrize("levels, what", [
    gate("sim.cmos", "garbled:truncated", [{"X": 1.8}], "levels", id="truncated"),
    gate("sim.cmos", "garbled:empty", [], "levels", id="empty"),
    gate("sim.cmos", "garbled:output missing", [{"X": 1.8}, {}], "levels/vector 1", id="empty-row"),
    gate("sim.cmos", "garbled:output missing", [{"X": 1.8}, {"Z": 0.0}], "vector 1/X", id="no-X"),
    *[gate("sim.cmos", "garbled:value", [{"X": 1.8}, {"X": g}], "vector 1/X", id=repr(g)) for g in GARBAGE]])
def test_cmos_garbled_levels_stop(levels, what):
    raises_naming("sim", what, V.cmos, CELL, CMOS.name, CMOS.vdd, ["X"], [{"X": "1"}, {"X": "0"}], levels)


@pytest.mark.parametrize("exp, vdd, outs, what", [
    gate("sim.cmos", "garbled:model bit", [{"X": "x"}], CMOS.vdd, ["X"], "vector 0/X", id="bit-x"),
    gate("sim.cmos", "garbled:model bit", [{"Y": "1"}], CMOS.vdd, ["X"], "vector 0/X", id="no-bit"),
    gate("sim.cmos", "garbled:no vectors", [], CMOS.vdd, ["X"], "expected", id="no-vectors"),
    gate("sim.cmos", "garbled:vdd", [{"X": "1"}], math.nan, ["X"], "VDD", id="vdd-nan"),
    gate("sim.cmos", "garbled:vdd", [{"X": "1"}], 0.0, ["X"], "VDD", id="vdd-zero"),
    gate("sim.cmos", "garbled:outputs", [{"X": "1"}], CMOS.vdd, [], "outputs", id="no-outputs")])
def test_cmos_garbled_model_or_supply_stops(exp, vdd, outs, what):
    raises_naming("sim", what, V.cmos, CELL, CMOS.name, vdd, outs, exp, [{"X": CMOS.vdd}] * len(exp))


@pytest.mark.parametrize("order", [gate("sim.cmos", "worst:ascending", "ascending"),
                                   gate("sim.cmos", "worst:descending", "descending")])
def test_cmos_worst_margin_over_vectors_and_outputs(order):
    near, far = CMOS.vdd * HI * (1 + EPS), CMOS.vdd
    vals = [near, far] if order == "ascending" else [far, near]
    bits = [{"X": "1", "Y": "1"}, {"X": "1", "Y": "1"}]
    ok, m = V.cmos(CELL, CMOS.name, CMOS.vdd, ["X", "Y"], bits, [{"X": vals[0], "Y": far}, {"X": far, "Y": vals[1]}])
    assert ok and m == pytest.approx(near / CMOS.vdd - HI, rel=1e-9)


# ------------------------------------------------------------------ sim.stscl
MIN_SW = SIM.stscl_min_swing


def stscl_level(term: str, inside: bool) -> float:
    kind, bit = term[:-1], term[-1]
    if kind == "single":
        return cmos_level(bit, inside, STSCL.vdd)
    return (1 if bit == "1" else -1) * STSCL.vsw * MIN_SW * (1 + EPS if inside else 1 - EPS)


def stscl_run(terms: list[str], past: set = frozenset()):
    """One output per term (named after it), each one step inside its limit but those in past."""
    diff = [t for t in terms if t.startswith("diff")]
    single = [t for t in terms if t.startswith("single")]
    exp = [{t: t[-1] for t in terms}]
    levels = [{t: stscl_level(t, t not in past) for t in terms}]
    return V.stscl(CELL, STSCL.name, STSCL.vdd, STSCL.vsw, diff, single, exp, levels)


TERMS = ("diff1", "diff0", "single1", "single0")


@pytest.mark.gate("sim.stscl", "inside")
def test_stscl_outputs_one_step_inside_pass():
    ok, m = stscl_run(list(TERMS))
    assert ok and 0 < m < EPS


@pytest.mark.parametrize("term", [gate("sim.stscl", f"past:short:{t}", t, id=t) for t in TERMS])
def test_stscl_output_one_step_past_fails(term):
    ok, m = stscl_run([term], {term})
    assert not ok and -EPS < m < 0


@pytest.mark.parametrize("term", [gate("sim.stscl", f"past:short:{t}", t, id=t) for t in TERMS if t.startswith("diff")])
def test_stscl_differential_output_of_the_wrong_sign_fails(term):
    bit = term[-1]
    dv = -stscl_level(term, True)
    ok, _ = V.stscl(CELL, STSCL.name, STSCL.vdd, STSCL.vsw, [term], [], [{term: bit}], [{term: dv}])
    assert not ok


@pytest.mark.parametrize("term", [gate("sim.stscl", f"single:short:{t}", t, id=t) for t in TERMS])
def test_stscl_one_output_of_four_fails_alone(term):
    assert not stscl_run(list(TERMS), {term})[0]


@pytest.mark.parametrize("term", [gate("sim.stscl", f"single:short:{t}", t, id=t) for t in TERMS])
def test_stscl_one_vector_of_two_fails_alone(term):
    bit = term[-1]
    exp = [{term: bit}, {term: bit}]
    levels = [{term: stscl_level(term, True)}, {term: stscl_level(term, False)}]
    diff, single = ([term], []) if term.startswith("diff") else ([], [term])
    assert not V.stscl(CELL, STSCL.name, STSCL.vdd, STSCL.vsw, diff, single, exp, levels)[0]


@pytest.mark.parametrize("term", [gate("sim.stscl", f"single:short:{t}", t, id=t) for t in TERMS])
def test_stscl_one_corner_of_four_fails_alone(term):
    res = {c: dict(zip(("pass", "margin"), stscl_run([term], {term} if c == FOUR[2] else set()))) for c in FOUR}
    ok, bad, _ = V.sim(CELL, res, FOUR)
    assert not ok and [b.split(":")[0] for b in bad] == [FOUR[2]]


@pytest.mark.parametrize("levels, what", [
    gate("sim.stscl", "garbled:truncated", [{"Z": 0.2, "Y": 0.6}], "levels", id="truncated"),
    gate("sim.stscl", "garbled:output missing", [{"Z": 0.2, "Y": 0.6}, {"Z": -0.2}], "vector 1/Y", id="no-Y"),
    *[gate("sim.stscl", "garbled:value", [{"Z": 0.2, "Y": 0.6}, {"Z": g, "Y": 0.0}], "vector 1/Z", id=repr(g))
      for g in GARBAGE]])
def test_stscl_garbled_levels_stop(levels, what):
    raises_naming("sim", what, V.stscl, CELL, STSCL.name, STSCL.vdd, STSCL.vsw, ["Z"], ["Y"],
                  [{"Z": "1", "Y": "1"}, {"Z": "0", "Y": "0"}], levels)


@pytest.mark.parametrize("vdd, vsw, what", [gate("sim.stscl", "garbled:vsw", STSCL.vdd, math.nan, "V_SW", id="vsw-nan"),
                                            gate("sim.stscl", "garbled:vsw", STSCL.vdd, None, "V_SW", id="vsw-none"),
                                            gate("sim.stscl", "garbled:vdd", -1.0, STSCL.vsw, "VDD", id="vdd-neg")])
def test_stscl_garbled_supply_or_swing_stops(vdd, vsw, what):
    raises_naming("sim", what, V.stscl, CELL, STSCL.name, vdd, vsw, ["Z"], [], [{"Z": "1"}], [{"Z": 0.2}])


@pytest.mark.parametrize("order", [gate("sim.stscl", "worst:ascending", "ascending"),
                                   gate("sim.stscl", "worst:descending", "descending")])
def test_stscl_worst_margin_over_vectors(order):
    near, far = STSCL.vsw * MIN_SW * (1 + EPS), STSCL.vsw
    vals = [near, far] if order == "ascending" else [far, near]
    ok, m = V.stscl(CELL, STSCL.name, STSCL.vdd, STSCL.vsw, ["Z"], [], [{"Z": "1"}] * 2, [{"Z": v} for v in vals])
    assert ok and m == pytest.approx(near / STSCL.vsw - MIN_SW, rel=1e-9)


# ------------------------------------------------------------------ conb
CM = SIM.conb_margin


def conb_level(term: str, side: str, inside: bool) -> float:
    """HI or LO one step inside or past the margin, below (low) or above (high) its rail."""
    d = CM * (1 - EPS if inside else 1 + EPS) * (-1 if side == "low" else 1)
    return (CMOS.vdd if term == "HI" else 0.0) + d


SIDES_TERMS = [(s, t) for s in ("low", "high") for t in ("HI", "LO")]


def conb_with(term, side, inside):
    hi = conb_level("HI", "low", True) if term != "HI" else conb_level("HI", side, inside)
    lo = conb_level("LO", "high", True) if term != "LO" else conb_level("LO", side, inside)
    return V.conb(CELL, CMOS.name, CMOS.vdd, hi, lo)


@pytest.mark.parametrize("side, term", [gate("conb", "inside", s, t, id=f"{s}-{t}") for s, t in SIDES_TERMS])
def test_conb_one_step_inside_passes(side, term):
    ok, m = conb_with(term, side, True)
    assert ok and 0 < m < CM * 2 * EPS


@pytest.mark.parametrize("side, term", [gate("conb", f"past:{s}:{t}", s, t, id=f"{s}-{t}") for s, t in SIDES_TERMS])
def test_conb_one_step_past_fails(side, term):
    ok, m = conb_with(term, side, False)
    assert not ok and -CM * 2 * EPS < m < 0


@pytest.mark.parametrize("side, term", [gate("conb", f"single:{s}:{t}", s, t, id=f"{s}-{t}") for s, t in SIDES_TERMS])
def test_conb_one_corner_of_four_fails_alone(side, term):
    res = corners_with(conb_with(term, side, False), conb_with(term, side, True))
    ok, bad, worst = V.sim(CELL, res, FOUR)
    assert not ok and len(bad) == 1 and bad[0].startswith(FOUR[2]) and worst < 0


@pytest.mark.parametrize("hi, lo, what", [
    *[gate("conb", "garbled:HI", g, 0.0, "HI", id=f"HI-{g!r}") for g in GARBAGE],
    *[gate("conb", "garbled:LO", CMOS.vdd, g, "LO", id=f"LO-{g!r}") for g in GARBAGE]])
def test_conb_garbled_level_stops(hi, lo, what):
    raises_naming("sim", what, V.conb, CELL, CMOS.name, CMOS.vdd, hi, lo)


@pytest.mark.parametrize("order", [gate("conb", "worst:ascending", "ascending"), gate("conb", "worst:descending", "descending")])
def test_conb_worst_of_hi_and_lo(order):
    near, far = CM * (1 - EPS), CM / 2
    hi_off, lo_off = (near, far) if order == "ascending" else (far, near)
    ok, m = V.conb(CELL, CMOS.name, CMOS.vdd, CMOS.vdd - hi_off, lo_off)
    assert ok and m == pytest.approx(CM - near, rel=1e-6)


# ------------------------------------------------------------------ supply
IMAX = SIM.supply_max_current
SIGNS = {"positive": 1, "negative": -1}


@pytest.mark.parametrize("sign", [gate("supply", "inside", s, id=s) for s in SIGNS])
def test_supply_current_one_step_inside_passes(sign):
    ok, m = V.supply(CELL, CMOS.name, SIGNS[sign] * IMAX * (1 - EPS))
    assert ok and m == pytest.approx(EPS, rel=1e-6)


@pytest.mark.parametrize("sign, step", [gate("supply", f"past:high:{s}", s, k, id=f"{s}-{k}")
                                        for s in SIGNS for k in (0, EPS)])
def test_supply_current_at_or_one_step_past_fails(sign, step):
    ok, m = V.supply(CELL, CMOS.name, SIGNS[sign] * IMAX * (1 + step))
    assert not ok and m <= 0


@pytest.mark.parametrize("sign", [gate("supply", f"single:high:{s}", s, id=s) for s in SIGNS])
def test_supply_one_corner_of_four_fails_alone(sign):
    res = corners_with(V.supply(CELL, "c", SIGNS[sign] * IMAX * (1 + EPS)), V.supply(CELL, "c", SIGNS[sign] * IMAX * (1 - EPS)))
    ok, bad, _ = V.sim(CELL, res, FOUR)
    assert not ok and len(bad) == 1 and bad[0].startswith(FOUR[2])


@pytest.mark.parametrize("i", [gate("supply", "garbled:I_VDD", g, id=repr(g)) for g in GARBAGE])
def test_supply_garbled_current_stops(i):
    raises_naming("sim", "I_VDD", V.supply, CELL, CMOS.name, i)


# ------------------------------------------------------------------ bias
TOL = {"current": SIM.bias_current_tol, "swing": SIM.bias_swing_tol}


def bias_with(term: str, side: str, inside: bool):
    off = TOL[term] * (1 - EPS if inside else 1 + EPS) * (-1 if side == "low" else 1)
    i = STSCL.iss * (1 + off if term == "current" else 1)
    sw = STSCL.vsw * (1 + off if term == "swing" else 1)
    return V.bias(CELL, STSCL.name, STSCL.iss, STSCL.vsw, i, sw)


BIAS_CASES = [(s, t) for s in ("low", "high") for t in TOL]


@pytest.mark.parametrize("side, term", [gate("bias", "inside", s, t, id=f"{s}-{t}") for s, t in BIAS_CASES])
def test_bias_one_step_inside_passes(side, term):
    ok, m = bias_with(term, side, True)
    assert ok and 0 < m < TOL[term] * 2 * EPS


@pytest.mark.parametrize("side, term", [gate("bias", f"past:{s}:{t}", s, t, id=f"{s}-{t}") for s, t in BIAS_CASES])
def test_bias_one_step_past_fails(side, term):
    ok, m = bias_with(term, side, False)
    assert not ok and -TOL[term] * 2 * EPS < m < 0


@pytest.mark.parametrize("side, term", [gate("bias", f"single:{s}:{t}", s, t, id=f"{s}-{t}") for s, t in BIAS_CASES])
def test_bias_one_corner_of_four_fails_alone(side, term):
    res = corners_with(bias_with(term, side, False), bias_with(term, side, True))
    ok, bad, _ = V.sim(CELL, res, FOUR)
    assert not ok and len(bad) == 1 and bad[0].startswith(FOUR[2])


@pytest.mark.parametrize("iss, vsw, i, sw, what", [
    gate("bias", "garbled:I_SS", 0.0, STSCL.vsw, STSCL.iss, STSCL.vsw, "I_SS", id="iss-zero"),
    gate("bias", "garbled:V_SW", STSCL.iss, math.nan, STSCL.iss, STSCL.vsw, "V_SW", id="vsw-nan"),
    *[gate("bias", "garbled:I_tail", STSCL.iss, STSCL.vsw, g, STSCL.vsw, "I_tail", id=f"i-{g!r}") for g in GARBAGE],
    *[gate("bias", "garbled:swing", STSCL.iss, STSCL.vsw, STSCL.iss, g, "swing", id=f"sw-{g!r}") for g in GARBAGE]])
def test_bias_garbled_input_stops(iss, vsw, i, sw, what):
    raises_naming("sim", what, V.bias, CELL, STSCL.name, iss, vsw, i, sw)


@pytest.mark.parametrize("order", [gate("bias", "worst:ascending", "ascending"), gate("bias", "worst:descending", "descending")])
def test_bias_worst_replica_error(order):
    """The current off by nearly its tolerance and the swing by little, then the other way round:
    the margin is the lesser of the two."""
    near = {t: tol * (1 - EPS) for t, tol in TOL.items()}
    far = {t: tol / 2 for t, tol in TOL.items()}
    off = {"current": near["current"], "swing": far["swing"]} if order == "ascending" else \
        {"current": far["current"], "swing": near["swing"]}
    ok, m = V.bias(CELL, STSCL.name, STSCL.iss, STSCL.vsw, STSCL.iss * (1 + off["current"]), STSCL.vsw * (1 + off["swing"]))
    tight = "current" if order == "ascending" else "swing"
    assert ok and m == pytest.approx(TOL[tight] - near[tight], rel=1e-6)


# ------------------------------------------------------------------ well_ties
TIES = {"VPWR": "VPB", "VGND": "VNB"}


@pytest.mark.parametrize("ports", [gate("well_ties", "inside", p, id="-".join(p)) for p in
                                   (["VNB", "VPB"], ["VGND", "VPWR"], ["VGND", "VPB", "A"])])
def test_well_ties_joined_pass(ports):
    assert V.well_ties(CELL, TIES, ports) == (True, [])


@pytest.mark.parametrize("rail", [gate("well_ties", f"past:apart:{r}", r, id=r) for r in TIES])
def test_well_ties_a_well_apart_from_its_rail_fails(rail):
    assert V.well_ties(CELL, {rail: TIES[rail]}, [rail, TIES[rail]]) == (False, [f"{rail} apart from {TIES[rail]}"])


@pytest.mark.parametrize("rail", [gate("well_ties", f"single:apart:{r}", r, id=r) for r in TIES])
def test_well_ties_one_pin_of_two_apart_fails_alone(rail):
    other = next(r for r in TIES if r != rail)
    ports = [rail, TIES[rail], TIES[other]]
    assert V.well_ties(CELL, TIES, ports) == (False, [f"{rail} apart from {TIES[rail]}"])


@pytest.mark.parametrize("want, ports, what", [
    gate("well_ties", "garbled:rail missing", TIES, ["VPB"], "well_ties/VGND", id="no-VGND"),
    gate("well_ties", "garbled:empty", {}, ["VPB"], "well_ties/rails", id="no-rails"),
    gate("well_ties", "garbled:empty", TIES, [], "well_ties/ports", id="no-ports"),
    gate("well_ties", "garbled:none", TIES, None, "well_ties/ports", id="ports-none")])
def test_well_ties_garbled_stops(want, ports, what):
    raises_naming("sim", what, V.well_ties, CELL, want, ports)


# ------------------------------------------------------------------ sim: every corner
@pytest.mark.gate("sim", "inside")
def test_sim_every_corner_at_zero_margin_or_above_passes():
    res = {c: {"pass": True, "margin": m} for c, m in zip(FOUR, (0.0, EPS, 0.5, 1.0))}
    res["well_ties"] = {"pass": True, "ports": ["VNB", "VPB"]}
    res["seconds"] = 3.0
    assert V.sim(CELL, res, FOUR + ["well_ties"]) == (True, [], 0.0)


@pytest.mark.parametrize("ok, m", [gate("sim", "past:fail", False, 0.0, id="pass-false"),
                                   gate("sim", "past:fail", True, -EPS, id="margin-below-zero")])
def test_sim_a_corner_failing_or_below_zero_fails(ok, m):
    assert V.sim(CELL, {FOUR[0]: {"pass": ok, "margin": m}}, FOUR[:1])[0] is False


@pytest.mark.gate("sim", "single:fail")
def test_sim_one_corner_of_four_fails_alone():
    ok, bad, worst = V.sim(CELL, corners_with((True, -EPS), (True, EPS)), FOUR)
    assert not ok and bad == [f"{FOUR[2]}: margin {-EPS}"] and worst == -EPS


@pytest.mark.gate("sim", "single:fail")
def test_sim_a_taps_well_ties_fail_alone():
    res = {c: {"pass": True, "margin": 1.0} for c in FOUR}
    res["well_ties"] = {"pass": False, "ports": ["VGND", "VNB"]}
    ok, bad, _ = V.sim(CELL, res, FOUR + ["well_ties"])
    assert not ok and bad == ["well_ties: ['VGND', 'VNB']"]


@pytest.mark.parametrize("res, required, what", [
    gate("sim", "garbled:corner missing", {c: {"pass": True, "margin": 1.0} for c in FOUR[:3]}, FOUR, FOUR[3], id="corner"),
    gate("sim", "garbled:empty", {}, FOUR, "result", id="empty"),
    gate("sim", "garbled:empty", {FOUR[0]: {}}, FOUR[:1], FOUR[0], id="empty-corner"),
    gate("sim", "garbled:required", {FOUR[0]: {"pass": True}}, [], "required", id="nothing-required"),
    *[gate("sim", "garbled:pass", {FOUR[0]: {"pass": g, "margin": 1.0}}, FOUR[:1], f"{FOUR[0]}/pass", id=f"pass-{g!r}")
      for g in (None, "yes", 1)],
    *[gate("sim", "garbled:margin", {FOUR[0]: {"pass": True, "margin": g}}, FOUR[:1], f"{FOUR[0]}/margin", id=f"m-{g!r}")
      for g in GARBAGE]])
def test_sim_garbled_result_stops(res, required, what):
    raises_naming("sim", what, V.sim, CELL, res, required)


@pytest.mark.parametrize("order", [gate("sim", "worst:ascending", "ascending"), gate("sim", "worst:descending", "descending")])
def test_sim_worst_margin_over_corners(order):
    ms = [0.1, 0.3] if order == "ascending" else [0.3, 0.1]
    assert V.sim(CELL, {c: {"pass": True, "margin": m} for c, m in zip(FOUR, ms)}, FOUR[:2]) == (True, [], 0.1)


# ------------------------------------------------------------------ the STSCL report
VSW = STSCL.vsw
FLOOR_NUT = SIM.stscl_floor_nut


def n_ut_for(term: str) -> float:
    """n U_T that puts the floor at half of MIN_SW V_SW (the V_SW term binds) or twice it (the floor binds)."""
    return MIN_SW * VSW / FLOOR_NUT * (2 if term == "floor" else 0.5)


def swing_limit(term: str) -> float:
    return FLOOR_NUT * n_ut_for(term) if term == "floor" else MIN_SW * VSW


def swing_with(term: str, inside: bool, hi: float | None = None):
    s = swing_limit(term) * (1 + EPS if inside else 1 - EPS)
    return V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for(term), s if hi is None else hi, -s)


@pytest.mark.parametrize("term", [gate("stscl.swing", "inside", t, id=t) for t in ("floor", "v_sw")])
def test_stscl_swing_one_step_inside_passes(term):
    ok, swing, floor = swing_with(term, True)
    assert ok and floor == pytest.approx(FLOOR_NUT * n_ut_for(term))


@pytest.mark.parametrize("term", [gate("stscl.swing", "past:low:floor", "floor")])
def test_stscl_swing_at_the_floor_fails(term):
    s = swing_limit(term)
    assert not V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for(term), s, -s)[0]


@pytest.mark.gate("stscl.swing", "inside")
def test_stscl_swing_at_min_swing_passes():
    s = swing_limit("v_sw")
    assert V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for("v_sw"), s, -s)[0]


@pytest.mark.parametrize("term", [gate("stscl.swing", f"past:low:{t}", t, id=t) for t in ("floor", "v_sw")])
def test_stscl_swing_one_step_past_fails(term):
    assert not swing_with(term, False)[0]


@pytest.mark.parametrize("term", [gate("stscl.swing", f"single:low:{t}", t, id=t) for t in ("floor", "v_sw")])
def test_stscl_swing_one_edge_of_two_fails_alone(term):
    s_in, s_past = (swing_limit(term) * (1 + k) for k in (EPS, -EPS))
    assert not V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for(term), s_in, -s_past)[0]
    assert not V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for(term), s_past, -s_in)[0]


@pytest.mark.parametrize("args, what", [
    gate("stscl.swing", "garbled:swing", (VSW, 0.01, None, -0.2), "swing hi", id="hi-none"),
    gate("stscl.swing", "garbled:swing", (VSW, 0.01, 0.2, math.nan), "swing lo", id="lo-nan"),
    gate("stscl.swing", "garbled:n U_T", (VSW, 0.0, 0.2, -0.2), "n U_T", id="nut-zero"),
    gate("stscl.swing", "garbled:V_SW", (None, 0.01, 0.2, -0.2), "V_SW", id="vsw-none")])
def test_stscl_swing_garbled_stops(args, what):
    raises_naming("stscl_report", what, V.stscl_swing, CELL, STSCL.name, *args)


@pytest.mark.parametrize("order", [gate("stscl.swing", "worst:ascending", "ascending"),
                                   gate("stscl.swing", "worst:descending", "descending")])
def test_stscl_swing_is_the_lesser_edge(order):
    near, far = swing_limit("v_sw") * (1 + EPS), VSW
    hi, lo = (near, -far) if order == "ascending" else (far, -near)
    ok, swing, _ = V.stscl_swing(CELL, STSCL.name, VSW, n_ut_for("v_sw"), hi, lo)
    assert ok and swing == near


@pytest.mark.gate("stscl.gain", "inside")
def test_stscl_gain_one_step_inside_passes():
    assert V.stscl_gain(CELL, STSCL.name, SIM.stscl_min_gain * (1 + EPS))


@pytest.mark.parametrize("step", [gate("stscl.gain", "past:low", k, id=f"{k}") for k in (0.0, EPS)])
def test_stscl_gain_at_or_one_step_below_fails(step):
    assert not V.stscl_gain(CELL, STSCL.name, SIM.stscl_min_gain * (1 - step))


@pytest.mark.parametrize("g", [gate("stscl.gain", "garbled:gain", g, id=repr(g)) for g in GARBAGE])
def test_stscl_gain_garbled_stops(g):
    raises_naming("stscl_report", "gain", V.stscl_gain, CELL, STSCL.name, g)


# the extracted-load bench against the schematic-load bench: C_wire 0.5 fF per pin, 10 nA, V_SW
# 0.35 V: 4 loads predict 4 x 0.5 fF x 35 MOhm added
WIRE = dict(c_wire=0.5e-15, vsw=0.35, iss=10e-9, fanout=4)
WANT = 4 * 0.5e-15 * 0.35 / 10e-9
D0 = [300e-9, 320e-9]


def _wired(ratio, edge=None):
    """The extracted bench's edges: each the schematic's plus ratio x the prediction (edge: that
    edge alone moved, by twice the step so that the mean moves by it)."""
    if edge is None:
        return [d + ratio * WANT for d in D0]
    return [d + (1 + (2 * (ratio - 1) if k == edge else 0)) * WANT for k, d in enumerate(D0)]


@pytest.mark.parametrize("side", [gate("stscl.load_wiring", "inside", s, id=f"{s:+d}") for s in (1, -1)])
def test_stscl_load_wiring_one_step_inside_the_tolerance_passes(side):
    r = 1 + side * SIM.load_wiring_tol * (1 - EPS)
    ok, ratio = V.stscl_load_wiring(CELL, STSCL.name, D0, _wired(r), **WIRE)
    assert ok and ratio == pytest.approx(r)


@pytest.mark.parametrize("side, r", [
    gate("stscl.load_wiring", "past:high", 1, 1 + SIM.load_wiring_tol * (1 + EPS), id="high"),
    gate("stscl.load_wiring", "past:low", -1, 1 - SIM.load_wiring_tol * (1 + EPS), id="low"),
    gate("stscl.load_wiring", "past:low", -1, 0.0, id="no-wiring"),
    gate("stscl.load_wiring", "past:high", 1, 2.0, id="counted-twice")])
def test_stscl_load_wiring_one_step_past_the_tolerance_or_a_bench_without_the_wiring_fails(side, r):
    for edge in (None, 0, 1):
        ok, ratio = V.stscl_load_wiring(CELL, STSCL.name, D0, _wired(r, edge), **WIRE)
        assert not ok and ratio == pytest.approx(r), edge


@pytest.mark.parametrize("d_sch, d_ext, what", [
    gate("stscl.load_wiring", "garbled", [None, 3e-7], _wired(1), "schematic-load delay up", id="sch-none"),
    gate("stscl.load_wiring", "garbled", D0, [3e-7, math.nan], "extracted-load delay down", id="ext-nan"),
    gate("stscl.load_wiring", "garbled", D0, [3e-7], "edges", id="ext-one-edge"),
    gate("stscl.load_wiring", "garbled", None, D0, "edges", id="sch-missing")])
def test_stscl_load_wiring_garbled_stops(d_sch, d_ext, what):
    raises_naming("stscl_report", what, V.stscl_load_wiring, CELL, STSCL.name, d_sch, d_ext, *WIRE.values())


@pytest.mark.parametrize("field", [gate("stscl.load_wiring", "garbled", f, id=f) for f in ("c_wire", "vsw", "iss")])
def test_stscl_load_wiring_without_its_prediction_stops(field):
    w = {**WIRE, field: 0.0}
    raises_naming("stscl_report", {"c_wire": "C_wire", "vsw": "V_SW", "iss": "I_SS"}[field], V.stscl_load_wiring,
                  CELL, STSCL.name, D0, _wired(1), *w.values())


CHAIN = MIN_SW * VSW


@pytest.mark.parametrize("sign", [gate("stscl.chain", "inside", s, id=f"{s:+d}") for s in (1, -1)])
def test_stscl_chain_one_step_inside_passes_either_alternation(sign):
    for k in (EPS, 0.0):
        ok, level = V.stscl_chain(CELL, STSCL.name, VSW, sign * CHAIN * (1 + k), -sign * CHAIN * (1 + k))
        assert ok and level == pytest.approx(CHAIN * (1 + k))


@pytest.mark.gate("stscl.chain", "past:low:level")
def test_stscl_chain_one_step_short_fails():
    assert not V.stscl_chain(CELL, STSCL.name, VSW, CHAIN * (1 - EPS), -CHAIN * (1 - EPS))[0]


@pytest.mark.parametrize("sign", [gate("stscl.chain", "past:low:alternation", s, id=f"{s:+d}") for s in (1, -1)])
def test_stscl_chain_levels_of_one_sign_fail(sign):
    assert not V.stscl_chain(CELL, STSCL.name, VSW, sign * CHAIN * 2, sign * CHAIN * 2)[0]


@pytest.mark.parametrize("edge", [gate("stscl.chain", "single:low:level", e, id=e) for e in ("hi", "lo")])
def test_stscl_chain_one_edge_short_fails_alone(edge):
    good, short = CHAIN * (1 + EPS), CHAIN * (1 - EPS)
    hi, lo = (short, -good) if edge == "hi" else (good, -short)
    ok, level = V.stscl_chain(CELL, STSCL.name, VSW, hi, lo)
    assert not ok and level == short


@pytest.mark.parametrize("edge", [gate("stscl.chain", "single:low:alternation", e, id=e) for e in ("hi", "lo")])
def test_stscl_chain_one_edge_of_the_wrong_sign_fails_alone(edge):
    hi, lo = (-CHAIN * 2, -CHAIN * 2) if edge == "hi" else (CHAIN * 2, CHAIN * 2)
    assert not V.stscl_chain(CELL, STSCL.name, VSW, hi, lo)[0]


@pytest.mark.parametrize("hi, lo, what", [
    gate("stscl.chain", "garbled:level", None, -CHAIN, "chain hi", id="hi-none"),
    gate("stscl.chain", "garbled:level", CHAIN, math.nan, "chain lo", id="lo-nan"),
    gate("stscl.chain", "garbled:level", CHAIN, "x", "chain lo", id="lo-str")])
def test_stscl_chain_garbled_stops(hi, lo, what):
    raises_naming("stscl_report", what, V.stscl_chain, CELL, STSCL.name, VSW, hi, lo)


@pytest.mark.parametrize("order", [gate("stscl.chain", "worst:ascending", "ascending"),
                                   gate("stscl.chain", "worst:descending", "descending")])
def test_stscl_chain_level_is_the_lesser_edge(order):
    near, far = CHAIN * (1 + EPS), CHAIN * 2
    hi, lo = (near, -far) if order == "ascending" else (far, -near)
    assert V.stscl_chain(CELL, STSCL.name, VSW, hi, lo) == (True, near)


# ------------------------------------------------------------------ the STSCL report: output capacitance split
CAP_TOTAL = 10e-15
CAP_PARTS = {p: (k + 1) * 1e-15 for k, p in enumerate(SIM.cap_parts)}   # planted, all distinct
CAP_TERMS = ("sum", "frequency")
CAP_TOL = {"sum": SIM.cap_split_tol, "frequency": SIM.cap_freq_tol}


def cap_state(side: str | None = None, term: str | None = None, inside: bool = True) -> dict:
    """One state's split: parts + rest equal to the total and the total at the higher frequency
    equal to it, but for `term`, put one step inside or past its tolerance above (high) or below
    (low) the total."""
    off = {t: 0.0 for t in CAP_TERMS}
    if side:
        off[term] = CAP_TOL[term] * (1 - EPS if inside else 1 + EPS) * (1 if side == "high" else -1)
    rest = CAP_TOTAL * (1 + off["sum"]) - sum(CAP_PARTS.values())
    return {"total": CAP_TOTAL, "total_hf": CAP_TOTAL * (1 + off["frequency"]), "rest": rest,
            "parts": dict(CAP_PARTS)}


def cap_states(planted: dict | None = None, only: str | None = None) -> dict:
    """Every state of SIM.cap_states with the planted state (of only, or of every state when
    only is None); the others exact."""
    return {s: cap_state(**planted) if planted and (only is None or s == only) else cap_state()
            for s in SIM.cap_states}


CAP_SIDES_TERMS = [(s, t) for s in ("high", "low") for t in CAP_TERMS]


@pytest.mark.parametrize("side, term", [gate("stscl.cap_split", "inside", s, t, id=f"{s}-{t}") for s, t in CAP_SIDES_TERMS])
def test_cap_split_one_step_inside_passes(side, term):
    ok, bad, err = V.stscl_cap_split(CELL, STSCL.name, cap_states({"side": side, "term": term, "inside": True}))
    assert ok and bad == []
    assert err == pytest.approx(SIM.cap_split_tol * (1 - EPS) if term == "sum" else 0.0, abs=1e-12)


@pytest.mark.gate("stscl.cap_split", "inside")
def test_cap_split_exact_passes():
    assert V.stscl_cap_split(CELL, STSCL.name, cap_states()) == (True, [], pytest.approx(0.0, abs=1e-12))


@pytest.mark.parametrize("side, term", [gate("stscl.cap_split", f"past:{s}:{t}", s, t, id=f"{s}-{t}")
                                        for s, t in CAP_SIDES_TERMS])
def test_cap_split_one_step_past_fails(side, term):
    ok, bad, _ = V.stscl_cap_split(CELL, STSCL.name, cap_states({"side": side, "term": term, "inside": False}))
    assert not ok and len(bad) == len(SIM.cap_states)
    assert all(("above" if side == "high" else "below") in b for b in bad)


@pytest.mark.parametrize("side, term, state", [gate("stscl.cap_split", f"single:{s}:{t}", s, t, st, id=f"{s}-{t}-{st}")
                                               for s, t in CAP_SIDES_TERMS for st in SIM.cap_states])
def test_cap_split_one_state_past_fails_alone(side, term, state):
    ok, bad, _ = V.stscl_cap_split(CELL, STSCL.name, cap_states({"side": side, "term": term, "inside": False}, state))
    assert not ok and len(bad) == 1 and bad[0].startswith(f"{state}:")


@pytest.mark.parametrize("part", [gate("stscl.cap_split", "past:low:sum", p, id=p) for p in SIM.cap_parts])
def test_cap_split_with_one_part_zeroed_fails(part):
    """A part left out of the sum (its value dropped to zero) moves the sum by its own size: every
    planted part is larger than the tolerance of the total."""
    states = cap_states()
    states[SIM.cap_states[0]]["parts"][part] = 0.0
    ok, bad, err = V.stscl_cap_split(CELL, STSCL.name, states)
    assert not ok and err == pytest.approx(CAP_PARTS[part] / CAP_TOTAL)


def _without(states, *keys):
    d = states
    for k in keys[:-1]:
        d = d[k]
    del d[keys[-1]]
    return states


def _set(states, state, value, *keys):
    d = states[state]
    for k in keys[:-1]:
        d = d[k]
    d[keys[-1]] = value
    return states


CAP_GARBLED = [
    *[gate("stscl.cap_split", "garbled:part missing", lambda s, p=p: _without(s, "mid", "parts", p), f"mid/{p}",
           id=f"no-{p}") for p in SIM.cap_parts],
    gate("stscl.cap_split", "garbled:part unknown", lambda s: _set(s, "hi", 1e-15, "parts", "planted"), "hi/parts",
         id="unknown-part"),
    gate("stscl.cap_split", "garbled:state missing", lambda s: _without(s, "lo"), "output capacitance/lo", id="no-lo"),
    gate("stscl.cap_split", "garbled:total missing", lambda s: _without(s, "hi", "total"), "hi/total", id="no-total"),
    gate("stscl.cap_split", "garbled:rest missing", lambda s: _without(s, "hi", "rest"), "hi/rest", id="no-rest"),
    gate("stscl.cap_split", "garbled:total zero", lambda s: _set(s, "mid", 0.0, "total"), "mid/total", id="total-zero"),
    gate("stscl.cap_split", "garbled:parts", lambda s: _set(s, "mid", [1e-15], "parts"), "mid/parts", id="parts-list"),
    gate("stscl.cap_split", "garbled:result", lambda s: None, "output capacitance", id="none"),
    *[gate("stscl.cap_split", "garbled:value", lambda s, g=g: _set(s, "lo", g, "parts", SIM.cap_parts[-1]),
           f"lo/{SIM.cap_parts[-1]}", id=f"part-{g!r}") for g in GARBAGE],
    *[gate("stscl.cap_split", "garbled:value", lambda s, g=g: _set(s, "hi", g, "total_hf"), "hi/total_hf",
           id=f"hf-{g!r}") for g in GARBAGE],
]


@pytest.mark.parametrize("damage, what", CAP_GARBLED)
def test_cap_split_garbled_stops(damage, what):
    raises_naming("stscl_report", what, V.stscl_cap_split, CELL, STSCL.name, damage(cap_states()))


@pytest.mark.parametrize("order", [gate("stscl.cap_split", "worst:ascending", "ascending"),
                                   gate("stscl.cap_split", "worst:descending", "descending")])
def test_cap_split_error_is_the_worst_state(order):
    errs = [SIM.cap_split_tol * 0.25, -SIM.cap_split_tol * 0.5, SIM.cap_split_tol * 0.75]
    errs = errs if order == "ascending" else errs[::-1]
    states = {}
    for s, e in zip(SIM.cap_states, errs):
        states[s] = cap_state()
        states[s]["rest"] += CAP_TOTAL * e
    ok, bad, err = V.stscl_cap_split(CELL, STSCL.name, states)
    assert ok and err == pytest.approx(SIM.cap_split_tol * 0.75)


# ------------------------------------------------------------------ the STSCL unit loop's yield
UNIT_FLOOR = 0.196   # 4 n U_T at ss 100 C, V
UNIT_N = 40          # samples per gate and corner
UNIT_SIGMA = 0.040   # the swing's sigma, V
UNIT_SE = math.sqrt(1 + 3 ** 2 / 2) * UNIT_SIGMA / math.sqrt(UNIT_N)   # one standard error of mean - 3 sigma
UNIT_WHERE = [f"acscl_scl__{g}@{c}" for g in ("buf_1", "and2_1", "ao22_1") for c in FOUR]   # 12 gate@corners
UNIT_TERMS = ("three_sigma", "below_floor")


def unit_entry(ratio: float = 1.5, below: int = 0) -> dict:
    """One gate@corner: mean - 3 sigma at `ratio` x the floor once its standard error is taken
    off, `below` samples below the floor."""
    return {"three_sigma": ratio * UNIT_FLOOR + UNIT_SE, "floor": UNIT_FLOOR, "sigma": UNIT_SIGMA,
            "below_floor": below}


def unit_planted(term: str | None = None, inside: bool = True, only: str | None = None) -> dict:
    """Every gate@corner of UNIT_WHERE at its term's limit: one step inside it (the figure less its
    error 1 + EPS of the floor; 0 samples below) or one step past it (1 - EPS of the floor; 1
    sample below), at `only` or everywhere; the other term and the other gate@corners well inside."""
    out = {}
    for w in UNIT_WHERE:
        e = unit_entry()
        if term and (only is None or w == only):
            e = unit_entry(ratio=1 + EPS) if term == "three_sigma" and inside else \
                unit_entry(ratio=1 - EPS) if term == "three_sigma" else unit_entry(below=0 if inside else 1)
        out[w] = e
    return out


@pytest.mark.parametrize("term", [gate("unit.yield", "inside", t, id=t) for t in UNIT_TERMS])
def test_unit_yield_one_step_inside_passes(term):
    ok, least, where, below = V.unit_yield(CELL, unit_planted(term, inside=True), UNIT_N)
    assert ok and below == {}
    if term == "three_sigma":
        assert least == pytest.approx(1 + EPS) and where == UNIT_WHERE[0]
    else:
        assert least == pytest.approx(1.5)


@pytest.mark.parametrize("term", [gate("unit.yield", f"past:short:{t}", t, id=t) for t in UNIT_TERMS])
def test_unit_yield_one_step_past_fails(term):
    ok, least, where, below = V.unit_yield(CELL, unit_planted(term, inside=False), UNIT_N)
    assert not ok
    if term == "three_sigma":
        assert least == pytest.approx(1 - EPS) and below == {}
    else:
        assert least == pytest.approx(1.5) and below == {w: 1 for w in UNIT_WHERE}, "each named, one sample each"


@pytest.mark.gate("unit.yield", "past:short:three_sigma")
def test_unit_yield_at_the_floor_fails():
    """At the floor exactly (less its error): not above it, so not met."""
    mc = {w: unit_entry(ratio=1.0) for w in UNIT_WHERE}
    ok, least, _, below = V.unit_yield(CELL, mc, UNIT_N)
    assert not ok and least == pytest.approx(1.0) and below == {}


@pytest.mark.parametrize("term, only", [gate("unit.yield", f"single:short:{t}", t, w, id=f"{t}-{w.split('__')[1]}")
                                        for t in UNIT_TERMS for w in (UNIT_WHERE[0], UNIT_WHERE[6], UNIT_WHERE[-1])])
def test_unit_yield_one_gate_corner_of_twelve_fails_alone(term, only):
    ok, least, where, below = V.unit_yield(CELL, unit_planted(term, inside=False, only=only), UNIT_N)
    assert not ok
    if term == "three_sigma":
        assert where == only and least == pytest.approx(1 - EPS) and below == {}
    else:
        assert below == {only: 1} and least == pytest.approx(1.5), "the rest pass: their figures stay well inside"


@pytest.mark.gate("unit.yield", "single:short:below_floor")
def test_unit_yield_many_samples_below_at_one_gate_corner_are_counted_there():
    mc = {w: unit_entry(below=UNIT_N if w == UNIT_WHERE[3] else 0) for w in UNIT_WHERE}
    ok, _, _, below = V.unit_yield(CELL, mc, UNIT_N)
    assert not ok and below == {UNIT_WHERE[3]: UNIT_N}


@pytest.mark.gate("unit.yield", "past:short:below_floor")
def test_unit_yield_samples_below_fail_even_with_the_figure_well_above():
    """The skewed swing: mean - 3 sigma reads far above the floor, yet samples are below it."""
    mc = {w: unit_entry(ratio=3.0, below=2 if w == UNIT_WHERE[1] else 0) for w in UNIT_WHERE}
    ok, least, where, below = V.unit_yield(CELL, mc, UNIT_N)
    assert not ok and least == pytest.approx(3.0) and below == {UNIT_WHERE[1]: 2}


def _unit_set(field, value):
    mc = unit_planted()
    mc[UNIT_WHERE[5]][field] = value
    return mc


def _unit_drop(field):
    mc = unit_planted()
    del mc[UNIT_WHERE[5]][field]
    return mc


UNIT_GARBLED = [
    gate("unit.yield", "garbled:count missing", lambda: _unit_drop("below_floor"), f"{UNIT_WHERE[5]}/below_floor",
         id="count-missing"),
    *[gate("unit.yield", "garbled:count", lambda g=g: _unit_set("below_floor", g), f"{UNIT_WHERE[5]}/below_floor",
           id=f"count-{g!r}") for g in [*GARBAGE, 1.0, -1, UNIT_N + 1, [1]]],
    gate("unit.yield", "garbled:figure missing", lambda: _unit_drop("three_sigma"), f"{UNIT_WHERE[5]}/mean - 3 sigma",
         id="figure-missing"),
    *[gate("unit.yield", "garbled:figure", lambda g=g: _unit_set("three_sigma", g), f"{UNIT_WHERE[5]}/mean - 3 sigma",
           id=f"figure-{g!r}") for g in GARBAGE],
    gate("unit.yield", "garbled:floor", lambda: _unit_set("floor", 0.0), f"{UNIT_WHERE[5]}/floor", id="floor-zero"),
    gate("unit.yield", "garbled:sigma", lambda: _unit_drop("sigma"), f"{UNIT_WHERE[5]}/sigma", id="sigma-missing"),
    gate("unit.yield", "garbled:entry", lambda: {**unit_planted(), UNIT_WHERE[5]: None}, f"{UNIT_WHERE[5]}/floor",
         id="entry-none"),
    gate("unit.yield", "garbled:result", lambda: {}, "monte carlo", id="empty"),
]


@pytest.mark.parametrize("damage, what", UNIT_GARBLED)
def test_unit_yield_garbled_stops(damage, what):
    raises_naming("unit", what, V.unit_yield, CELL, damage(), UNIT_N)


@pytest.mark.parametrize("n", [gate("unit.yield", "garbled:samples", n, id=f"samples-{n!r}") for n in (1, None, 40.0, True)])
def test_unit_yield_garbled_sample_count_stops(n):
    raises_naming("unit", "samples", V.unit_yield, CELL, unit_planted(), n)


@pytest.mark.parametrize("order", [gate("unit.yield", "worst:least margin ascending", "ascending"),
                                   gate("unit.yield", "worst:least margin descending", "descending")])
def test_unit_yield_least_margin_in_either_order(order):
    ratios = [1.2, 1.8, 1.5] if order == "ascending" else [1.5, 1.8, 1.2]
    mc = {w: unit_entry(ratio=r) for w, r in zip(UNIT_WHERE, ratios)}
    ok, least, where, _ = V.unit_yield(CELL, mc, UNIT_N)
    assert ok and least == pytest.approx(1.2) and where == UNIT_WHERE[ratios.index(1.2)]


@pytest.mark.parametrize("order", [gate("unit.yield", "worst:most below ascending", "ascending"),
                                   gate("unit.yield", "worst:most below descending", "descending")])
def test_unit_yield_most_samples_below_first_in_either_order(order):
    counts = [1, 3, 2] if order == "ascending" else [2, 3, 1]
    mc = {w: unit_entry(below=k) for w, k in zip(UNIT_WHERE, counts)}
    ok, _, _, below = V.unit_yield(CELL, mc, UNIT_N)
    assert not ok and list(below.values()) == [3, 2, 1] and next(iter(below)) == UNIT_WHERE[counts.index(3)]
    assert below == {w: k for w, k in zip(UNIT_WHERE, counts)}


# ------------------------------------------------------------------ the mismatch report's chain
CHAIN_FLOOR = 0.196                 # 4 n U_T at ss 100 C, V
CHAIN_N = 20                        # samples
STAGES = SIM.mc_chain_stages
CHAIN_GOOD = 0.300                  # a stage well above the floor, V


def chain_samples(value: float | None = None, sample: int = 7, stage: int = 2) -> list[list[float]]:
    """CHAIN_N samples of STAGES stages, each at CHAIN_GOOD but one: `value` at (sample, stage)."""
    out = [[CHAIN_GOOD] * STAGES for _ in range(CHAIN_N)]
    if value is not None:
        out[sample][stage] = value
    return out


@pytest.mark.parametrize("step", [gate("mismatch.chain", "inside", k, id=f"{k}") for k in (EPS, 0.0)])
def test_mismatch_chain_every_stage_at_or_one_step_above_the_floor_passes(step):
    """Every stage of every sample one step above the floor, or on it (not below it)."""
    v = CHAIN_FLOOR * (1 + step)
    ok, below, wrong, least, at = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, [[v] * STAGES] * CHAIN_N)
    assert (ok, below, wrong) == (True, 0, 0) and least == v and at == (0, 0)


@pytest.mark.gate("mismatch.chain", "past:low:floor")
def test_mismatch_chain_every_stage_one_step_below_the_floor_fails():
    v = CHAIN_FLOOR * (1 - EPS)
    ok, below, wrong, least, _ = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, [[v] * STAGES] * CHAIN_N)
    assert (ok, below, wrong, least) == (False, CHAIN_N, 0, v)


@pytest.mark.parametrize("value", [gate("mismatch.chain", "past:low:sign", -CHAIN_GOOD, id="wrong-way"),
                                   gate("mismatch.chain", "past:low:sign", -EPS, id="just-wrong"),
                                   gate("mismatch.chain", "past:low:sign", 0.0, id="zero")])
def test_mismatch_chain_a_stage_resolving_the_wrong_way_fails(value):
    """A stage of the wrong sign, its magnitude well above the floor or not; at zero it has no
    sign but is below any floor."""
    ok, below, wrong, least, _ = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, [[value] * STAGES] * CHAIN_N)
    assert (ok, below, wrong, least) == (False, CHAIN_N, CHAIN_N if value < 0 else 0, value)


@pytest.mark.parametrize("stage", [gate("mismatch.chain", "single:low:floor", j, id=f"stage{j + 1}") for j in range(STAGES)])
def test_mismatch_chain_one_stage_of_four_below_the_floor_fails_alone(stage):
    """One stage of one sample one step below the floor, the other three stages and every other
    sample well above it: that sample fails, and the chain with it."""
    v = CHAIN_FLOOR * (1 - EPS)
    ok, below, wrong, least, at = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, chain_samples(v, 7, stage))
    assert (ok, below, wrong, least, at) == (False, 1, 0, v, (7, stage))
    ok, below, _, least, _ = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, chain_samples(CHAIN_FLOOR * (1 + EPS), 7, stage))
    assert ok and below == 0, "one step above the floor at the same stage passes"


@pytest.mark.parametrize("stage", [gate("mismatch.chain", "single:low:sign", j, id=f"stage{j + 1}") for j in range(STAGES)])
def test_mismatch_chain_one_stage_of_four_the_wrong_way_fails_alone(stage):
    ok, below, wrong, least, at = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, chain_samples(-CHAIN_GOOD, 12, stage))
    assert (ok, below, wrong, least, at) == (False, 1, 1, -CHAIN_GOOD, (12, stage))


@pytest.mark.gate("mismatch.chain", "single:low:floor")
def test_mismatch_chain_counts_the_samples_that_fail_once_each():
    """Two samples with a stage below the floor, one of them with two such stages and one of the
    wrong sign: two samples below, one of them the wrong way."""
    s = chain_samples()
    s[3][0] = s[3][3] = CHAIN_FLOOR / 2
    s[3][1] = -0.05
    s[15][2] = CHAIN_FLOOR * (1 - EPS)
    ok, below, wrong, least, at = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, s)
    assert (ok, below, wrong, least, at) == (False, 2, 1, -0.05, (3, 1))


def _chain_with(sample, stage, value):
    s = chain_samples()
    s[sample] = list(s[sample])
    s[sample][stage] = value
    return s


CHAIN_GARBLED = [
    *[gate("mismatch.chain", "garbled:stage", lambda g=g: _chain_with(5, 2, g), "sample 5/stage 3", id=f"stage-{g!r}")
      for g in GARBAGE],
    gate("mismatch.chain", "garbled:stage count", lambda: [*chain_samples()[:4], [CHAIN_GOOD] * (STAGES - 1),
                                                           *chain_samples()[5:]], "sample 4", id="a-stage-short"),
    gate("mismatch.chain", "garbled:stage count", lambda: [*chain_samples()[:4], [CHAIN_GOOD] * (STAGES + 1),
                                                           *chain_samples()[5:]], "sample 4", id="a-stage-over"),
    gate("mismatch.chain", "garbled:sample", lambda: [*chain_samples()[:9], None, *chain_samples()[10:]], "sample 9",
         id="sample-none"),
    gate("mismatch.chain", "garbled:sample", lambda: [*chain_samples()[:9], CHAIN_GOOD, *chain_samples()[10:]],
         "sample 9", id="sample-number"),
    gate("mismatch.chain", "garbled:samples", lambda: [], "samples", id="no-samples"),
    gate("mismatch.chain", "garbled:samples", lambda: None, "samples", id="samples-none"),
]


@pytest.mark.parametrize("damage, what", CHAIN_GARBLED)
def test_mismatch_chain_garbled_sample_stops(damage, what):
    raises_naming("mismatch", f"{STSCL.name}/{what}", V.mismatch_chain, CELL, STSCL.name, CHAIN_FLOOR, damage())


@pytest.mark.parametrize("floor", [gate("mismatch.chain", "garbled:floor", f, id=repr(f)) for f in [*GARBAGE, 0.0, -0.1]])
def test_mismatch_chain_garbled_floor_stops(floor):
    raises_naming("mismatch", f"{STSCL.name}/floor", V.mismatch_chain, CELL, STSCL.name, floor, chain_samples())


@pytest.mark.parametrize("order", [gate("mismatch.chain", "worst:least stage ascending", "ascending"),
                                   gate("mismatch.chain", "worst:least stage descending", "descending")])
def test_mismatch_chain_least_stage_in_either_order(order):
    """Unequal stages within a sample and unequal samples, in both orders: the least and where it
    is, whichever comes first."""
    values = [0.21, 0.25, 0.23, 0.29] if order == "ascending" else [0.29, 0.23, 0.25, 0.21]
    s = chain_samples()
    s[2] = list(values)
    s[11] = [v + 0.002 for v in values[::-1]]
    ok, below, wrong, least, at = V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, s)
    assert ok and least == 0.21 and at == (2, values.index(0.21))
    s[2], s[11] = s[11], s[2]
    assert V.mismatch_chain(CELL, STSCL.name, CHAIN_FLOOR, s)[3:] == (0.21, (11, values.index(0.21)))


# ------------------------------------------------------------------ the cell
@pytest.mark.gate("cell", "inside")
def test_cell_clean_when_every_verdict_passes():
    assert V.cell(CELL, True, "match", True) is True


@pytest.mark.parametrize("drc, lvs, sim", [
    gate("cell", "past:fail:drc", False, "match", True, id="drc"),
    gate("cell", "past:fail:lvs", True, "no match", True, id="lvs"),
    gate("cell", "past:fail:lvs", True, "", True, id="lvs-empty"),
    gate("cell", "past:fail:sim", True, "match", False, id="sim")])
def test_cell_not_clean_when_one_verdict_fails(drc, lvs, sim):
    assert V.cell(CELL, drc, lvs, sim) is False


@pytest.mark.parametrize("drc, lvs, sim, what", [
    gate("cell", "garbled:drc", None, "match", True, "drc", id="drc-none"),
    gate("cell", "garbled:lvs", True, None, True, "lvs", id="lvs-none"),
    gate("cell", "garbled:sim", True, "match", 1, "sim", id="sim-int")])
def test_cell_garbled_verdict_stops(drc, lvs, sim, what):
    raises_naming("cell", what, V.cell, CELL, drc, lvs, sim)


# ------------------------------------------------------------------ the flow records what it cannot judge
def _planted_build(tmp_path, name: str, drc_res: dict):
    d = flow.cell_dir(name, tmp_path)
    d.mkdir(parents=True)
    (d / "netlist.json").write_text(json.dumps({"seconds": 0.0}))
    (d / "layout.json").write_text(json.dumps({"seconds": 0.0, "width_sites": 3, "access_points": {}}))
    (d / "drc.json").write_text(json.dumps(drc_res))


@pytest.mark.parametrize("drop", [gate("drc", "garbled:deck missing in the flow", "klayout", id="deck"),
                                  gate("drc", "garbled:context missing in the flow", None, id="context")])
def test_flow_check_records_a_drc_result_it_cannot_judge(tmp_path, drop):
    name = "acscl_cmos__inv_1"
    res = drc_clean()
    if drop:
        del res["array"][drop]
    else:
        del res["array"]
    _planted_build(tmp_path, name, res)
    rec = flow.check(name, tmp_path, progress=lambda m: None, done=("netlist", "layout", "drc"))
    assert not rec["clean"] and rec["error"]["stage"] == "drc"
    assert rec["error"]["message"].startswith("array/klayout: no result" if drop else "context array: no result")


# ------------------------------------------------------------------ Liberty: the driven check
LIM = LIBERTY.driven_max_error
DARCS = ["A->Y", "B->Y"]


def driven_rows(errors: dict | None = None) -> list[dict]:
    """Two arcs x two cases x both delay tables, the table 3% above the simulation but where
    errors ((arc, table) -> relative error) says otherwise."""
    errors = errors or {}
    return [{"arc": a, "table": t, "case": c, "sim": 1e-10 * (1 + c),
             "lib": 1e-10 * (1 + c) * (1 + errors.get((a, t), 0.03))} for a in DARCS for t in V.DELAYS for c in (0, 1)]


@pytest.mark.gate("liberty.driven", "inside")
@pytest.mark.parametrize("err", [LIM * (1 - EPS), -LIM * (1 - EPS)])
def test_liberty_driven_just_inside_the_limit_passes(err):
    ok, bad, worst = V.liberty_driven(CELL, "c", DARCS, driven_rows({(a, t): err for a in DARCS for t in V.DELAYS}))
    assert ok and not bad and worst == pytest.approx(abs(err))


@pytest.mark.parametrize("side, table", [gate("liberty.driven", f"past:{s}:{t}", s, t, id=f"{s}-{t}")
                                         for s in ("slow", "fast") for t in V.DELAYS])
def test_liberty_driven_one_step_past_fails(side, table):
    err = LIM * (1 + EPS) * (1 if side == "slow" else -1)
    ok, bad, _ = V.liberty_driven(CELL, "c", DARCS, driven_rows({(a, table): err for a in DARCS}))
    assert not ok and len(bad) == 4 and all(table in b and side in b for b in bad), bad


@pytest.mark.parametrize("side, table", [gate("liberty.driven", f"single:{s}:{t}", s, t, id=f"{s}-{t}")
                                         for s in ("slow", "fast") for t in V.DELAYS])
def test_liberty_driven_one_arc_past_fails_alone(side, table):
    rows = driven_rows()
    rows[[k for k, r in enumerate(rows) if r["arc"] == "B->Y" and r["table"] == table][1]]["lib"] *= \
        (1 + LIM * (1 + EPS) * (1 if side == "slow" else -1)) / 1.03
    ok, bad, _ = V.liberty_driven(CELL, "c", DARCS, rows)
    assert not ok and bad == [bad[0]] and bad[0].startswith(f"B->Y {table} case 1: the table {side}"), bad


@pytest.mark.gate("liberty.driven", "garbled:no table is a failure")
def test_liberty_driven_missing_table_fails():
    rows = driven_rows()
    rows[0]["lib"] = None
    ok, bad, _ = V.liberty_driven(CELL, "c", DARCS, rows)
    assert not ok and bad == ["A->Y cell_rise: no table"]


@pytest.mark.parametrize("mutate, what", [
    gate("liberty.driven", "garbled", lambda r: r[0].update(sim=math.nan), "A->Y/cell_rise/sim", id="sim-nan"),
    gate("liberty.driven", "garbled", lambda r: r[0].update(sim=0.0), "A->Y/cell_rise/sim", id="sim-zero"),
    gate("liberty.driven", "garbled", lambda r: r[0].update(lib="1e-10"), "A->Y/cell_rise/lib", id="lib-text"),
    gate("liberty.driven", "garbled", lambda r: r[0].update(table="rise_transition"), "A->Y/table", id="not-a-delay"),
    gate("liberty.driven", "garbled", lambda r: r[0].update(arc="C->Y"), "driven row 0/arc", id="foreign-arc"),
    gate("liberty.driven", "garbled", lambda r: r.__setitem__(slice(None), [x for x in r if x["arc"] != "B->Y"]),
         "c/B->Y", id="arc-unmeasured"),
    gate("liberty.driven", "garbled", lambda r: r.clear(), "c/driven", id="no-rows")])
def test_liberty_driven_garbled_input_stops(mutate, what):
    rows = driven_rows()
    mutate(rows)
    raises_naming("liberty", what, V.liberty_driven, CELL, "c", DARCS, rows)


# ------------------------------------------------------------------ Liberty: pin limits
def limit_items(values: dict | None = None) -> list[dict]:
    """Three pins, each with its limit equal to its table end but where values (pin, attr) -> v
    says otherwise."""
    values = values or {}
    items = [("A", "max_transition", 0.8), ("B", "max_transition", 0.8), ("Y", "max_capacitance", 0.04),
             ("Z", "max_capacitance", 0.04)]
    return [{"pin": p, "attr": a, "value": values.get((p, a), e), "end": e} for p, a, e in items]


HALF_ULP = 0.5 * 10 ** (1 - LIBERTY.digits)


@pytest.mark.gate("liberty.limits", "inside")
@pytest.mark.parametrize("f", [1 + HALF_ULP * (1 - EPS), 1 - HALF_ULP * (1 - EPS), 1.0])
def test_liberty_limits_equal_to_the_written_digits_pass(f):
    assert V.liberty_limits(CELL, "c", limit_items({("A", "max_transition"): 0.8 * f, ("Y", "max_capacitance"): 0.04 * f})) == (True, [])


@pytest.mark.parametrize("side, attr", [gate("liberty.limits", f"past:{s}:{a}", s, a, id=f"{s}-{a}")
                                        for s in ("above", "below") for a in ("max_transition", "max_capacitance")])
def test_liberty_limits_one_step_past_fail(side, attr):
    f = 1 + HALF_ULP * (1 + 1e-2) * (1 if side == "above" else -1)
    pins = ("A", "B") if attr == "max_transition" else ("Y", "Z")
    ends = {"max_transition": 0.8, "max_capacitance": 0.04}
    ok, bad = V.liberty_limits(CELL, "c", limit_items({(p, attr): ends[attr] * f for p in pins}))
    assert not ok and len(bad) == 2 and all(attr in b and side in b for b in bad), bad


@pytest.mark.parametrize("side, attr", [gate("liberty.limits", f"single:{s}:{a}", s, a, id=f"{s}-{a}")
                                        for s in ("above", "below") for a in ("max_transition", "max_capacitance")])
def test_liberty_limits_one_pin_past_fails_alone(side, attr):
    pin, end = ("B", 0.8) if attr == "max_transition" else ("Z", 0.04)
    ok, bad = V.liberty_limits(CELL, "c", limit_items({(pin, attr): end * (1.5 if side == "above" else 0.5)}))
    assert not ok and len(bad) == 1 and bad[0].startswith(f"{pin}: {attr}") and side in bad[0], bad


@pytest.mark.parametrize("mutate, what", [
    gate("liberty.limits", "garbled", lambda r: r[0].update(value=None), "A/max_transition", id="no-value"),
    gate("liberty.limits", "garbled", lambda r: r[0].update(value="0.8"), "A/max_transition", id="text"),
    gate("liberty.limits", "garbled", lambda r: r[2].update(end=math.nan), "Y/max_capacitance table end", id="end-nan"),
    gate("liberty.limits", "garbled", lambda r: r[0].update(attr="max_fanout"), "c/A", id="not-a-limit"),
    gate("liberty.limits", "garbled", lambda r: r.clear(), "c/limits", id="no-pins")])
def test_liberty_limits_garbled_input_stops(mutate, what):
    items = limit_items()
    mutate(items)
    raises_naming("liberty", what, V.liberty_limits, CELL, "c", items)


# ------------------------------------------------------------------ Liberty: the CMOS leakage rule
STATES = [2e-4, 8e-6, 6e-5, 1.2e-5]


@pytest.mark.gate("liberty.leakage", "inside")
def test_liberty_leakage_the_mean_passes():
    ok, d = V.liberty_leakage(CELL, "c", sum(STATES) / len(STATES), STATES)
    assert ok and d == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("side", [gate("liberty.leakage", f"past:{s}", s, id=s) for s in ("high", "low")])
def test_liberty_leakage_one_step_past_the_written_digits_fails(side):
    mean = spread = sum(STATES) / len(STATES)   # every state positive: their mean size is their mean
    # where |v - mean| equals half a unit of the sixth digit of the larger and of the spread
    edge = (mean + HALF_ULP * spread) / (1 - HALF_ULP) if side == "high" else mean - HALF_ULP * (mean + spread)
    for f, ok in ((1 - EPS, True), (1 + EPS, False)):
        v = mean + (edge - mean) * f
        assert V.liberty_leakage(CELL, "c", v, STATES)[0] is ok, (side, f)


@pytest.mark.parametrize("order", [gate("liberty.leakage", "worst:ascending", "ascending"),
                                   gate("liberty.leakage", "worst:descending", "descending")])
def test_liberty_leakage_is_the_mean_not_the_least_or_greatest_in_either_order(order):
    states = sorted(STATES, reverse=order == "descending")
    assert V.liberty_leakage(CELL, "c", sum(STATES) / 4, states)[0]
    assert not V.liberty_leakage(CELL, "c", min(STATES), states)[0]
    assert not V.liberty_leakage(CELL, "c", max(STATES), states)[0]


@pytest.mark.parametrize("value, states, what", [
    gate("liberty.leakage", "garbled", None, STATES, "c/cell_leakage_power", id="no-value"),
    gate("liberty.leakage", "garbled", 1e-4, [], "c/leakage_power", id="no-states"),
    gate("liberty.leakage", "garbled", 1e-4, None, "c/leakage_power", id="states-none"),
    gate("liberty.leakage", "garbled", 1e-4, [1e-4, "x"], "c/leakage_power 1", id="state-text")])
def test_liberty_leakage_garbled_input_stops(value, states, what):
    raises_naming("liberty", what, V.liberty_leakage, CELL, "c", value, states)


# ------------------------------------------------------------------ Liberty: timing senses
SENSES = {"A->Y": ("negative_unate", "negative_unate"), "B->Y": ("negative_unate", "negative_unate"),
          "S->Z": ("non_unate", "non_unate")}


@pytest.mark.gate("liberty.sense", "inside")
def test_liberty_sense_equal_passes():
    assert V.liberty_sense(CELL, "c", SENSES) == (True, [])


@pytest.mark.gate("liberty.sense", "past:wrong")
def test_liberty_sense_every_arc_flipped_fails():
    flipped = {a: ({"negative_unate": "positive_unate"}.get(w, "negative_unate"), f) for a, (w, f) in SENSES.items()}
    ok, bad = V.liberty_sense(CELL, "c", flipped)
    assert not ok and len(bad) == 3


@pytest.mark.gate("liberty.sense", "single:wrong")
def test_liberty_sense_one_arc_wrong_fails_alone():
    ok, bad = V.liberty_sense(CELL, "c", {**SENSES, "B->Y": ("positive_unate", "negative_unate")})
    assert not ok and bad == ["B->Y: timing_sense positive_unate, the function gives negative_unate"]


@pytest.mark.parametrize("arcs, what", [
    gate("liberty.sense", "garbled", {**SENSES, "A->Y": ("negative", "negative_unate")}, "A->Y/written", id="bad-word"),
    gate("liberty.sense", "garbled", {**SENSES, "A->Y": ("negative_unate", None)}, "A->Y/from the function",
         id="no-function"),
    gate("liberty.sense", "garbled", {**SENSES, "A->Y": "negative_unate"}, "c/A->Y", id="not-a-pair"),
    gate("liberty.sense", "garbled", {}, "c/senses", id="empty")])
def test_liberty_sense_garbled_input_stops(arcs, what):
    raises_naming("liberty", what, V.liberty_sense, CELL, "c", arcs)


# ------------------------------------------------------------------ width against the floor
# CMOS-sized and STSCL-sized cells (acscl_scl__buf_1's floor is 11 sites, bias_1's 25)
FLOOR_CELLS = {"c_a": (3, 3), "c_b": (5, 4), "c_c": (4, 4), "s_buf": (12, 11), "s_bias": (25, 25)}
FLOORS = {"cmos": 4, "stscl": 11}


@pytest.mark.gate("width.floor", "inside")
@pytest.mark.parametrize("floor", FLOORS.values(), ids=FLOORS)
def test_width_floor_plus_the_slack_passes(floor):
    from acscl.tech import FLOOR_SLACK_SITES
    assert V.width_floor({**FLOOR_CELLS, "c_d": (floor + FLOOR_SLACK_SITES, floor)}) == (True, [])


@pytest.mark.gate("width.floor", "past:wide")
@pytest.mark.parametrize("floor", FLOORS.values(), ids=FLOORS)
def test_width_one_site_past_the_slack_fails(floor):
    from acscl.tech import FLOOR_SLACK_SITES
    ok, bad = V.width_floor({"c_a": (floor + FLOOR_SLACK_SITES + 1, floor), "c_b": (3 + FLOOR_SLACK_SITES + 1, 3)})
    assert not ok and len(bad) == 2


@pytest.mark.gate("width.floor", "single:wide")
@pytest.mark.parametrize("floor", FLOORS.values(), ids=FLOORS)
def test_width_one_cell_of_many_past_fails_alone(floor):
    from acscl.tech import FLOOR_SLACK_SITES
    ok, bad = V.width_floor({**FLOOR_CELLS, "c_d": (floor + FLOOR_SLACK_SITES + 1, floor)})
    assert not ok and bad == [f"c_d: {floor + FLOOR_SLACK_SITES + 1} sites, floor {floor}"]


@pytest.mark.parametrize("cells, who, what", [
    gate("width.floor", "garbled:no floor", {**FLOOR_CELLS, "c_d": (4, None)}, "c_d", "floor", id="no-floor"),
    gate("width.floor", "garbled:no floor", {**FLOOR_CELLS, "s_d": (12, None)}, "s_d", "floor", id="no-floor-stscl"),
    gate("width.floor", "garbled", {**FLOOR_CELLS, "c_d": (4.0, 4)}, "c_d", "width", id="width-float"),
    gate("width.floor", "garbled", {**FLOOR_CELLS, "c_d": (4, 0)}, "c_d", "floor", id="floor-zero"),
    gate("width.floor", "garbled", {**FLOOR_CELLS, "c_d": 4}, "c_d", "width and floor", id="not-a-pair"),
    gate("width.floor", "garbled", {}, "-", "cells", id="empty")])
def test_width_floor_garbled_input_stops(cells, who, what):
    with pytest.raises(VerdictError) as e:
        V.width_floor(cells)
    assert e.value.cell == who and e.value.input == what, e.value
