"""LVS at its limits. Each damaged copy below is a deliberate test bug: an edit this file makes to a
copy of a cell's extracted netlist (the layout side) or of its schematic netlist, never to the
library. The layout drawing is not changed, so DRC has nothing new to see, and no copy is
simulated: LVS alone is what must catch each one. W and L steps are fractions of the MOS tolerance
of the kit's netgen setup, read from it when the test runs."""
import math
import re
from pathlib import Path

import pytest

from acscl import cells as library, netlist
from acscl.layout.generate import build
from acscl.layout.geom import write_gds
from acscl.verify import lvs, magic
from acscl.verify.subckt import Subckt, subckt
from acscl.verify.tools import ToolError, pdk_file, run

CELLS = ("acscl_cmos__inv_1", "acscl_cmos__inv_4", "acscl_cmos__nand2_1", "acscl_scl__buf_1",
         "acscl_scl__fromcmos_1", "acscl_cmos__conb_1", "acscl_cmos__tap_1")
TOL = lvs.kit_tolerance()
LVS_ALONE = "LVS alone (a netlist copy)"  # the check every fault of this file names
PAST, INSIDE = 1.5, 0.5   # a step of 1.5 x the tolerance (1.5% at the kit's 1%) fails; 0.5 x matches


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    """Each cell's extracted LVS netlist and schematic netlist, made once from the generator."""
    tmp = tmp_path_factory.mktemp("lvs_nets")
    out = {}
    for n in CELLS:
        spec = library.get(n)
        gds = tmp / f"{n}.gds"
        write_gds(gds, [build(spec).to_gds_cell()])
        lay = magic.extract(gds, n, tmp / n / "ext", tmp / "log", parasitics=False)
        sch = netlist.write(spec, tmp / n / f"{n}.sch.spice")
        out[n] = (lay.read_text(), sch.read_text())
    return out


def _lvs(tmp: Path, cell: str, layout: str, schematic: str) -> str:
    (tmp / "lay.spice").write_text(layout)
    (tmp / "sch.spice").write_text(schematic)
    return lvs.lvs(tmp / "lay.spice", tmp / "sch.spice", cell, library.get(cell).ports, tmp / "lvs", tmp / "log")


def _blocks(text: str) -> list[tuple[int, int]]:
    """(first, last) line index of each element of the .subckt (an element line and its '+' lines)."""
    lines = text.splitlines()
    out, k = [], 0
    inside = False
    while k < len(lines):
        line = lines[k]
        if re.match(r"\.subckt\b", line, re.I):
            inside = True
        elif re.match(r"\.ends\b", line, re.I):
            inside = False
        elif inside and line[:1].isalpha():
            j = k
            while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                j += 1
            out.append((k, j))
            k = j
        k += 1
    return out


def _element(text: str, pick) -> tuple[int, int]:
    """The element whose joined text satisfies pick(text) (the first such)."""
    lines = text.splitlines()
    for a, b in _blocks(text):
        if pick(" ".join(lines[a:b + 1])):
            return a, b
    raise AssertionError("no element matched")


def _scale(text: str, pick, key: str, factor: float) -> str:
    """Deliberate test bug: one element's W or L (key 'w' or 'l') times factor."""
    a, b = _element(text, pick)
    lines = text.splitlines()
    pat = re.compile(rf"(\b{key}=)('?)([0-9.eE+-]+)\2")
    for k in range(a, b + 1):
        if pat.search(lines[k]):
            lines[k] = pat.sub(lambda m: f"{m.group(1)}{m.group(2)}{float(m.group(3)) * factor:.6g}{m.group(2)}",
                               lines[k], count=1)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {key}= in the element")


def _scaled(pair: tuple[str, str], side: str, pick, key: str, factor: float) -> tuple[str, str]:
    """(layout, schematic) netlists with one element's W or L scaled on the given side."""
    lay, sch = pair
    return (_scale(lay, pick, key, factor), sch) if side == "layout" else (lay, _scale(sch, pick, key, factor))


def _swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """Deliberate test bug: ports a and b change places on the .subckt line (its '+' lines too)."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", l, re.I))
    j = k
    while j + 1 < len(lines) and lines[j + 1].startswith("+"):
        j += 1
    swap = {a: b, b: a}
    for i in range(k, j + 1):
        lines[i] = " ".join(swap.get(t, t) for t in lines[i].split())
    return "\n".join(lines) + "\n"


def _rename_terminal(text: str, pick, old: str, new: str, everywhere: bool = False) -> str:
    """Deliberate test bug: net `old` renamed `new` on one element's terminals (or on every element)."""
    lines = text.splitlines()
    targets = _blocks(text) if everywhere else [_element(text, pick)]
    for a, b in targets:
        for k in range(a, b + 1):
            toks = lines[k].split()
            lines[k] = " ".join(new if t == old else t for t in toks)
    return "\n".join(lines) + "\n"


def fault(name: str, case: str, *args):
    """A case of the lvs gate that is also a planted fault (its name as the summary prints it)."""
    return pytest.param(*args, marks=[pytest.mark.fault(name, LVS_ALONE), pytest.mark.gate("lvs", case)], id=case)


def _nmos(t):
    return "nfet_01v8" in t


def _pmos(t):
    return "pfet_01v8" in t


# ------------------------------------------------------------------ clean, and inside the tolerance
@pytest.mark.gate("lvs", "inside")
@pytest.mark.parametrize("cell", CELLS)
def test_clean_cells_match(nets, tmp_path, cell):
    assert _lvs(tmp_path, cell, *nets[cell]) == "match"


@pytest.mark.gate("lvs", "inside")
@pytest.mark.parametrize("side", ["layout", "schematic"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_w_inside_the_tolerance_still_matches(nets, tmp_path, side, sign):
    lay, sch = _scaled(nets["acscl_cmos__inv_1"], side, _nmos, "w", 1 + sign * INSIDE * TOL["w"])
    assert _lvs(tmp_path, "acscl_cmos__inv_1", lay, sch) == "match"


# ------------------------------------------------------------------ W and L just past the tolerance
SIZE_FAULTS = [  # cell, side, the device, W or L, the sign of the step
    fault("LVS: a device's W 1.5x the tolerance wide, layout side (inv_1)", "past:layout:W+",
          "acscl_cmos__inv_1", "layout", _nmos, "w", +1),
    fault("LVS: a device's W 1.5x the tolerance narrow, layout side (inv_1)", "past:layout:W-",
          "acscl_cmos__inv_1", "layout", _pmos, "w", -1),
    fault("LVS: a device's L 1.5x the tolerance long, layout side (inv_1)", "past:layout:L+",
          "acscl_cmos__inv_1", "layout", _pmos, "l", +1),
    fault("LVS: a device's L 1.5x the tolerance short, layout side (inv_1)", "past:layout:L-",
          "acscl_cmos__inv_1", "layout", _nmos, "l", -1),
    fault("LVS: a device's W 1.5x the tolerance wide, schematic side (nand2_1)", "past:schematic:W+",
          "acscl_cmos__nand2_1", "schematic", lambda t: "xMPB" in t, "w", +1),
    fault("LVS: a device's W 1.5x the tolerance narrow, schematic side (nand2_1)", "past:schematic:W-",
          "acscl_cmos__nand2_1", "schematic", lambda t: "xMNB" in t, "w", -1),
    fault("LVS: a device's L 1.5x the tolerance long, schematic side (nand2_1)", "past:schematic:L+",
          "acscl_cmos__nand2_1", "schematic", lambda t: "xMNA" in t, "l", +1),
    fault("LVS: a device's L 1.5x the tolerance short, schematic side (nand2_1)", "past:schematic:L-",
          "acscl_cmos__nand2_1", "schematic", lambda t: "xMPA" in t, "l", -1),
]


@pytest.mark.parametrize("cell, side, pick, key, sign", SIZE_FAULTS)
def test_size_past_the_tolerance_fails_lvs(nets, tmp_path, cell, side, pick, key, sign):
    lay, sch = _scaled(nets[cell], side, pick, key, 1 + sign * PAST * TOL[key])
    assert _lvs(tmp_path, cell, lay, sch) == "property errors"


# ------------------------------------------------------------------ one finger of several
# one finger off while its siblings stay exact: inv_4's four NMOS (W) and PMOS (L) fingers in the
# extraction, buf_1's two tail fingers (W) and its two loads (L, one finger each) in the schematic
FINGER_FAULTS = [  # cell, side, the device, W or L, the sign of the step
    fault("LVS: one of inv_4's four NMOS fingers 1.5x the tolerance wide, layout side", "single:layout:W+",
          "acscl_cmos__inv_4", "layout", _nmos, "w", +1),
    fault("LVS: one of inv_4's four PMOS fingers 1.5x the tolerance long, layout side", "single:layout:L+",
          "acscl_cmos__inv_4", "layout", _pmos, "l", +1),
    fault("LVS: one of buf_1's two tail fingers 1.5x the tolerance wide, schematic side", "single:schematic:W+",
          "acscl_scl__buf_1", "schematic", lambda t: "xMT1" in t, "w", +1),
    fault("LVS: one of buf_1's two loads 1.5x the tolerance long, schematic side", "single:schematic:L+",
          "acscl_scl__buf_1", "schematic", lambda t: "xML1" in t, "l", +1),
    fault("LVS: one of inv_4's four NMOS fingers 1.5x the tolerance narrow, layout side", "single:layout:W-",
          "acscl_cmos__inv_4", "layout", _nmos, "w", -1),
    fault("LVS: one of inv_4's four PMOS fingers 1.5x the tolerance short, layout side", "single:layout:L-",
          "acscl_cmos__inv_4", "layout", _pmos, "l", -1),
    fault("LVS: one of buf_1's two tail fingers 1.5x the tolerance narrow, schematic side", "single:schematic:W-",
          "acscl_scl__buf_1", "schematic", lambda t: "xMT1" in t, "w", -1),
    fault("LVS: one of buf_1's two loads 1.5x the tolerance short, schematic side", "single:schematic:L-",
          "acscl_scl__buf_1", "schematic", lambda t: "xML1" in t, "l", -1),
]


@pytest.mark.parametrize("cell, side, pick, key, sign", FINGER_FAULTS)
def test_one_finger_past_the_tolerance_fails_lvs(nets, tmp_path, cell, side, pick, key, sign):
    """The kit's setup adds W over parallel fingers before it compares, so one finger 1.5x the
    tolerance off among two or four still matches there; ours compares finger by finger."""
    factor = 1 + sign * PAST * TOL[key]
    lay, sch = _scaled(nets[cell], side, pick, key, factor)
    got = _lvs(tmp_path, cell, lay, sch)
    # buf_1's two loads are mirror halves (Z and Z_N): netgen resolves the symmetry by property
    # value, and with one load's L off it pairs the halves crosswise and then fails the pins
    # (the turned islands since 7723e9a); it still lists the property error
    want = "top level cell failed pin matching" if cell == "acscl_scl__buf_1" and key == "l" else "property errors"
    assert got == want, got
    # the property error netgen lists is the planted one: this parameter, off by the planted factor
    text = (tmp_path / "lvs" / f"{cell}.lvs.txt").read_text()
    assert "The following cells had property errors" in text or "Property errors were found." in text
    pairs = [(float(a), float(b)) for a, b in
             re.findall(rf"^ {key} circuit1: ([0-9.eE+-]+)\s+circuit2: ([0-9.eE+-]+)", text, re.M)]
    assert pairs, f"no '{key}' property error in the report"
    ratio = factor if side == "schematic" else 1 / factor   # circuit1 is the layout, circuit2 the schematic
    assert all(math.isclose(b / a, ratio, rel_tol=1e-3) for a, b in pairs), pairs
    if key == "w":  # the kit's setup as it is: the finger's W hides in the parallel sum
        (tmp_path / "kit").mkdir()
        run(["netgen", "-batch", "lvs", f"{tmp_path / 'lay.spice'} {cell}", f"{tmp_path / 'sch.spice'} {cell}",
             str(pdk_file(lvs.SETUP)), "kit.txt"], tmp_path / "kit", tmp_path / "log")
        assert lvs.netgen_result((tmp_path / "kit" / "kit.txt").read_text(), cell, "kit.txt") == "match"


# ------------------------------------------------------------------ port order
PORT_FAULTS = [  # cell, side, the two ports
    fault("LVS: A and Y swapped on the schematic's .subckt line (inv_1)", "past:schematic:ports",
          "acscl_cmos__inv_1", "schematic", "A", "Y"),
    fault("LVS: A and Y swapped on the extracted .subckt line (inv_1)", "past:layout:ports",
          "acscl_cmos__inv_1", "layout", "A", "Y"),
    fault("LVS: VNB and VBN swapped on the schematic's .subckt line (fromcmos_1)", "single:schematic:ports",
          "acscl_scl__fromcmos_1", "schematic", "VNB", "VBN"),
    fault("LVS: LO and VPWR swapped on the extracted .subckt line (conb_1)", "single:layout:ports",
          "acscl_cmos__conb_1", "layout", "LO", "VPWR"),
]


@pytest.mark.parametrize("cell, side, a, b", PORT_FAULTS)
def test_ports_swapped_on_the_subckt_line_fail_lvs(nets, tmp_path, cell, side, a, b):
    """netgen pairs top-level pins by name and still matches; the order is our check, and the
    verdict names the side and both orders."""
    lay, sch = nets[cell]
    if side == "layout":
        lay = _swap_ports(lay, cell, a, b)
    else:
        sch = _swap_ports(sch, cell, a, b)
    got = _lvs(tmp_path, cell, lay, sch)
    assert got.startswith(f"{side} ports ") and "not the spec's order" in got, got
    assert lvs.netgen_result((tmp_path / "lvs" / f"{cell}.lvs.txt").read_text(), cell, "report") == "match"


# ------------------------------------------------------------------ shorts, opens, no devices
@pytest.mark.fault("LVS: VPB shorted to VPWR in the extraction (inv_1)", LVS_ALONE)
@pytest.mark.gate("lvs", "past:layout:short")
def test_a_net_short_fails_lvs(nets, tmp_path):
    """Every VPB terminal joined to VPWR: the benches tie the two together, so a simulation
    would not see it."""
    lay, sch = nets["acscl_cmos__inv_1"]
    assert _lvs(tmp_path, "acscl_cmos__inv_1", _rename_terminal(lay, None, "VPB", "VPWR", everywhere=True), sch) != "match"


@pytest.mark.fault("LVS: one of inv_4's NMOS fingers opened from Y", LVS_ALONE)
@pytest.mark.gate("lvs", "single:layout:open")
def test_an_open_fails_lvs(nets, tmp_path):
    """One finger's drain on a net of its own: the other three still pull Y down, so a
    functional simulation would pass."""
    lay, sch = nets["acscl_cmos__inv_4"]
    assert _lvs(tmp_path, "acscl_cmos__inv_4", _rename_terminal(lay, _nmos, "Y", "Y_open"), sch) != "match"


def _emptied(text: str) -> str:
    """Deliberate test bug: every element of the .subckt removed, the ports kept."""
    lines = text.splitlines()
    drop = {k for a, b in _blocks(text) for k in range(a, b + 1)}
    return "\n".join(l for k, l in enumerate(lines) if k not in drop) + "\n"


@pytest.mark.fault("LVS: a layout netlist with the right ports and no devices (inv_1)", LVS_ALONE)
@pytest.mark.gate("lvs", "past:layout:empty")
def test_a_layout_without_devices_fails_lvs(nets, tmp_path):
    lay, sch = nets["acscl_cmos__inv_1"]
    got = _lvs(tmp_path, "acscl_cmos__inv_1", _emptied(lay), sch)
    assert "layout has no devices" in got, got


@pytest.mark.gate("lvs", "past:layout:device in a cell without")
def test_a_device_in_a_tap_fails_lvs(nets, tmp_path):
    """tap is judged on its own terms: its pins, and no device on either side."""
    lay, sch = nets["acscl_cmos__tap_1"]
    dev = "X0 VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    got = _lvs(tmp_path, "acscl_cmos__tap_1", lay.replace(".ends", dev + ".ends"), sch)
    assert "layout has 1 devices, the schematic none" in got, got


# ------------------------------------------------------------------ the verdict on planted input
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")


@pytest.mark.gate("lvs", "garbled:report")
@pytest.mark.parametrize("text", ["", "Subcircuit pins:\nCell pin lists are equivalent.\n"], ids=["empty", "truncated"])
def test_a_report_without_a_final_result_is_an_error_naming_cell_and_report(text):
    with pytest.raises(ToolError, match="acscl_cmos__inv_1: LVS report r.txt has no 'Final result'"):
        lvs.netgen_result(text, "acscl_cmos__inv_1", "r.txt")


@pytest.mark.gate("lvs", "garbled:netlist")
def test_a_netlist_without_the_cell_or_its_end_is_an_error(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(ToolError, match="x.spice: no .subckt acscl_cmos__inv_1"):
        subckt(p, "acscl_cmos__inv_1")
    p.write_text(".subckt acscl_cmos__inv_1 A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ToolError, match="x.spice: .subckt acscl_cmos__inv_1 has no .ends"):
        subckt(p, "acscl_cmos__inv_1")


@pytest.mark.gate("lvs", "garbled:no report")
def test_no_report_is_an_error(tmp_path):
    with pytest.raises(ToolError, match="acscl_cmos__inv_1: netgen wrote no LVS report"):
        lvs._judge(tmp_path / "none.lvs.txt", "acscl_cmos__inv_1", PORTS, tmp_path / "a", tmp_path / "b")


@pytest.mark.parametrize("result, lay, sch, want", [
    ("match", (PORTS, 2), (PORTS, 2), "match"),
    ("property errors", (PORTS, 2), (PORTS, 2), "property errors"),
    ("match", (PORTS[1::-1] + PORTS[2:], 2), (PORTS, 2), "layout ports Y A"),
    ("match", (PORTS, 2), (PORTS[:2] + ("VGND", "VPWR") + PORTS[4:], 2), "schematic ports A Y VGND VPWR"),
    ("pins only", (PORTS, 0), (PORTS, 2), "layout has no devices, the schematic 2"),
    ("pins only", (PORTS, 0), (PORTS, 0), "match"),
    ("pin mismatch", (PORTS, 0), (PORTS, 0), "pin mismatch"),
])
def test_the_verdict_on_planted_input(result, lay, sch, want):
    got = lvs.verdict(result, PORTS, Subckt(*lay), Subckt(*sch))
    assert want in got if want != "match" else got == "match", got

