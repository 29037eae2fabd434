"""The FO4 delay against tau in reports/stscl_cells (char/stscl_report.py tau_section) and the
least V_SW that met the yield in the unit loop (size/unit.py least_yielding_vsw), on written-out
inputs: the arithmetic of each column, each verdict, and the least and greatest values in both
orders of their inputs."""
import pytest

from acscl.brief import Row
from acscl.char.stscl_report import tau_section
from acscl.size.unit import least_yielding_vsw
from acscl.corners import CORNERS

TT = CORNERS["tt_025C_0v65_10nA"]
ROW = Row("fig.delay.stscl.buf.buf_1", "figure", "s", "stscl_delay",
          {"cell": "acscl_scl__buf_1", "corner": TT.name, "max": 120})


def cand(vsw, status, lower):
    return {"x": {"vsw": vsw}, "status": status, "lower": lower, "margin": lower}


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_yielding_vsw_and_the_greatest_margin_below_it_in_both_orders(flip):
    cs = [cand(0.35, "scored", 1.3), cand(0.30, "scored", 1.1), cand(0.25, "not scored", 0.5),
          cand(0.25, "not scored", 0.7), cand(0.20, "failed", None)]
    cs = cs[::-1] if flip else cs
    least, lower = least_yielding_vsw({"candidates": cs})
    assert least == 0.30
    assert lower == {0.25: 0.7}


def test_no_scored_candidate_leaves_no_least_and_every_measured_vsw_below():
    least, lower = least_yielding_vsw({"candidates": [cand(0.30, "not scored", 0.9), cand(0.35, "not scored", 0.95)]})
    assert least is None and lower == {0.30: 0.9, 0.35: 0.95}


def entry(delay_ns, total_ff, fanout_ff, floor=0.15):
    return {"cell": "acscl_scl__buf_1", "corner": TT.name, "delay_driven": delay_ns * 1e-9, "floor": floor,
            "cap": {"mean": {"total": total_ff * 1e-15, "parts": {"fanout": fanout_ff * 1e-15}}}}


SUMMARY = {"made_by": "Made by a test.", "candidates": [cand(TT.vsw, "scored", 1.2), cand(0.25, "not scored", 0.4)]}


def test_the_columns_are_tau_arithmetic_written_out():
    text = "\n".join(tau_section([entry(300, 10, 7)], ROW, SUMMARY, "x"))
    tau = TT.vsw * 10e-15 / TT.iss            # 350 ns at V_SW 0.35
    k = 300e-9 / tau
    need = 120e-9 / k
    assert f"= {tau * 1e9:.1f} ns" in text and f"k = {k:.2f} tau" in text
    assert f"| {TT.vsw * 1e3:.0f} mV | the unit's V_SW | {need * TT.iss / TT.vsw * 1e15:.2f} | " \
           f"{k * TT.vsw * 7e-15 / TT.iss * 1e9:.1f} | {k * TT.vsw * 10e-15 / TT.iss * 1e9:.1f} |" in text
    assert f"| 150 mV | the swing floor" in text
    assert "0.40 at 250 mV" in text
    assert "The row is not met: the fanout's pair gates alone" in text


def test_each_verdict():
    met = "\n".join(tau_section([entry(100, 10, 7)], ROW, SUMMARY, "x"))
    assert "The row is met." in met
    never = "\n".join(tau_section([entry(300, 30, 25, floor=0.3)], ROW, SUMMARY, "x"))
    assert "cannot be with this fanout" in never


def test_a_missing_entry_is_an_error_naming_cell_and_row():
    with pytest.raises(ValueError, match="acscl_scl__buf_1.*fig.delay.stscl.buf"):
        tau_section([dict(entry(300, 10, 7), corner="ss_100C_0v65_10nA")], ROW, SUMMARY, "x")
