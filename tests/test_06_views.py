"""The library views under lib/: LEF against Magic's own abstract of the same GDS, committed views
equal to regenerated ones, a planted LEF fault, OpenROAD reading the LEF, Verilog models equal to
the golden ones with specify delays from a Liberty, schematic netlists LVS-clean against the
extracted layouts, a datasheet per cell."""
import json
import os
import random
import re
import shutil
from pathlib import Path
from string import Template

import gdstk
import pytest

from acscl import cells as library
from acscl import spec as specmod
from acscl.flow import cell_dir
from acscl.tech import SIM, TEMPLATE as T, TYPICAL
from acscl.verify import lvs, magic
from acscl.verify.openroad import TLEF
from acscl.verify.tools import pdk_file, run
from acscl.verilog import expected, vectors
from acscl.views import datasheet, lef, libread, verilog
from acscl.views import library as views

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"
CASES = Path(__file__).resolve().parent / "cases" / "views"


def _signal(name):
    s = library.get(name)
    return tuple(s.inputs) + tuple(s.outputs)


@pytest.fixture(scope="module")
def clean(records):
    names = views.clean_cells(REPORTS)
    broken = [n for n in names if not records[n]["clean"]]
    assert not broken, f"cells in the views that are not clean in this run: {broken}"
    return names


@pytest.fixture(scope="module")
def magic_lefs(clean, build_dir):
    gds = {n: cell_dir(n, build_dir) / f"{n}.gds" for n in clean}
    wd = Path(build_dir) / "views_magic_lef"
    out = magic.lef_write(gds, T.site_name, wd, wd / "tools.log")
    return {n: lef.parse(p.read_text())[n] for n, p in out.items()}


# ------------------------------------------------------------------ LEF
def test_rects_of_gives_back_the_region():
    rnd = random.Random(6)
    for _ in range(50):
        rs = []
        for _ in range(rnd.randint(1, 8)):
            x, y = rnd.randint(0, 40) * 0.005 * 10, rnd.randint(0, 40) * 0.005 * 10
            rs.append((x, y, x + rnd.randint(1, 20) * 0.05, y + rnd.randint(1, 20) * 0.05))
        region = lef._region(rs)
        back = lef.rects_of(region)
        assert lef._differ(rs, back) < lef.EPS_AREA
        # no two output rectangles overlap
        assert abs(sum((r[2] - r[0]) * (r[3] - r[1]) for r in back) - sum(p.area() for p in region)) < 1e-9


def test_tech_fragment_is_only_our_site():
    text = (LIB / "lef" / "acscl_tech.lef").read_text()
    assert re.search(rf"SITE {T.site_name}\s+SYMMETRY Y ;\s+CLASS CORE ;\s+SIZE {T.site:.3f} BY {T.height:.3f} ;", text)
    assert "LAYER" not in text and "VIA" not in text, "the kit's tech LEF holds the layers; ours holds the site only"


def test_lef_matches_magic_lef_write(clean, magic_lefs):
    ours = lef.parse((LIB / "lef" / "acscl.lef").read_text())
    assert list(ours) == clean, "acscl.lef must hold exactly the clean cells, in library order"
    bad = []
    for n in clean:
        assert ours[n].site == magic_lefs[n].site == T.site_name
        bad += lef.compare(ours[n], magic_lefs[n], _signal(n))
    assert not bad, "\n".join(bad)


def _move_pin(text: str, cell: str, pin: str, dx: float, dy: float) -> str:
    """Deliberate test bug, applied to a copy of the LEF text: one pin's shapes moved by (dx, dy)."""
    out, in_macro, in_pin = [], False, False
    for line in text.splitlines(keepends=True):
        s = line.split()
        if s[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and s[:2] == ["END", cell]:
            in_macro = False
        elif in_macro and s[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and s[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and s and s[0] == "RECT":
            x0, y0, x1, y1 = map(float, s[1:5])
            line = f"        RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;\n"
        out.append(line)
    return "".join(out)


@pytest.mark.fault("LEF: a pin moved off its shape", "LEF against Magic's lef write")
def test_planted_fault_pin_moved_off_its_shape_is_named(clean, magic_lefs):
    text = (LIB / "lef" / "acscl.lef").read_text()
    for cell, pin in (("acscl_cmos__nand2_1", "A"), ("acscl_scl__buf_1", "Z_N")):
        assert cell in clean
        moved_text = _move_pin(text, cell, pin, 0.0, T.track_pitch)
        assert moved_text != text, f"{cell}: the planted edit moved nothing"
        moved = lef.parse(moved_text)[cell]
        bad = lef.compare(moved, magic_lefs[cell], _signal(cell))
        assert any(b.startswith(f"{cell}: pin {pin} on li1") for b in bad), bad
        # the copy differs in that pin only
        assert all(f"pin {pin} " in b or "pins + OBS" in b for b in bad), bad


def test_antenna_areas_are_there(clean):
    ours = lef.parse((LIB / "lef" / "acscl.lef").read_text())
    for n in clean:
        s = library.get(n)
        for p in s.inputs:
            assert ours[n].pins[p].antenna.get("ANTENNAGATEAREA", 0) > 0, f"{n}/{p}"
        for p in s.outputs:
            assert ours[n].pins[p].antenna.get("ANTENNADIFFAREA", 0) > 0, f"{n}/{p}"


def test_openroad_reads_the_lef_and_joins_bias_pins_as_special_nets(clean, tmp_path):
    """Every clean cell instantiated once, two STSCL buffers abutting; VBN/VBP joined as special
    nets by global_connect, as the header of acscl.lef says."""
    logic = [n for n in clean if library.get(n).kind in ("logic", "tie")]
    insts, wires = [], []
    for i, n in enumerate(logic):
        conns = ", ".join(f".{p}(n{i}_{p})" for p in _signal(n))
        wires += [f"n{i}_{p}" for p in _signal(n)]
        insts.append(f"  {n} u{i} ({conns});")
    buf = "acscl_scl__buf_1"
    case = CASES / "openroad_lef"
    (tmp_path / "top.v").write_text(Template((case / "top.v").read_text()).substitute(
        wires="".join(f"  wire {w};\n" for w in wires), insts="\n".join(insts), buf=buf))
    w = round(20 * T.site, 3)
    bw = next(float(m.group(1)) for m in [re.search(
        rf"MACRO {buf}\n(?:.*\n)*?\s+SIZE ([\d.]+) BY", (LIB / "lef" / "acscl.lef").read_text())])
    (tmp_path / "t.tcl").write_text(Template((case / "t.tcl").read_text()).substitute(
        tech_lef=pdk_file(TLEF), site_lef=LIB / "lef" / "acscl_tech.lef", cells_lef=LIB / "lef" / "acscl.lef",
        site=T.site_name, die_w=f"{w + 2 * bw:.3f}", die_h=f"{3 * T.height:.3f}", row_y=f"{T.height:.3f}",
        core_top=f"{2 * T.height:.3f}", b0_x=f"{w:.3f}", b1_x=f"{w + bw:.3f}"))
    p = run(["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], tmp_path, tmp_path / "log")
    out = p.stdout + p.stderr
    assert "[ERROR" not in out, out[-3000:]
    masters = re.search(r"MASTERS \d+ (\S+)", out).group(1).split(",")
    assert sorted(masters) == sorted(clean)
    for n in ("VBN", "VBP"):
        m = re.search(rf"NET {n} (\w+) special=(\d) iterms=(\d+)", out)
        assert m and m.group(2) == "1" and int(m.group(3)) == 2 + sum(
            n in library.get(c).ports for c in logic), out[-2000:]


# ------------------------------------------------------------------ committed = regenerated
def test_committed_views_equal_regenerated(clean, build_dir):
    files = views.texts(clean, build_dir, LIB, REPORTS)
    differ = [rel for rel, text in files.items() if not (LIB / rel).exists() or (LIB / rel).read_text() != text]
    assert not differ, f"committed views differ from regenerated ones (run `make views`): {differ}"
    extra = [str(p.relative_to(LIB)) for sub in ("lef", "verilog", "spice", "datasheets")
             for p in (LIB / sub).glob("*") if str(p.relative_to(LIB)) not in files]
    assert not extra, f"files under lib/ that `make views` does not make: {extra}"


def test_a_datasheet_per_cell():
    for n in library.CELLS:
        text = (LIB / "datasheets" / f"{n}.md").read_text()
        s = library.get(n)
        assert "## Pins" in text and "## Transistors" in text
        if s.style == "stscl" and s.kind == "logic":
            assert "I_SS" in text and "swing" in text


# ------------------------------------------------------------------ Verilog
def test_verilog_views_are_the_golden_models(clean, tmp_path, monkeypatch):
    for n in clean:
        s = library.get(n)
        text = (LIB / "verilog" / f"{n}.v").read_text()
        if s.kind in ("logic", "tie"):
            assert s.model_file.exists(), f"{n}: no golden model to compare its view with"
            assert verilog.strip(text) == s.model_file.read_text(), n
        else:   # no logic, no golden model: the view is a module without a body, with the signal ports
            ports = ", ".join([f"input {p}" for p in s.inputs] + [f"output {p}" for p in s.outputs])
            assert not s.model_file.exists() and re.search(rf"module {n} \({ports}\);\s*endmodule", text), n
    # the views compute what the golden models compute (Icarus on each)
    logic = [library.get(n) for n in clean if library.get(n).kind in ("logic", "tie")]
    gold = {s.name: expected(s, vectors(s), tmp_path / "gold" / s.name, tmp_path / "log") for s in logic}
    monkeypatch.setattr(specmod, "MODELS_DIR", LIB / "verilog")
    for s in logic:
        assert expected(s, vectors(s), tmp_path / "view" / s.name, tmp_path / "log") == gold[s.name], s.name
    # all views together, specify blocks on
    run(["iverilog", "-g2012", "-gspecify", "-o", "all.vvp"] + [str(LIB / "verilog" / f"{n}.v") for n in clean],
        tmp_path, tmp_path / "log")


def _kit_slice(corner: str, cells: dict[str, str]) -> str:
    """The header and a few cells of the kit's Liberty at a corner, the cells renamed to ours:
    a Liberty with real tables to drive the specify generator before our own exists."""
    text = pdk_file(f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib").read_text()
    out = [text[:text.index("\n    cell (")]]
    for kit, ours in cells.items():
        i = text.index(f'cell ("{kit}")')
        depth, k = 0, text.index("{", i)
        while True:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                break
            k += 1
        out.append("\n    " + text[i:k + 1].replace(kit, ours))
    return "".join(out) + "\n}\n"


def test_specify_delays_come_from_the_liberty_and_hold_in_simulation(tmp_path):
    corner = TYPICAL["cmos"]
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    (lib_dir / f"kit_{corner}.lib").write_text(_kit_slice(corner, {
        "sky130_fd_sc_hd__inv_1": "acscl_cmos__inv_1", "sky130_fd_sc_hd__nand2_1": "acscl_cmos__nand2_1"}))
    spec = library.get("acscl_cmos__nand2_1")
    text = verilog.view(spec, lib_dir)
    lib = libread.read(next(lib_dir.glob("*.lib")))
    slew, load = libread.fo4_point(lib, "acscl_cmos__inv_1", SIM.fanout)
    # the FO4 point: load is 4 input capacitances of the unit inverter, slew its own transition there
    inv = lib.cells["acscl_cmos__inv_1"]
    assert load == pytest.approx(SIM.fanout * inv.pin_cap["A"])
    assert slew == pytest.approx(inv.arcs[0].tables["rise_transition"].at(slew, load) / 2
                                 + inv.arcs[0].tables["fall_transition"].at(slew, load) / 2, rel=1e-5)
    # interpolation returns the table on its grid points
    t = lib.cells["acscl_cmos__nand2_1"].arcs[0].tables["cell_rise"]
    assert t.at(t.slew[2], t.load[3]) == pytest.approx(t.values[2, 3])
    arcs = {a.related: a for a in lib.cells[spec.name].arcs}
    found = dict((m.group(1), (float(m.group(2)), float(m.group(3)))) for m in re.finditer(
        r"\((\w+) -=> Y\) = \(([\d.]+), ([\d.]+)\);", text))
    assert set(found) == {"A", "B"}, text
    for pin, (r, f) in found.items():
        assert r == pytest.approx(arcs[pin].tables["cell_rise"].at(slew, load) * 1e9, abs=1e-3)
        assert f == pytest.approx(arcs[pin].tables["cell_fall"].at(slew, load) * 1e9, abs=1e-3)
    # the datasheet reads the same tables, and plots into the folder it is given
    sheet = datasheet.sheet(spec, None, lib_dir, REPORTS, True, tmp_path / "plots")
    row = next(l for l in sheet.splitlines() if l.startswith("| A -> Y | negative_unate |"))
    assert f"{arcs['A'].tables['cell_rise'].at(slew, load) * 1e12:.3g} ps" in row, row
    assert "Leakage (static power)" in sheet and list((tmp_path / "plots").glob("*.svg"))
    # Icarus with specify on: Y follows A after the rise / fall delay (ps resolution)
    (tmp_path / "dut.v").write_text(text)
    shutil.copy(CASES / "specify" / "tb.v", tmp_path / "tb.v")
    run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", "dut.v"], tmp_path, tmp_path / "log")
    out = run(["vvp", "-n", "tb.vvp"], tmp_path, tmp_path / "log").stdout
    ev = [(float(a), b) for a, b in re.findall(r"T ([\d.]+) (\w)", out)]
    fall = next(t for t, v in ev if v == "0") - 5
    rise = next(t for t, v in ev if v == "1" and t > 5) - 10
    assert fall == pytest.approx(found["A"][1], abs=1e-3) and rise == pytest.approx(found["A"][0], abs=1e-3), (ev, found)


# ------------------------------------------------------------------ netlists
def test_netlist_views_match_the_extracted_layouts(clean, build_dir, tmp_path):
    pairs = {}
    for n in clean:
        d = cell_dir(n, build_dir)
        pairs[n] = (d / json.loads((d / "extract.json").read_text())["lvs_netlist"], LIB / "spice" / f"{n}.spice",
                    library.get(n).ports)
    res = lvs.lvs_many(pairs, tmp_path, tmp_path / "log")
    assert {n: r for n, r in res.items() if r != "match"} == {}
    # the whole-library file holds the same subcircuits
    whole = (LIB / "spice" / "acscl.spice").read_text()
    for n in clean:
        sub = (LIB / "spice" / f"{n}.spice").read_text()
        assert sub[sub.index(".SUBCKT"):] in whole, n


# ------------------------------------------------------------------ port order
def test_every_view_lists_the_ports_in_the_spec_order():
    """LEF pins, the SPICE view's .subckt line, the Liberty's pg_pins and pins, and the Verilog
    module's ports, each read here from the committed files: in the spec's order (inputs,
    outputs, power), each view listing the ports it has."""
    lef_text = (LIB / "lef" / "acscl.lef").read_text()
    libs = {p.name: p.read_text() for p in LIB.glob("*.lib")}
    bad = []
    for n, spec in library.CELLS.items():
        signals = list(spec.inputs) + list(spec.outputs)
        body = re.search(rf"^MACRO {n}\n(.*?)^END {n}$", lef_text, re.M | re.S)
        if body is None:
            bad.append(f"{n}: no MACRO in the LEF")
            continue
        views = {"LEF": re.findall(r"^  PIN (\S+)", body.group(1), re.M)}
        sp = (LIB / "spice" / f"{n}.spice").read_text()
        head = re.search(rf"^\.SUBCKT {n}\n((?:\+.*\n)+)", sp, re.M | re.I)
        views["SPICE"] = head.group(1).replace("+", " ").split() if head else []
        v = re.search(rf"module {n}\s*\(([^)]*)\)", (LIB / "verilog" / f"{n}.v").read_text())
        views["Verilog"] = re.findall(r"\b(?:input|output|inout)\s+(?:wire\s+)?(\w+)", v.group(1)) if v else None
        want = {"LEF": list(spec.ports), "SPICE": list(spec.ports), "Verilog": signals}
        for f, text in libs.items():
            cell = re.search(rf"^  cell \({n}\) \{{\n(.*?)^  \}}$", text, re.M | re.S)
            if cell is None:
                continue
            views[f"{f} pg_pin"] = re.findall(r"^    pg_pin \((\w+)\)", cell.group(1), re.M)
            views[f"{f} pin"] = re.findall(r"^    pin \((\w+)\)", cell.group(1), re.M)
            want[f"{f} pg_pin"], want[f"{f} pin"] = list(spec.power), signals
        bad += [f"{n}: {k} lists {views[k]}, the spec {want[k]}" for k in want if views.get(k) != want[k]]
    assert not bad, "\n".join(bad)
