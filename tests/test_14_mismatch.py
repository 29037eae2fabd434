"""STSCL cells under device mismatch (acscl/char/mismatch.py, reports/stscl_mismatch): the kit's
mismatch sections draw per device instance and by the seed, with the spread the kit's model cards
give; a short form (buf_1 and ao22_1, one corner, 50 samples, seeds of its own; buf_1's chain of
four too) agrees with the committed report within the sampling error the report states; the
yield figure and the chain's figure of brief.toml at their limits; the statistics on unequal
inputs in both orders."""
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from acscl import brief
from acscl.char import mismatch as M
from acscl.corners import CORNERS, corners
from acscl.verify.sim import LIB, ngspice, printed
from acscl.verify.tools import pdk_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "brief"
TT = CORNERS["tt_025C_0v65_10nA"]
SHORT_CELLS = ["acscl_scl__buf_1", "acscl_scl__ao22_1"]
SHORT_SAMPLES = 50
SHORT_SEED = M.SEED + 1          # draws of its own, never the report's
SHORT_MODES = ("loop", "ideal", "delay")
SHORT_CHAIN = "acscl_scl__buf_1"   # the short form's chain: this gate at TT


# ------------------------------------------------------------------ the draws
def test_identical_devices_draw_differently_and_the_seed_fixes_the_draws(tmp_path):
    a = M.draw_values(M.draw_deck(TT, 11), TT, tmp_path / "a")
    again = M.draw_values(M.draw_deck(TT, 11), TT, tmp_path / "again")
    other = M.draw_values(M.draw_deck(TT, 12), TT, tmp_path / "other")
    assert len({round(x, 7) for x in a}) == len(a) == M.DRAW_DEVICES, "identical devices drew alike"
    assert a == again, "the same seed drew differently"
    assert sum(x != y for x, y in zip(a, other)) == len(a), "another seed drew the same"
    r = M.draw_check(TT, tmp_path / "check")
    assert r["ok"] and r["distinct"] == M.DRAW_DEVICES and r["repeatable"]


@pytest.mark.fault("mismatch: a deck reading the nominal section, not the mismatch section", "the draw check")
def test_a_deck_on_the_nominal_section_fails_the_draw_check(tmp_path):
    deck = M.draw_deck(TT, 11)
    # deliberate test bug, on a copy of the deck: the nominal section where the mismatch one was
    bad = deck.replace(f'"{"models.lib"}" {M.mm(TT).process}', f'"models.lib" {TT.process}')
    assert bad != deck
    v = M.draw_values(bad, TT, tmp_path)
    assert len({round(x, 7) for x in v}) < len(v), "the nominal models drew per device"


def _model_card_sigma(model: str, w: float, l: float) -> float:
    """Threshold sigma of one device from the kit's text: the subcircuit's delvto expression (and
    the swx_vth it names), evaluated with the Gaussian draw at 1 and at 0, the corner shifts at 0
    and the matching constants of models_global.spice."""
    root = pdk_file(LIB).parent / "continuous"
    glob = (root / "models_global.spice").read_text()
    consts = {k: float(v) for k, v in re.findall(r"^\+\s*(sw_mm_vth0_\w+)\s*=\s*([-0-9.eE+]+)", glob, re.M)}
    text = (root / "models_fet.spice").read_text()
    i = text.index(f".subckt  sky130_fd_pr__{model}  d g s b")
    body = text[i:text.index(".ends", i)]
    exprs = {}
    for name in ("swx_vth", "delvto"):
        m = re.search(rf"^\+\s*{name}\s*=\s*\{{(.*)\}}\s*$", body, re.M)
        if m:
            exprs[name] = m.group(1)

    def value(g):
        env = {**consts, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "w": w, "l": l, "mult": 1.0, "sqrt": math.sqrt}
        for name in ("swx_vth", "delvto"):
            if name in exprs:
                e = exprs[name].replace("AGAUSS(0,1.0,1)", repr(g))
                e = re.sub(r"\bsw_vth0_\w+", "0.0", e)
                env[name] = eval(e, {"__builtins__": {}}, env)
        return env["delvto"]
    return abs(value(1.0) - value(0.0))


@pytest.mark.parametrize("model, w, l, flavour", [("nfet_01v8", 1.0, 1.0, "n"), ("pfet_01v8", 0.65, 0.15, "p")])
def test_draw_spread_is_the_kits_model_card(tmp_path, model, w, l, flavour):
    """200 devices in one run of the kit's own library (tt_mm), each held at 1 nA with its drain
    0.3 V from its source by a loop that sets its gate (so the drain-induced barrier lowering of a
    short device does not move with the draw): the spread of V_GS is the threshold sigma the model
    card gives (within 15%: 5% is the sampling error of a sigma from 200 samples), and with
    mult = QUIET (mismatch.quiet) it is gone."""
    n, vdd, vds = 200, 1.8, 0.3
    lib = pdk_file(LIB)
    lines = []
    for k in range(n):
        if flavour == "n":
            ref = vds
            lines += [f"I{k} VDD D{k} DC 1e-9", f"X{k} D{k} G{k} 0 0 sky130_fd_pr__{model} w={w} l={l}"]
        else:
            ref = vdd - vds
            lines += [f"I{k} D{k} 0 DC 1e-9", f"X{k} D{k} G{k} VDD VDD sky130_fd_pr__{model} w={w} l={l}"]
        lines.append(f"E{k} G{k} 0 VOL = '{ref} + 1000 * (V(D{k}) - {ref})'")
    body = "\n".join(lines) + "\n"
    want = _model_card_sigma(model, w, l)
    assert 1e-3 < want < 0.1, want
    for quiet in (False, True):
        cells = M.quiet(body, ()) if quiet else body
        deck = (f"* draw spread\n.lib \"{lib}\" tt_mm\n.option seed=5 gmin=1e-15 abstol=1e-15\nVDD VDD 0 DC {vdd}\n"
                + cells + ".control\nop\nprint " + " ".join(f"v(G{k})" for k in range(n)) + "\nquit\n.endc\n.end\n")
        v = printed(ngspice(deck, tmp_path / f"q{int(quiet)}", tmp_path / "log", "spread").stdout)
        vgs = np.array([v[f"v(g{k})"] for k in range(n)])
        got = float(vgs.std(ddof=1))
        if quiet:
            assert got < 0.01 * want, f"{model}: with mult = QUIET the V_GS sigma is {got * 1e3:.3f} mV"
        else:
            assert abs(got / want - 1) < 0.15, f"{model} {w}/{l}: V_GS sigma {got * 1e3:.2f} mV, model card {want * 1e3:.2f} mV"


def test_quiet_leaves_mismatch_on_the_named_groups_only():
    text = ("X0 Z VBP VPWR Z sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\n"
            "X1 T VBN VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "xMA\n+ Z_N A T VNB\n+ sky130_fd_pr__nfet_01v8\n+ w='0.8' l='0.65' mult='1' m='1'\n"
            "R0 Z Z.n0 12.5\n")
    out = M.quiet(text, ("tail",)).splitlines()
    assert out[0].endswith(f"mult={M.QUIET:g}") and "mult" not in out[1]
    assert out[2].startswith("xMA") and out[2].count("mult") == 1 and out[2].endswith(f"mult={M.QUIET:g}")
    assert "m='1'" in out[2] and out[3] == "R0 Z Z.n0 12.5"
    assert M.quiet(text, None) == "\n".join(M.quiet(text, None).splitlines()) + "\n"
    assert "mult=1e+12" not in M.quiet(text, None)
    assert sum("mult=1e+12" in x for x in M.quiet(text, ()).splitlines()) == 3


# ------------------------------------------------------------------ the short form against the report
@pytest.fixture(scope="module")
def short(records, build_dir, tmp_path_factory):
    """The short form, measured once: its data and the bias it shared."""
    root = tmp_path_factory.mktemp("mismatch")
    workers = len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=workers) as ex:
        shared = M.prepare(root / "shared", build_dir, [TT], SHORT_SAMPLES, SHORT_SEED, ex)
    data = M.measure_all(SHORT_CELLS, [TT], SHORT_SAMPLES, SHORT_SEED, root, build_dir, workers,
                         modes=SHORT_MODES, progress=lambda m: None, shared=shared)
    chain = M.measure_all([SHORT_CHAIN], [TT], SHORT_SAMPLES, SHORT_SEED, root, build_dir, workers,
                          modes=("chain",), progress=lambda m: None, shared=shared)
    data["entries"] += chain["entries"]
    return data, shared


def _committed() -> dict:
    p = ROOT / "reports" / "stscl_mismatch.json"
    assert p.exists(), "no reports/stscl_mismatch.json: run `make mismatch`"
    return json.loads(p.read_text())


def disagreements(mine: dict, theirs: dict, keys=("hi", "lo", "delay"), k: float = M.AGREE) -> list[str]:
    """Each mean and sigma of one entry against another's, within k standard errors: a mean's
    sigma / sqrt(n), a sigma's sigma / sqrt(2 (n - 1)), the two runs' errors added in quadrature."""
    bad = []
    for key in keys:
        a, b = mine.get(key), theirs.get(key)
        if a is None and b is None:
            continue
        if not a or not b or a.get("sigma") is None or b.get("sigma") is None:
            bad.append(f"{key}: missing on one side")
            continue
        se_m = math.hypot(a["sigma"] / math.sqrt(a["n"]), b["sigma"] / math.sqrt(b["n"]))
        se_s = math.hypot(a["sigma"] / math.sqrt(2 * (a["n"] - 1)), b["sigma"] / math.sqrt(2 * (b["n"] - 1)))
        if abs(a["mean"] - b["mean"]) > k * se_m:
            bad.append(f"{key} mean {a['mean']:.4g} vs {b['mean']:.4g} (standard error {se_m:.2g})")
        if abs(a["sigma"] - b["sigma"]) > k * se_s:
            bad.append(f"{key} sigma {a['sigma']:.4g} vs {b['sigma']:.4g} (standard error {se_s:.2g})")
    return bad


def _entry(entries, cell, mode, corner=TT.name):
    es = [e for e in entries if e["cell"] == cell and e["corner"] == corner and e["mode"] == mode]
    assert len(es) == 1, f"{len(es)} entries of {cell} {mode} at {corner}"
    return es[0]


@pytest.mark.parametrize("cell", SHORT_CELLS)
def test_short_form_agrees_with_the_report(short, cell):
    data, _ = short
    rep = _committed()
    assert rep["samples"] >= M.SAMPLES and rep["seed"] != SHORT_SEED
    bad = []
    for mode in SHORT_MODES:
        mine, theirs = _entry(data["entries"], cell, mode), _entry(rep["entries"], cell, mode)
        assert mine["samples"] == SHORT_SAMPLES
        bad += [f"{mode} {x}" for x in disagreements(mine, theirs)]
    assert not bad, f"{cell}: the short form disagrees with reports/stscl_mismatch.json: " + "; ".join(bad)
    assert all(d["ok"] for d in data["draw_check"])


def test_short_chain_agrees_with_the_report(short):
    """buf_1's chain of four at TT: the chain figure (a sample's least stage value) and each
    stage's value, mean and sigma, within the sampling error of the report's."""
    data, _ = short
    mine, theirs = _entry(data["entries"], SHORT_CHAIN, "chain"), _entry(_committed()["entries"], SHORT_CHAIN, "chain")
    assert mine["samples"] == SHORT_SAMPLES and len(mine["stages"]) == SHORT_SAMPLES and "chain_error" not in mine
    bad = disagreements(mine, theirs, ("chain",))
    for j in range(M.SIM.mc_chain_stages):
        bad += [f"stage {j + 1} {x}" for x in disagreements({"s": mine["stage"][j]}, {"s": theirs["stage"][j]}, ("s",))]
    assert not bad, f"{SHORT_CHAIN}: the short chain disagrees with reports/stscl_mismatch.json: " + "; ".join(bad)


@pytest.mark.fault("mismatch: buf_1's loads drawn without mismatch", "the short form against the report")
def test_loads_without_mismatch_disagree_with_the_report(short, build_dir, tmp_path):
    """The short form's ideal-bias decks of buf_1 rerun on a copy of its netlist whose loads carry
    no mismatch: the comparison with the report must fail."""
    data, shared = short
    samples = []
    for job in M.jobs(["acscl_scl__buf_1"], [TT.name], SHORT_SAMPLES, SHORT_SEED, ("ideal",)):
        wd = tmp_path / f"deck{job.index}"
        deck, meta = M.write_deck(job, shared, wd, build_dir)
        # deliberate test bug, on the deck's copy of the netlist: the loads (gate on VBP) lose their draws
        (wd / "dut.spice").write_text(M.quiet((wd / "dut.spice").read_text(), ("tail", "pair")))
        ngspice(deck, wd, wd / "tools.log", "mc")
        samples += M.measure(meta, wd)
    floor = _entry(data["entries"], "acscl_scl__buf_1", "ideal")["floor"]
    mine = M.summarize(samples, TT, floor)
    assert disagreements(mine, _entry(_committed()["entries"], "acscl_scl__buf_1", "ideal"), ("hi", "lo"))


# ------------------------------------------------------------------ the statistics
@pytest.mark.parametrize("values", [[0.1, 0.3, 0.2, None], [None, 0.2, 0.3, 0.1]])
def test_stats_least_and_greatest_in_either_order(values):
    s = M.stats(values)
    assert (s["min"], s["max"], s["n"], s["missing"]) == (0.1, 0.3, 3, 1)
    assert s["mean"] == pytest.approx(0.2) and s["sigma"] == pytest.approx(0.1)


@pytest.mark.parametrize("hi, lo, want", [((0.25, 0.02), (0.25, 0.03), "lo"), ((0.25, 0.03), (0.25, 0.02), "hi")])
def test_three_sigma_is_the_worse_state_in_either_order(hi, lo, want):
    rng = np.random.default_rng(3)
    zh, zl = rng.standard_normal(400), rng.standard_normal(400)
    zh, zl = (zh - zh.mean()) / zh.std(ddof=1), (zl - zl.mean()) / zl.std(ddof=1)
    samples = [{"hi": hi[0] + hi[1] * a, "lo": lo[0] + lo[1] * b} for a, b in zip(zh, zl)]
    e = M.summarize(samples, TT, 0.15)
    worse = hi if want == "hi" else lo
    assert e["three_sigma"] == pytest.approx(worse[0] - 3 * worse[1])
    # the fraction below the floor counts a sample by its worse state
    assert e["below_floor"] == sum(min(s["hi"], s["lo"]) < 0.15 for s in samples) / 400


@pytest.mark.parametrize("hi, lo", [(0.16, 0.14), (0.14, 0.16)])
def test_below_floor_counts_a_sample_by_its_worse_state_in_either_order(hi, lo):
    """Two samples of 200 below the floor of 0.15 V, one in each state: the count is 2 whichever
    state is low; its 95% upper bound is the p at which P(X <= 2) = 5% in 200 (Clopper-Pearson)."""
    samples = [{"hi": 0.3, "lo": 0.3}] * 198 + [{"hi": hi, "lo": lo}, {"hi": lo, "lo": hi}]
    e = M.summarize(samples, TT, 0.15)
    assert e["below_floor_count"] == 2 and e["below_floor"] == 0.01
    p = e["below_floor_upper95"]
    at = sum(math.comb(200, i) * p ** i * (1 - p) ** (200 - i) for i in range(3))
    assert at == pytest.approx(0.05, abs=1e-6) and 0.03 < p < 0.032


def test_the_upper_bound_of_none_seen_and_its_limits():
    """0 of 200: 1 - 0.05^(1/200), the rule of three's exact form; it grows with the count and
    shrinks with the samples; a count outside 0..n is an error."""
    assert M.upper95(0, 200) == pytest.approx(1 - 0.05 ** (1 / 200), rel=1e-9)
    assert M.upper95(0, 200) < M.upper95(1, 200) < M.upper95(2, 200)
    assert M.upper95(1, 400) < M.upper95(1, 200)
    assert M.upper95(200, 200) == 1.0
    with pytest.raises(ValueError, match="upper95: 201 of 200"):
        M.upper95(201, 200)


def test_a_crossing_is_found_on_either_slope():
    x = np.linspace(0, 1, 11)
    assert M._crossing(x, x - 0.55, 0.0) == pytest.approx(0.55)
    assert M._crossing(x, 0.55 - x, 0.0) == pytest.approx(0.55)
    assert M._crossing(x, x, 0.3, after=0.5) is None
    assert M._crossing(x, np.ones(11), 0.0) is None


def test_a_wrdata_file_with_an_unparsed_line_or_no_data_fails(tmp_path):
    from acscl.verify.tools import ToolError
    p = tmp_path / "dc.dat"
    p.write_text(" v-sweep o0\n 0 1\n 1 nan?\n")
    with pytest.raises(ToolError, match="unparsed"):
        M._table(p)
    p.write_text(" v-sweep o0\n")
    with pytest.raises(ToolError, match="no data"):
        M._table(p)
    with pytest.raises(ToolError, match="wrote no"):
        M._table(tmp_path / "none.dat")


# ------------------------------------------------------------------ the yield figure of brief.toml at its limit
ROW = {r.id: r for r in brief.load(CASES / "gates.toml")}["toy.mismatch.buf_1"]
FLOOR = 0.150


def _loop(corner, ratio_hi=1.5, ratio_lo=1.5, samples=200, missing=0, floor=FLOOR, sigma=0.030):
    def st(r):
        return {"n": samples - missing, "missing": missing, "mean": r * floor + 3 * sigma, "sigma": sigma,
                "min": 0.1, "max": 0.3}
    return {"cell": "acscl_scl__buf_1", "corner": corner, "mode": "loop", "samples": samples, "floor": floor,
            "hi": st(ratio_hi), "lo": st(ratio_lo)}


def _measured(tmp_path, entries, digest=None):
    (tmp_path / "stscl_mismatch.json").write_text(json.dumps({"spec_hash": digest or M.spec_hash(), "entries": entries}))
    run = brief.Run(outcomes={}, reports=tmp_path, where={"records": "toy", "tests": "toy"})
    (v,) = brief.evaluate([ROW], run)
    return v


STT = [c.name for c in corners("stscl")]


@pytest.mark.parametrize("where, state, ratio, met", [
    (0, "hi", 1.00, True), (0, "hi", 1.01, True), (0, "hi", 0.99, False),
    (3, "lo", 1.00, True), (3, "lo", 0.99, False), (1, "lo", 0.99, False), (2, "hi", 0.99, False),
])
def test_mismatch_figure_at_its_limit_one_corner_and_state_at_a_time(tmp_path, where, state, ratio, met):
    es = [_loop(c) for c in STT]
    es[where] = _loop(STT[where], **{f"ratio_{state}": ratio})
    v = _measured(tmp_path, es)
    assert v.met is met, v.measured
    assert v.measured.startswith(f"{min(ratio, 1.5):.3f}") and STT[where] in v.measured


@pytest.mark.parametrize("term, met", [("mean", False), ("sigma", False), ("floor", False), ("none", True)])
def test_mismatch_figure_each_term_just_past(tmp_path, term, met):
    """Exactly at the limit, then one term of (mean - 3 sigma) / floor moved by 1 mV the wrong way."""
    e = _loop(STT[1], ratio_hi=1.0)
    if term == "mean":
        e["hi"]["mean"] -= 0.001
    elif term == "sigma":
        e["hi"]["sigma"] += 0.001
    elif term == "floor":
        e["floor"] += 0.001
    v = _measured(tmp_path, [_loop(c) for c in STT[:1]] + [e] + [_loop(c) for c in STT[2:]])
    assert v.met is met, v.measured


@pytest.mark.parametrize("ratios", [(1.5, 1.2), (1.2, 1.5)])
def test_mismatch_figure_is_the_least_in_either_order(tmp_path, ratios):
    es = [_loop(STT[0], ratio_hi=ratios[0]), _loop(STT[1], ratio_lo=ratios[1])] + [_loop(c) for c in STT[2:]]
    v = _measured(tmp_path, es)
    assert v.met and v.measured.startswith("1.200")


@pytest.mark.parametrize("damage, why", [
    ("no corner", "0 entries of acscl_scl__buf_1 at"),
    ("199 samples", "199 samples at"),
    ("a sample missing", "199 of 200 samples came out"),
    ("mean not a number", "no mean and sigma"),
    ("no floor", "no swing floor"),
    ("two entries", "2 entries of acscl_scl__buf_1"),
])
def test_mismatch_figure_on_damaged_input_is_unmet(tmp_path, damage, why):
    es = [_loop(c) for c in STT]
    if damage == "no corner":
        del es[2]
    elif damage == "199 samples":
        es[2] = _loop(STT[2], samples=199)
    elif damage == "a sample missing":
        es[2] = _loop(STT[2], missing=1)
    elif damage == "mean not a number":
        es[2]["lo"]["mean"] = float("nan")
    elif damage == "no floor":
        es[2]["floor"] = None
    elif damage == "two entries":
        es.append(_loop(STT[0]))
    v = _measured(tmp_path, es)
    assert not v.met and why in v.measured, v.measured


def test_mismatch_figure_from_a_stale_or_missing_report_is_unmet(tmp_path):
    v = _measured(tmp_path, [_loop(c) for c in STT], digest="0" * 16)
    assert not v.met and v.measured.startswith("stale: reports/stscl_mismatch.json")
    (tmp_path / "stscl_mismatch.json").unlink()
    (v,) = brief.evaluate([ROW], brief.Run(outcomes={}, reports=tmp_path))
    assert not v.met and v.measured == "not built: no reports/stscl_mismatch.json"


# ------------------------------------------------------------------ the chain: its summary
def _chain_sample(hi, lo):
    return {"chain_hi": list(hi), "chain_lo": list(lo)}


@pytest.mark.parametrize("hi, lo", [((0.30, 0.22, 0.28, 0.31), (0.29, 0.27, 0.20, 0.33)),
                                    ((0.29, 0.27, 0.20, 0.33), (0.30, 0.22, 0.28, 0.31))])
def test_a_chain_stage_is_its_lesser_state_and_the_figure_its_least_stage_in_either_order(hi, lo):
    samples = [_chain_sample([0.31] * 4, [0.32] * 4), _chain_sample(hi, lo), _chain_sample([0.25] * 4, [0.26] * 4)]
    e = M.summarize_chain(samples, TT, 0.15, "acscl_scl__buf_1")
    assert e["stages"][1] == [0.29, 0.22, 0.20, 0.31]
    assert (e["chain"]["min"], e["chain"]["max"], e["least"], e["least_at"]) == (0.20, 0.31, 0.20, {"sample": 1, "stage": 3})
    assert e["stage"][2]["min"] == 0.20 and e["stage"][2]["max"] == 0.31
    assert e["three_sigma"] == pytest.approx(e["chain"]["mean"] - 3 * e["chain"]["sigma"])
    assert (e["below_floor_count"], e["wrong_count"]) == (0, 0)


def test_a_chain_counts_a_sample_below_the_floor_or_the_wrong_way_and_bounds_the_count():
    """200 samples: one with a stage below the floor, one with a stage the wrong way (its other
    state well above): two below, one the wrong way, the upper bound that of 2 in 200."""
    samples = [_chain_sample([0.3] * 4, [0.3] * 4) for _ in range(198)]
    samples += [_chain_sample([0.3, 0.149, 0.3, 0.3], [0.3] * 4), _chain_sample([0.3] * 4, [0.3, 0.3, 0.3, -0.2])]
    e = M.summarize_chain(samples, TT, 0.15, "acscl_scl__buf_1")
    assert (e["below_floor_count"], e["wrong_count"], e["least"]) == (2, 1, -0.2)
    assert e["below_floor_upper95"] == M.upper95(2, 200) and e["below_floor"] == 0.01
    assert not M.chain_met(e)


def test_a_chain_sample_without_a_number_is_not_judged_and_not_met():
    samples = [_chain_sample([0.3] * 4, [0.3] * 4) for _ in range(9)] + [_chain_sample([0.3, math.nan, 0.3, 0.3], [0.3] * 4)]
    e = M.summarize_chain(samples, TT, 0.15, "acscl_scl__buf_1")
    assert e["stages"][9][1] is None and e["below_floor_count"] is None and "sample 9/stage 2" in e["chain_error"]
    assert e["chain"]["missing"] == 1 and not M.chain_met(e)
    row = [l for l in M.chain_lines({("acscl_scl__buf_1", TT.name, "chain"): e}, ["acscl_scl__buf_1"], [TT.name])
           if l.startswith("| acscl_scl__buf_1")]
    assert row and "not judged" in row[0] and row[0].endswith("| NO |")


# ------------------------------------------------------------------ the chain's figure of brief.toml at its limit
CHAIN_ROWS = {r.get("corner"): r for r in brief.load(CASES / "gates.toml") if r.measure == "stscl_chain"}


def _chain_entry(corner, ratio=1.5, samples=200, floor=FLOOR, sigma=0.030, stage=None):
    """A chain entry whose chain figure has mean - 3 sigma at `ratio` x the floor and no sample
    below it (the figures spread evenly over +-1.7 sigma); stage = (sample, stage, value) sets
    one stage, the statistics then taken again as the report takes them."""
    z = np.linspace(-1, 1, samples)
    z = (z - z.mean()) / z.std(ddof=1)
    figs = ratio * floor + 3 * sigma + sigma * z
    stages = [[float(f), float(f) + 0.05, float(f) + 0.04, float(f) + 0.03] for f in figs]
    if stage:
        stages[stage[0]][stage[1]] = stage[2]
    ok = [None if any(not isinstance(x, float) or not math.isfinite(x) for x in st) else min(st) for st in stages]
    return {"cell": "acscl_scl__buf_1", "corner": corner, "mode": "chain", "samples": samples, "floor": floor,
            "stages": stages, "chain": M.stats(ok)}


def _chain_measured(tmp_path, entries, corner=STT[2], digest=None):
    (tmp_path / "stscl_mismatch.json").write_text(json.dumps({"spec_hash": digest or M.spec_hash(), "entries": entries}))
    run = brief.Run(outcomes={}, reports=tmp_path, where={"records": "toy", "tests": "toy"})
    (v,) = brief.evaluate([CHAIN_ROWS[corner]], run)
    return v


def test_the_chain_rows_are_one_per_gate_and_corner():
    assert sorted(CHAIN_ROWS) == sorted(STT)
    assert {r.id for r in CHAIN_ROWS.values()} == {f"toy.chain.buf_1.{c}" for c in STT}
    real = [r for r in brief.load() if r.measure == "stscl_chain"]
    assert sorted((r.get("cell"), r.get("corner")) for r in real) == sorted((g, c) for g in M.gates() for c in STT)


@pytest.mark.parametrize("ratio, met", [(1.00, True), (1.01, True), (0.99, False), (1.5, True)])
def test_chain_figure_at_its_limit(tmp_path, ratio, met):
    es = [_chain_entry(c, ratio=ratio if c == STT[2] else 1.5) for c in STT]
    v = _chain_measured(tmp_path, es)
    assert v.met is met, v.measured
    assert v.measured.startswith(f"{ratio:.3f}") and "0 of 200 samples below the floor" in v.measured


@pytest.mark.parametrize("value, why", [
    (FLOOR * (1 - 1e-6), "1 of 200 samples below the floor"),
    (-0.3, "1 with a stage the wrong way"),
])
def test_chain_one_stage_of_one_sample_failing_is_unmet_with_the_figure_well_above(tmp_path, value, why):
    """One stage of four in one sample of 200 just below the floor (or the wrong way), every other
    stage and sample well above it, the figure 1.5: unmet; one step above the floor there: met."""
    es = [_chain_entry(c) for c in STT]
    es[2] = _chain_entry(STT[2], stage=(120, 2, value))
    v = _chain_measured(tmp_path, es)
    assert not v.met and why in v.measured, v.measured
    es[2] = _chain_entry(STT[2], stage=(120, 2, FLOOR * (1 + 1e-6)))
    assert _chain_measured(tmp_path, es).met


@pytest.mark.parametrize("damage, why", [
    ("no entry", "0 chain entries of acscl_scl__buf_1 at"),
    ("two entries", "2 chain entries"),
    ("199 samples", "199 samples at"),
    ("a sample's stages missing", "199 samples' stages of 200"),
    ("a stage not a number", "not judged"),
    ("a stage missing", "not judged"),
    ("no floor", "not judged"),
    ("figure missing a sample", "199 of 200 samples came out"),
])
def test_chain_figure_on_damaged_input_is_unmet(tmp_path, damage, why):
    es = [_chain_entry(c) for c in STT]
    e = es[2]
    if damage == "no entry":
        del es[2]
    elif damage == "two entries":
        es.append(_chain_entry(STT[2]))
    elif damage == "199 samples":
        es[2] = _chain_entry(STT[2], samples=199)
    elif damage == "a sample's stages missing":
        del e["stages"][50]
    elif damage == "a stage not a number":
        e["stages"][50][1] = None
    elif damage == "a stage missing":
        del e["stages"][50][3]
    elif damage == "no floor":
        e["floor"] = None
    elif damage == "figure missing a sample":
        e["chain"]["n"], e["chain"]["missing"] = 199, 1
    v = _chain_measured(tmp_path, es)
    assert not v.met and why in v.measured, v.measured


def test_chain_figure_from_a_stale_report_is_unmet(tmp_path):
    v = _chain_measured(tmp_path, [_chain_entry(c) for c in STT], digest="0" * 16)
    assert not v.met and v.measured.startswith("stale: reports/stscl_mismatch.json")


# ------------------------------------------------------------------ the short form's agreement at its limit
def _st(mean, sigma, n=200):
    return {"n": n, "mean": mean, "sigma": sigma}


def _se(n1=50, n2=200, s=0.05):
    return math.hypot(s / math.sqrt(n1), s / math.sqrt(n2)), math.hypot(s / math.sqrt(2 * (n1 - 1)), s / math.sqrt(2 * (n2 - 1)))


@pytest.mark.parametrize("what, z, listed", [
    ("mean", +2.99, False), ("mean", +3.01, True), ("mean", -2.99, False), ("mean", -3.01, True),
    ("sigma", +2.99, False), ("sigma", +3.01, True), ("sigma", -2.99, False), ("sigma", -3.01, True),
])
def test_short_form_agreement_at_its_limit(what, z, listed):
    """One of hi, lo and delay moved by z standard errors while the other two agree exactly."""
    se_m, se_s = _se()
    report = {"hi": _st(0.24, 0.05), "lo": _st(0.24, 0.05), "delay": _st(1.6e-7, 3e-8)}
    mine = {k: dict(v, n=50) for k, v in report.items()}
    if what == "mean":
        mine["lo"]["mean"] += z * se_m
    else:
        # sigma moved on the short form's side changes its own standard error: solve for it
        s2 = 0.05
        for _ in range(50):
            s1 = s2 + z * math.hypot(mine["lo"]["sigma"] / math.sqrt(98), s2 / math.sqrt(398))
            mine["lo"]["sigma"] = s1
        mine["lo"]["mean"] = report["lo"]["mean"]
    bad = disagreements(mine, report)
    assert bool(bad) is listed, bad
    assert all(b.startswith(f"lo {what}") for b in bad)


def test_short_form_agreement_with_a_side_missing_is_listed():
    report = {"hi": _st(0.24, 0.05), "lo": _st(0.24, 0.05)}
    assert disagreements({"hi": dict(report["hi"], n=50)}, report, ("hi", "lo")) == ["lo: missing on one side"]
    assert disagreements({"hi": dict(report["hi"], n=50), "lo": {"n": 50, "mean": 0.2, "sigma": None}}, report,
                         ("hi", "lo")) == ["lo: missing on one side"]


@pytest.mark.parametrize("sigmas", [(0.031, 0.045), (0.045, 0.031)])
def test_the_row_shift_range_is_least_to_greatest_in_either_order(sigmas):
    """The report's row-shift column: the least .. greatest swing sigma over the gates, whichever
    gate has which."""
    cells = ["acscl_scl__buf_1", "acscl_scl__and2_1"]
    es = [{"cell": n, "corner": TT.name, "mode": "bias", "hi": _st(0.24, s), "lo": _st(0.24, s)}
          for n, s in zip(cells, sigmas)]
    b = {"nominal": {"VBN": 0.43, "VBP": 0.30}, "VBN": _st(0.43, 0.003), "VBP": _st(0.30, 0.02)}
    data = {"entries": es, "bias": {TT.name: b}, "draw_check": [], "samples": 200, "seed": 1, "wall": 60.0,
            "cpu": 120.0, "workers": 2, "made_by": "Made by a planted run."}
    row = [l for l in M.lines(data, cells, [TT]) if l.startswith(f"| {TT.name} | 430.0")]
    assert row and row[0].endswith("| 31.0 .. 45.0 | 31.0 .. 45.0 |"), row
