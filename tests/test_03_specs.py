"""Bad input stops a cell with an error that names the cell, the field and the rule."""
import dataclasses
from pathlib import Path

import pytest

from acscl.cells import get
from acscl.flow import StageError, run_stage
from acscl.spec import CellSpec, SpecError, nfet, pfet
from acscl import cells as library


def test_unknown_device_is_named():
    bad = CellSpec("acscl_cmos__inv_9", "logic", ("A",), ("Y",),
                   (nfet("MN0", "Y", "A", "VGND", 0.65), dataclasses.replace(pfet("MP0", "Y", "A", "VPWR", 1.0), model="pfet_01v8_lvtx")))
    with pytest.raises(SpecError, match=r"acscl_cmos__inv_9: field 'devices.MP0.model': unknown device"):
        bad.validate()


def test_size_off_the_grid_is_named():
    bad = CellSpec("acscl_cmos__inv_9", "logic", ("A",), ("Y",),
                   (nfet("MN0", "Y", "A", "VGND", 0.652), pfet("MP0", "Y", "A", "VPWR", 1.0)))
    with pytest.raises(SpecError, match=r"devices.MN0.w.*grid"):
        bad.validate()


def test_length_below_poly_rule_is_named():
    bad = CellSpec("acscl_cmos__inv_9", "logic", ("A",), ("Y",),
                   (nfet("MN0", "Y", "A", "VGND", 0.65, l=0.10), pfet("MP0", "Y", "A", "VPWR", 1.0)))
    with pytest.raises(SpecError, match=r"poly.1a"):
        bad.validate()


def test_missing_verilog_model_is_named():
    bad = CellSpec("acscl_cmos__inv_9", "logic", ("A",), ("Y",),
                   (nfet("MN0", "Y", "A", "VGND", 0.65), pfet("MP0", "Y", "A", "VPWR", 1.0)))
    with pytest.raises(SpecError, match=r"field 'model': missing Verilog model acscl_cmos__inv_9.v"):
        bad.validate()


def test_bad_name_and_unpaired_differential_pin():
    with pytest.raises(SpecError, match="field 'name'"):
        CellSpec("inv_1", "logic").validate()
    bad = CellSpec("acscl_scl__buf_9", "logic", ("A",), ("Z", "Z_N"), ())
    with pytest.raises(SpecError, match=r"differential pin A has no A_N"):
        bad.validate()


def test_function_that_does_not_match_the_model_stops_the_cell(tmp_path, monkeypatch):
    inv = get("acscl_cmos__inv_1")
    # a buffer-shaped netlist under the inverter's name and model: PMOS to ground, NMOS to VPWR
    wrong = dataclasses.replace(inv, devices=(nfet("MN0", "Y", "A", "VPWR", 0.65), pfet("MP0", "Y", "A", "VGND", 1.0)))
    monkeypatch.setitem(library.CELLS, inv.name, wrong)
    with pytest.raises(StageError, match=r"acscl_cmos__inv_1: netlist: .*function does not match the Verilog model"):
        run_stage("netlist", inv.name, tmp_path)
    assert not (tmp_path / "cells" / inv.name / f"{inv.name}.sch.spice").exists()


def test_missing_tool_is_reported_as_such(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(StageError, match=r"extract: magic: not found on PATH"):
        run_stage("layout", "acscl_cmos__inv_1", tmp_path)
        run_stage("extract", "acscl_cmos__inv_1", tmp_path)


def test_shared_pairs_follow_the_decision_diagram():
    from acscl.cells import stscl
    maj = get("acscl_scl__maj3_1")
    pairs = [d for d in maj.devices if d.g in ("A", "B", "C")]
    assert sorted(d.g for d in pairs) == ["A", "B", "B", "C"]        # one C pair serves both B branches
    c = next(d for d in pairs if d.g == "C")
    assert sorted(d.name for d in maj.devices if c.s in (d.d,)) == ["MB0_N", "MB1"]
    mux = get("acscl_scl__mux2_1")
    assert sorted(d.g for d in mux.devices if not d.g.endswith("_N") and d.g not in ("VBN", "VBP")) == ["A0", "A1", "S"]
    with pytest.raises(ValueError, match=r"acscl_scl__x_1: field 'order'"):
        stscl.shared("x", 1, "A & B", "A")
    with pytest.raises(ValueError, match=r"acscl_scl__x_1: field 'expr'.*constant"):
        stscl.shared("x", 1, "A & ~A", "A")


def test_device_shorted_on_itself_is_named():
    bad = CellSpec("acscl_cmos__inv_9", "logic", ("A",), ("Y",),
                   (nfet("MN0", "Y", "A", "Y", 0.65), pfet("MP0", "Y", "A", "VPWR", 1.0)))
    with pytest.raises(SpecError, match=r"acscl_cmos__inv_9: field 'devices.MN0': drain and source both on 'Y'"):
        bad.validate()


# ------------------------------------------------------------------ acscl/cells/sizes.json, checked when read
def _sizes(tmp_path, text):
    from acscl.size import table
    p = tmp_path / "sizes.json"
    p.write_text(text)
    return table.load(p)


def _with(entry, values):
    """The committed table with one entry replaced, as JSON text."""
    import json
    from acscl.size import table
    t = dict(table.table())
    t[entry] = values
    return json.dumps(t)


def test_the_committed_sizes_table_reads():
    from acscl.size import table
    assert table.UNIT in table.table() and table.unit()["vsw"] > 0


def test_a_truncated_sizes_table_is_named_not_a_traceback(tmp_path):
    from acscl.size import table
    text = table.PATH.read_text()
    with pytest.raises(table.SizesError, match=r"^acscl/cells/sizes.json: does not parse as JSON \(.* line \d+"):
        _sizes(tmp_path, text[: len(text) // 2])
    with pytest.raises(table.SizesError, match=r"sizes.json: does not parse as JSON"):
        _sizes(tmp_path, "")


UNIT_OK = {"load": ["pfet_01v8", 0.65, 0.15], "load_fingers": 1, "tail": [1.29, 1.0], "vsw": 0.35, "pair": [1.0, 0.5],
           "replicas": 1, "mirror_fingers": 1}


@pytest.mark.parametrize("field, value, why", [
    ("vsw", -0.35, r"V_SW -0.35 V outside \(0, 0.65\)"),
    ("vsw", 0.0, r"V_SW 0.0 V outside"),
    ("vsw", 0.65, r"V_SW 0.65 V outside"),
    ("vsw", "0.35", r"'0.35' is not a number"),
    ("tail", [1.29, 0.145], r"L 0.145 below poly.1a 0.15"),
    ("tail", [0.415, 1.0], r"W 0.415 below difftap.2 0.42"),
    ("tail", [1.2925, 1.0], r"W 1.2925 is off the 0.005 um manufacturing grid"),
    ("tail", [1.295, 1.0], r"W 1.295 above what the row holds \(1.29\)"),
    ("load", ["pfet_01v8_lvt", 0.65, 0.15], r"model 'pfet_01v8_lvt' is not one of"),
    ("load", [0.65, 0.15], r"\[0.65, 0.15\] is not a list of 3"),
    ("load_fingers", 0, r"0 is not a whole number from 1"),
    ("load_fingers", 1.5, r"1.5 is not a whole number from 1"),
    ("load_fingers", True, r"True is not a whole number from 1"),
    ("mirror", [0.65, 0.145], r"L 0.145 below poly.1a 0.15"),
    ("mirror", [0.415, 0.15], r"W 0.415 below difftap.2 0.42"),
    ("mirror", [0.6525, 0.15], r"W 0.6525 is off the 0.005 um manufacturing grid"),
    ("mirror", [0.65, 0.1525], r"L 0.1525 is off the 0.005 um manufacturing grid"),
    ("mirror", [0.67, 0.15], r"W 0.67 above what the row holds \(0.665\)"),
    ("mirror", [0.65], r"\[0.65\] is not a list of 2"),
    ("mirror", [0.65, "0.15"], r"'0.15' is not a number"),
    ("pair", [0.415, 0.5], r"W 0.415 below difftap.2 0.42"),
    ("pair", [1.0, 0.145], r"L 0.145 below poly.1a 0.15"),
    ("pair", [1.295, 0.5], r"W 1.295 above what the row holds \(1.29\)"),
    ("pair", [1.0, 0.5025], r"L 0.5025 is off the 0.005 um manufacturing grid"),
    ("pair", [1.0], r"\[1.0\] is not a list of 2"),
    ("replicas", 0, r"0 is not a whole number from 1"),
    ("replicas", 2.0, r"2.0 is not a whole number from 1"),
    ("replicas", True, r"True is not a whole number from 1"),
    ("mirror_fingers", 0, r"0 is not a whole number from 1"),
    ("mirror_fingers", "4", r"'4' is not a whole number from 1"),
])
def test_a_unit_field_past_its_limit_is_named(tmp_path, field, value, why):
    from acscl.size import table
    with pytest.raises(table.SizesError, match=rf"^acscl/cells/sizes.json: entry 'stscl_unit': field '{field}': {why}"):
        _sizes(tmp_path, _with(table.UNIT, {**UNIT_OK, field: value}))


@pytest.mark.parametrize("field, value", [("vsw", 0.005), ("vsw", 0.645), ("tail", [0.42, 0.15]), ("tail", [1.29, 1.0]),
                                          ("load_fingers", 1), ("load_fingers", 2),
                                          ("mirror", [0.42, 0.15]), ("mirror", [0.665, 0.15]), ("mirror", [0.665, 0.5]),
                                          ("pair", [0.42, 0.15]), ("pair", [1.29, 0.3]), ("replicas", 1),
                                          ("mirror_fingers", 1)])
def test_a_unit_field_just_inside_its_limit_reads(tmp_path, field, value):
    from acscl.size import table
    assert _sizes(tmp_path, _with(table.UNIT, {**UNIT_OK, field: value}))[table.UNIT][field] == value


def test_the_mirror_limit_is_the_island_the_generator_draws():
    """The bias cell's mirror W limit is what an island across the row holds: the generator
    draws the limit and refuses one grid step more, before any tool runs (drawn at 0.665 x 0.15
    through the whole flow, DRC in three contexts and LVS clean, by a scratch run at the commit
    that made the mirror a knob)."""
    from acscl import cells as library
    from acscl.layout.generate import build
    from acscl.layout.generate import LayoutError
    from acscl.size import table
    from acscl.tech import GRID, TEMPLATE
    w = TEMPLATE.island_pfet_w_max
    assert w == pytest.approx(0.665)
    for mw, fits in ((w, True), (round(w + GRID, 3), False)):
        with table.override(table.UNIT, {**table.unit(), "mirror": [mw, 0.15]}):
            spec = next(c for c in library._stscl() if c.name == "acscl_scl__bias_1")
            assert {(d.name, d.w, d.l) for d in spec.devices if d.name in ("MP1", "MP2")} == \
                {("MP1", mw, 0.15), ("MP2", mw, 0.15)}
            if fits:
                assert set(build(spec).pins) == set(spec.ports)
                continue
            with pytest.raises((LayoutError, ValueError), match="does not fit the island"):
                build(spec)


def test_the_bias_cell_takes_the_units_mirror_and_without_the_field_keeps_MIRROR():
    from acscl import cells as library
    from acscl.cells.stscl import MIRROR
    from acscl.size import table
    spec = library.get("acscl_scl__bias_1")
    assert {(d.w, d.l) for d in spec.devices if d.name in ("MP1", "MP2")} == {tuple(table.unit()["mirror"])}
    assert {(d.w, d.l) for d in library.get("acscl_scl__tocmos_1").devices if d.name in ("MP1", "MP2")} == {MIRROR}
    with table.override(table.UNIT, {k: v for k, v in table.unit().items() if k != "mirror"}):
        spec = next(c for c in library._stscl() if c.name == "acscl_scl__bias_1")
        assert {(d.w, d.l) for d in spec.devices if d.name in ("MP1", "MP2")} == {MIRROR}
    with table.override(table.UNIT, {**table.unit(), "mirror": [0.65, 0.3]}):
        spec = next(c for c in library._stscl() if c.name == "acscl_scl__bias_1")
        tocmos = next(c for c in library._stscl() if c.name == "acscl_scl__tocmos_1")
        assert {(d.w, d.l) for d in spec.devices if d.name in ("MP1", "MP2")} == {(0.65, 0.3)}
        assert {(d.w, d.l) for d in tocmos.devices if d.name in ("MP1", "MP2")} == {MIRROR}, "the converter's stays"


@pytest.mark.parametrize("field", ["pair", "load_fingers", "replicas", "mirror_fingers"])
def test_the_unit_without_a_required_field_is_refused_naming_it(tmp_path, field):
    """In the file, and in an entry set over it (a candidate): no field falls back to a default."""
    from acscl import cells as library
    from acscl.size import table
    with pytest.raises(table.SizesError, match=rf"entry 'stscl_unit': field '{field}': missing"):
        _sizes(tmp_path, _with(table.UNIT, {k: v for k, v in UNIT_OK.items() if k != field}))
    with table.override(table.UNIT, {k: v for k, v in table.unit().items() if k != field}):
        with pytest.raises(table.SizesError, match=rf"entry 'stscl_unit': field '{field}': missing"):
            library._stscl()


def test_the_unit_with_an_unknown_field_is_refused(tmp_path):
    from acscl.size import table
    with pytest.raises(table.SizesError, match=r"entry 'stscl_unit': fields .* expected \['load', 'load_fingers', "
                                               r"'mirror_fingers', 'pair', 'replicas', 'tail', 'vsw'\] and optionally \['mirror'\]"):
        _sizes(tmp_path, _with(table.UNIT, {**UNIT_OK, "replica": 2}))


def test_the_bias_cell_at_four_replicas_and_two_mirror_fingers():
    """VR's tail fingers are two per replica load (each load carries one tail's current, as a
    gate's load does); YN and YO keep two each; each mirror finger is the unit's mirror W."""
    from acscl import cells as library
    from acscl.size import table
    one = library.get("acscl_scl__bias_1")
    assert len(one.devices) == 12 and table.unit()["replicas"] == 1 and table.unit()["mirror_fingers"] == 1
    with table.override(table.UNIT, {**table.unit(), "replicas": 4, "mirror_fingers": 2}):
        spec = next(c for c in library._stscl() if c.name == "acscl_scl__bias_1")
    devs = {d.name: d for d in spec.devices}
    assert len(spec.devices) == 8 + 4 + 1 + 4 + 2 + 4 == 23
    tails = [d for d in spec.devices if d.g == "VBN"]
    assert [d.d for d in tails].count("VR") == 8 and [d.d for d in tails].count("YN") == 2 \
        and [d.d for d in tails].count("YO") == 2
    loads = [d for d in spec.devices if d.g == "VBP"]
    assert sorted(d.name for d in loads) == ["MLR0", "MLR1", "MLR2", "MLR3"] and {d.d for d in loads} == {"VR"}
    mirrors = [d for d in spec.devices if d.name.startswith(("MP1", "MP2"))]
    assert sorted(d.name for d in mirrors) == ["MP1_0", "MP1_1", "MP2_0", "MP2_1"]
    assert {(d.w, d.l) for d in mirrors} == {tuple(table.unit()["mirror"])} and {d.g for d in mirrors} == {"D1"}
    assert [devs[f"MP2_{k}"].d for k in (0, 1)] == ["VBP", "VBP"] and [devs[f"MP1_{k}"].d for k in (0, 1)] == ["D1", "D1"]


def test_a_two_finger_load_is_two_devices_in_every_gate_and_in_the_replica():
    """load_fingers 2: ML0_0, ML0_1 on Z_N, ML1_0, ML1_1 on Z in every STSCL gate and converter
    with loads, MLR_0, MLR_1 on VR in the bias cell, each the unit's W and L, bulk on its drain;
    with one finger the names stay ML0, ML1, MLR."""
    from acscl import cells as library
    from acscl.size import table
    want = {"ML0": "Z_N", "ML1": "Z", "MLR": "VR"}
    for n in (1, 2):
        with table.override(table.UNIT, {**table.unit(), "load": ["pfet_01v8_hvt", 0.5, 0.18], "load_fingers": n}):
            specs = list(library._stscl())
        with_loads = 0
        for c in specs:
            if c.kind not in ("logic", "bias"):
                continue
            loads = [d for d in c.devices if d.g == "VBP" and not d.is_n]
            if not loads:
                continue
            with_loads += 1
            bases = ["MLR"] if c.kind == "bias" else ["ML0", "ML1"]
            names = [b if n == 1 else f"{b}_{k}" for b in bases for k in range(n)]
            assert [d.name for d in loads] == names, c.name
            for d in loads:
                out = want[d.name.split("_")[0]]
                assert (d.model, d.w, d.l, d.d, d.b, d.s) == ("pfet_01v8_hvt", 0.5, 0.18, out, out, "VPWR"), (c.name, d)
        assert with_loads == len([c for c in specs if c.kind in ("logic", "bias")]) - 1, "all but tocmos_1"


def test_the_units_pair_reaches_the_converters_the_replica_and_every_gate_without_its_own():
    from acscl import cells as library
    from acscl.size import table
    with table.override(table.UNIT, {**table.unit(), "pair": [0.42, 0.3]}), \
            table.override("acscl_scl__and2_1", {}):
        specs = {c.name: c for c in library._stscl()}
    pairs = {n: {(d.w, d.l) for d in s.devices if d.g in ("A", "A_N", "VPWR") and "nfet" in d.model}
             for n, s in specs.items()}
    assert pairs["acscl_scl__and2_1"] == {(0.42, 0.3)}, "a gate without its own pair takes the unit's"
    assert pairs["acscl_scl__fromcmos_1"] >= {(0.42, 0.3)} and pairs["acscl_scl__tocmos_1"] == {(0.42, 0.3)}
    assert pairs["acscl_scl__bias_1"] == {(0.42, 0.3)}, "the replica's pair copy"
    assert pairs["acscl_scl__buf_1"] == {tuple(table.sizes("acscl_scl__buf_1")["pair"])}, "a gate's own pair stays"


@pytest.mark.parametrize("entry, values, why", [
    ("acscl_scl__and2_1", {"pair": [0.803, 0.65]}, r"field 'pair': W 0.803 is off the 0.005 um manufacturing grid"),
    ("acscl_scl__and2_1", {"pair": [0.8]}, r"field 'pair': \[0.8\] is not a list of 2"),
    ("acscl_scl__and2_1", {"pairs": [0.8, 0.65]}, r"fields \['pairs'\], expected \['pair'\]"),
    ("acscl_cmos__aoi21_1", {"fingers": 0, "wn": 0.42, "wp": 1.0}, r"field 'fingers': 0 is not a whole number from 1"),
    ("acscl_cmos__aoi21_1", {"fingers": 1, "wn": 0.42, "wp": 0.415}, r"field 'wp': W 0.415 below difftap.2"),
    ("acscl_cmos__aoi21_1", {"fingers": 1, "wn": 0.42, "wq": 1.0}, r"field 'wq': not a field of a CMOS cell"),
    ("nokit_cell", {"pair": [0.8, 0.65]}, r"not a cell of the library"),
])
def test_a_cell_entry_past_its_limit_is_named(tmp_path, entry, values, why):
    from acscl.size import table
    with pytest.raises(table.SizesError, match=rf"^acscl/cells/sizes.json: entry '{entry}': .*{why}"):
        _sizes(tmp_path, _with(entry, values))


def test_the_unit_entry_is_required(monkeypatch):
    """Without it the library would fall back to some unit without a word; it stops instead."""
    from acscl.size import table
    monkeypatch.setattr(table, "_cache", {k: v for k, v in table.table().items() if k != table.UNIT})
    with pytest.raises(table.SizesError, match=r"entry 'stscl_unit': missing: the library's STSCL unit is required"):
        table.unit()


def test_a_bad_entry_is_not_written(tmp_path, monkeypatch):
    """write() checks the entry first: the file on disk stays as it was."""
    from acscl.size import table
    p = tmp_path / "sizes.json"
    p.write_text(table.PATH.read_text())
    monkeypatch.setattr(table, "PATH", p)
    monkeypatch.setattr(table, "_cache", None)
    before = p.read_text()
    with pytest.raises(table.SizesError, match="field 'vsw'"):
        table.write(table.UNIT, {**UNIT_OK, "vsw": -0.35})
    assert p.read_text() == before


def test_a_two_stage_row_takes_one_width_only_where_that_saves_a_site():
    """buf_1's rows are one run each (m1, the rail, X): with the inner stage at FIRST and the output
    at WN / WP a run changes width (floor.width_step more) and a row takes four sites; at one width,
    the geometric mean of the two on the grid, three. and2_1's rows fit four sites either way and
    keep both widths."""
    from acscl.cells import cmos
    from acscl.layout import floor
    buf = {d.name: d.w for d in get("acscl_cmos__buf_1").devices}
    assert buf == {"MNA": 0.52, "MN1_0": 0.52, "MPA": 0.8, "MP1_0": 0.8}
    assert floor.floor_sites(get("acscl_cmos__buf_1")) == 3
    two = {d.name: d.w for d in get("acscl_cmos__and2_1").devices}
    assert two["MNA"] == cmos.FIRST[0] and two["MN1_0"] == cmos.WN
    assert two["MPA"] == cmos.FIRST[1] and two["MP1_0"] == cmos.WP
    # the rule the choice reads: buf_1's NMOS row at FIRST / WN is over three sites, even under
    n = [nfet("MNA", "m1", "A", "VGND", cmos.FIRST[0]), nfet("MN1_0", "X", "m1", "VGND", cmos.WN)]
    assert floor.sites([floor.row_span(n)], 0) == 4
    assert floor.sites([floor.row_span([dataclasses.replace(d, w=0.52) for d in n])], 0) == 3


@pytest.mark.parametrize("a, b, want", [(0.42, 0.65, 0.52), (0.65, 0.42, 0.52), (0.64, 1.0, 0.8), (1.0, 0.64, 0.8),
                                        (0.5, 0.5, 0.5)])
def test_one_width_is_the_geometric_mean_rounded_down_either_order(a, b, want):
    from acscl.cells.cmos import _one_width
    assert _one_width(a, b) == want
