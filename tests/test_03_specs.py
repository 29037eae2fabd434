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
