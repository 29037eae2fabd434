"""The STSCL report's output capacitance split (acscl/char/stscl_cap.py): the netlist editor
zeroes exactly what each variant names and nothing else (a small netlist in tests/cases/capsplit/),
and on a real measurement (buf_1 at tt 10 nA on this run's extracted netlists, one ngspice run)
the parts plus the rest give the total within SIM.cap_split_tol in every state, while a copy of
the result with one part dropped fails the same verdict (verdicts.stscl_cap_split)."""
import copy
from pathlib import Path

import pytest

from acscl.char import stscl_cap as K
from acscl.flow import bias_files, cell_dir
from acscl.tech import SIM
from acscl.corners import CORNERS
from acscl.verify import verdicts as V
from acscl.verify.verdicts import VerdictError

CASES = Path(__file__).resolve().parent / "cases" / "capsplit"
SMALL = "planted_gate"
TT = CORNERS["tt_025C_0v65_10nA"]
UNIT = "acscl_scl__buf_1"

# what each part's variant must zero in tests/cases/capsplit/extracted.spice, and nothing else:
# device -> the parameters set to 0, or a C element -> its value
ZEROED = {
    "island": {"X0": {"ad", "pd"}, "X1": {"as", "ps"}},      # the loads on Z: their VPWR side
    "drains": {"X3": {"ad", "pd"}, "X4": {"as", "ps"}},      # the NMOS terminals on Z
    "wiring": {c: {"value"} for c in ("C0", "C1", "C2", "C3", "C4")},   # every C with a node on Z
    "fanout": {},                                            # the loads leave the deck, not the netlist
}


def blocks(text: str) -> dict[str, dict]:
    """subckt name -> {"ports": [...], "elements": {name: {"nodes": [...], "model": str, "params": {k: v}}}},
    continuation lines joined, comments left out."""
    out, cur = {}, None
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = out[t[1]] = {"ports": t[2:], "elements": {}}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0][0] in "XRC":
            if t[0][0] == "X":
                params = dict(p.split("=", 1) for p in t[6:])
                cur["elements"][t[0]] = {"nodes": t[1:5], "model": t[5], "params": params}
            else:
                cur["elements"][t[0]] = {"nodes": t[1:3], "model": "", "params": {"value": t[3]}}
    return out


@pytest.mark.parametrize("drop", [(p,) for p in ZEROED] + [tuple(ZEROED)], ids=lambda d: "+".join(d))
def test_each_variant_zeroes_exactly_its_part(drop):
    text = (CASES / "extracted.spice").read_text()
    before = blocks(text)
    after = blocks(K.cap_variant(text, SMALL, "Z", drop, f"{SMALL}__x"))
    assert set(after) == {f"{SMALL}__x", "other_cell"}, "the block not renamed, or another block lost"
    assert after["other_cell"] == before["other_cell"], "another subckt of the file was edited"
    b, a = before[SMALL], after[f"{SMALL}__x"]
    assert a["ports"] == b["ports"] and set(a["elements"]) == set(b["elements"])
    want = {}
    for part in drop:
        for name, keys in ZEROED[part].items():
            want.setdefault(name, set()).update(keys)
    for name, el in b["elements"].items():
        got = a["elements"][name]
        assert (got["nodes"], got["model"]) == (el["nodes"], el["model"]), name
        assert set(got["params"]) == set(el["params"]), name
        changed = {k for k in el["params"] if got["params"][k] != el["params"][k]}
        assert changed == want.get(name, set()), f"{name}: changed {sorted(changed)}"
        assert all(float(got["params"][k].rstrip("f")) == 0.0 for k in changed), name
        assert all(float(el["params"][k].rstrip("f")) != 0.0 for k in changed), name


def test_the_editor_refuses_an_unknown_part_or_cell():
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(ValueError, match="planted"):
        K.cap_variant(text, SMALL, "Z", ("planted",), "x")
    with pytest.raises(Exception, match="no .subckt missing_cell"):
        K.cap_variant(text, "missing_cell", "Z", (), "x")


# ------------------------------------------------------------------ a real measurement
@pytest.fixture(scope="module")
def split(records, build_dir, tmp_path_factory):
    """buf_1 at tt 10 nA: the split of this run's extraction, FO4 of the buffer's extraction (as the
    report loads it), the bias of this run's replica-bias cell."""
    wd = tmp_path_factory.mktemp("capsplit")
    bias = bias_files(wd / "bias", build_dir, wd / "log")
    rc = cell_dir(UNIT, build_dir) / "ext_rc" / f"{UNIT}.spice"
    return K.measure(UNIT, TT, rc, (rc, UNIT), bias, wd / "cap", wd / "log")


@pytest.mark.gate("stscl.cap_split", "physical:buf_1 tt 10 nA adds up")
def test_the_split_of_buf_1_adds_up(split):
    ok, bad, err = V.stscl_cap_split(UNIT, TT.name, split["states"])
    assert ok, bad
    assert err <= SIM.cap_split_tol
    for s, st in split["states"].items():
        # every part is larger than the tolerance of the total: left out, it fails the verdict
        small = {p: v / st["total"] for p, v in st["parts"].items() if v <= SIM.cap_split_tol * st["total"]}
        assert not small, f"{s}: parts within the tolerance of the total: {small}"


@pytest.mark.parametrize("part", SIM.cap_parts)
@pytest.mark.gate("stscl.cap_split", "physical:buf_1 tt 10 nA with a part dropped")
def test_the_split_of_buf_1_with_one_part_dropped_fails(split, part):
    for s in SIM.cap_states:
        zeroed = copy.deepcopy(split["states"])
        zeroed[s]["parts"][part] = 0.0
        ok, bad, _ = V.stscl_cap_split(UNIT, TT.name, zeroed)
        assert not ok and len(bad) == 1 and bad[0].startswith(f"{s}:") and "below" in bad[0], bad
        gone = copy.deepcopy(split["states"])
        del gone[s]["parts"][part]
        with pytest.raises(VerdictError, match=f"{s}/{part}"):
            V.stscl_cap_split(UNIT, TT.name, gone)


# ------------------------------------------------------------------ extracted loads against schematic loads
def _without_input_wiring(rc: Path, out: Path) -> Path:
    """A deliberate test bug: a copy of the buffer's extraction whose C elements on its inputs A and
    A_N are dropped, as a bench that loaded with a netlist lacking the loads' wiring would be."""
    from acscl.verify.subckt import node_net
    keep = [l for l in rc.read_text().splitlines()
            if not (l[:1].upper() == "C" and {node_net(x) for x in l.split()[1:3]} & {"A", "A_N"})]
    out.write_text("\n".join(keep) + "\n")
    return out


def _wiring_verdict(w):
    return V.stscl_load_wiring(UNIT, w["corner"], w["schematic"], w["extracted"], w["c_wire"], w["vsw"], w["iss"],
                               w["fanout"])


@pytest.mark.gate("stscl.load_wiring", "physical:buf_1 tt 10 nA extracted loads")
def test_the_extracted_loads_add_their_wiring_to_the_delay(records, build_dir, tmp_path):
    from acscl.char.stscl_report import load_wiring
    w = load_wiring(TT.name, build_dir, tmp_path / "lw")
    ok, ratio = _wiring_verdict(w)
    assert ok, (ratio, w)
    assert w["c_wire"] > 0


@pytest.mark.gate("stscl.load_wiring", "physical:buf_1 tt 10 nA loads without their wiring")
def test_a_bench_whose_loads_lack_their_wiring_fails(records, build_dir, tmp_path):
    from acscl.char.stscl_report import load_wiring
    rc = cell_dir(UNIT, build_dir) / "ext_rc" / f"{UNIT}.spice"
    w = load_wiring(TT.name, build_dir, tmp_path / "lw", loads=_without_input_wiring(rc, tmp_path / "bare.spice"))
    ok, ratio = _wiring_verdict(w)
    assert not ok and ratio < 1 - SIM.load_wiring_tol, (ratio, w)
