"""Each tool's output is parsed in one place: here each of those parsers reads a real output of its
tool captured on this machine (tests/fixtures/<tool>/, made by tests/capture_fixtures.py with the
machine's paths replaced by placeholders) and gives the values that output holds. No build of the
library is needed. Every file under tests/cases/ and tests/fixtures/ is tracked, and no fixture
holds a machine path."""
from pathlib import Path

import pytest

from acscl import brief
from acscl.char import liberty, nldm
from acscl.verify import klayout_drc, lvs, magic, openroad, sim
from acscl.verify.tools import ToolError

HERE = Path(__file__).resolve().parent
FIX = HERE / "fixtures"
CASES = HERE / "cases"
INV = "acscl_cmos__inv_1"


def fixture(rel: str) -> str:
    return (FIX / rel).read_text()


# ------------------------------------------------------------------ Magic
def test_magic_drc_output_gives_error_boxes_by_rule_and_top():
    """A sheet of inv_1 with li1 spacing cut below li.3 (test_05's fault) and the clean nand2_1,
    each alone: no taps around them."""
    def lone(diffs):
        return {"All nwells must contain metal-connected N+ taps (nwell.4)": 1,
                "P-diff distance to N-tap must be < 15.0um (LU.3)": diffs,
                "N-diff distance to P-tap must be < 15.0um (LU.2)": diffs}
    assert magic.drc_counts(fixture("magic/drc_inv_1_li3.out")) == {
        INV: {"Local interconnect spacing < 0.17um (li.3)": 15,
              "Core local interconnect spacing < 0.14um (li.c2)": 6, **lone(2)},
        "acscl_cmos__nand2_1": lone(3),
    }


def test_magic_drc_listing_without_its_end_is_no_result():
    out = fixture("magic/drc_inv_1_li3.out")
    cut = out[:out.index("DRC_END\tacscl_cmos__nand2_1")]
    assert set(magic.drc_counts(cut)) == {INV}


def test_magic_drc_report_of_the_lu_case_reads_as_magic_wrote_it():
    """test_19's three rows with taps one site past the pitch (tests/cases/magic/lu_past.out)."""
    res = magic.drc_report((CASES / "magic" / "lu_past.out").read_text(), ["lu_cmos_66"])
    assert magic.by_rule(res["lu_cmos_66"]) == {"LU.2": 6, "LU.3": 6}


@pytest.mark.parametrize("case", ["lu_past_truncated.out", "lu_past_garbled_count.out", "lu_past_garbled_line.out",
                                  "lu_past_no_listing.out"])
def test_a_garbled_or_cut_magic_drc_report_is_an_error(case):
    """The same report cut inside its listing, with a count that is no number, with an error line
    whose tabs became spaces, and with no listing: each an error, none read as fewer errors."""
    with pytest.raises(ToolError, match="magic: DRC"):
        magic.drc_report((CASES / "magic" / case).read_text(), ["lu_cmos_66"])


def test_magic_extraction_names_the_ports_it_shorts():
    """The STSCL buffer with its two load islands merged (test_05's fault): Magic's warnings."""
    assert magic.shorted_ports(fixture("magic/extract_buf_1_islands_merged.err")) == [("Z_N", "Z")] * 2
    assert magic.shorted_ports(fixture("magic/drc_inv_1_li3.out")) == []


@pytest.mark.parametrize("netlist", ["inv_1.lvs.spice", "inv_1.rc.spice"])
def test_extracted_netlist_gives_the_subcircuit_ports(netlist):
    path = FIX / "magic" / netlist
    assert sim.subckt_ports(path, INV) == ["VGND", "VPWR", "VNB", "VPB", "A", "Y"]
    with pytest.raises(ToolError, match=f"{netlist}: no .subckt acscl_cmos__nand2_1"):
        sim.subckt_ports(path, "acscl_cmos__nand2_1")


# ------------------------------------------------------------------ KLayout
def test_klayout_drc_report_gives_items_with_their_cell_and_place():
    [item] = klayout_drc.report_items(FIX / "klayout" / "drc_inv_1_li3.lyrdb")
    assert (item.category, item.cell) == ("li.3", INV)
    assert 0 < item.at[0] < 2 and 2 < item.at[1] < 4   # in the inverter's own coordinates (um)


# ------------------------------------------------------------------ netgen
@pytest.mark.parametrize("report, verdict", [
    ("inv_1_match.lvs.txt", "match"),
    # the gate's one poly contact removed: A no longer reaches the gate
    ("inv_1_contact_removed.lvs.txt", "top level cell failed pin matching"),
])
def test_netgen_report_gives_the_verdict(report, verdict):
    text = fixture(f"netgen/{report}")
    assert lvs.netgen_result(text, "acscl_cmos__inv_1", report) == verdict


def test_netgen_report_of_a_hierarchy_gives_a_subcell_property_error():
    """The block's LVS compares each placed cell, then the top: one inv_4 finger 1.5x the W
    tolerance wide gives 'Circuits match uniquely.' at the end, and the subcell's property
    errors only in the lines around and after it."""
    text = fixture("netgen/hier_inv_4_finger_wide.lvs.txt")
    assert "Circuits match uniquely." in [l for l in text.splitlines() if l.startswith("Final result:")][-1]
    assert lvs.netgen_result(text, "acscl_block", "hier_inv_4_finger_wide.lvs.txt") == "property errors"


# ------------------------------------------------------------------ ngspice
def test_ngspice_output_gives_the_measurements_by_name():
    """inv_1's transient check at tt_025C_1v80: Y at the end of each of its two vectors."""
    vals = sim.measures(fixture("ngspice/tran_inv_1.out"))
    assert vals["y_0"] == pytest.approx(1.8, abs=1e-9) and vals["y_1"] == pytest.approx(2.642004e-09, rel=1e-6)


def test_ngspice_raw_file_gives_the_waveforms(tmp_path):
    """inv_1 (the extracted netlist fixture), A ramped 0 -> 1.8 V from 100 to 150 ps, 400 ps written
    at 10 ps steps: the waveform file is made by ngspice here (waveforms are never committed)."""
    from acscl.corners import corners
    corner, rc = corners("cmos")[0], FIX / "magic" / "inv_1.rc.spice"
    nets = {"A": "A", "Y": "Y", "VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0"}
    deck = (sim._header(corner, [rc]) + f"VDD VPWR 0 DC {corner.vdd}\nVA A 0 PWL(0 0 100p 0 150p {corner.vdd})\n"
            + sim.inst("DUT", "acscl_cmos__inv_1", sim.subckt_ports(rc, "acscl_cmos__inv_1"), nets)
            + ".control\ntran 10p 400p\nwrite inv_1.raw v(a) v(y)\nquit\n.endc\n.end\n")
    w = nldm.run_raw(deck, tmp_path, tmp_path / "log", "inv_1")
    assert set(w) == {"time", "v(a)", "v(y)"}
    assert all(len(v) == 65 for v in w.values())
    t, a, y = w["time"], w["v(a)"], w["v(y)"]
    assert t[0] == 0 and t[-1] == pytest.approx(400e-12)
    assert a[0] == 0 and a[-1] == pytest.approx(1.8)
    assert y[0] == pytest.approx(1.8, abs=1e-3) and y[-1] == pytest.approx(0, abs=1e-3)
    ta = nldm.crossing(t, a, 0.9, True, 0)
    ty = nldm.crossing(t, y, 0.9, False, 0)
    assert ta == pytest.approx(125e-12, abs=1e-13) and ta < ty < 400e-12


# ------------------------------------------------------------------ OpenROAD and OpenSTA
def test_openroad_output_gives_access_points_by_pin():
    pa = openroad.access_points(fixture("openroad/pin_access_inv_1_nand2_1.out"))
    assert {c: {p: len(v) for p, v in pins.items()} for c, pins in pa.items()} == {
        INV: {"A": 3, "Y": 9}, "acscl_cmos__nand2_1": {"A": 3, "B": 5, "Y": 8}}
    assert pa[INV]["A"] == [(0.69, 2.21), (0.92, 2.21), (1.15, 2.21)]


def test_opensta_output_gives_arrival_by_pin():
    r = liberty.sta_result(fixture("opensta/sta_check_inv_1_nand2_1.out"))
    assert r["arrival"] == {"u0/Y": pytest.approx(0.0596), "u1/Y": pytest.approx(0.0730)}
    assert r["warnings"] == []


# ------------------------------------------------------------------ the folders themselves
@pytest.mark.parametrize("folder", ["tests/cases", "tests/fixtures"])
def test_every_file_is_tracked(folder):
    files, loose = brief.untracked(folder)
    assert files, f"no files under {folder}"
    assert not loose, f"untracked under {folder} (force-add them: .gitignore hides some suffixes): {loose}"


MACHINE = tuple(f"/{d}/".encode() for d in ("work", "opt", "tmp", "root", "home"))


def test_no_fixture_or_case_holds_a_machine_path():
    bad = [f"{p.relative_to(HERE)}: {m.decode()}" for d in (FIX, CASES) for p in sorted(d.rglob("*"))
           if p.is_file() for m in MACHINE if m in p.read_bytes()]
    assert not bad, bad
