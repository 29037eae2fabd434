"""Liberty views (lib/*.lib): liberty-parser and OpenSTA read every file; the committed files equal
ones regenerated from this run's extractions (a sample of cells per file, within the float-noise
tolerance stated in acscl/char/liberty.py: REGEN_TOLERANCE); one arc per cell, driven by a library
cell at an off-grid slew and load, lands within 10% of the table; a halved delay is caught.

Time: the `records` fixture's extractions are reused; regeneration covers REGEN_CELLS only (the
whole library takes minutes per corner: `make bench-char` measures it), and the driven check runs
one ngspice process per cell and corner."""
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from acscl import cells as library
from acscl.char import liberty as L
from acscl.char import nldm
from acscl.tech import CORNERS

LIB = Path(__file__).resolve().parent.parent / "lib"
CORNER_NAMES = L.default_corners()
FILES = {c: LIB / f"{L.lib_name(CORNERS[c])}.lib" for c in CORNER_NAMES}
# regenerated per file: the smallest and a two-input cell of each style (both kinds of pin for STSCL)
REGEN_CELLS = {"cmos": ["acscl_cmos__inv_1", "acscl_cmos__nand2_1"],
               "stscl": ["acscl_scl__and2_1", "acscl_scl__tocmos_1"]}


def _timed_cells(path):
    return sorted({c for c, _, _ in L.read_tables(path)})


def test_every_corner_has_a_committed_file():
    missing = [str(p.name) for p in FILES.values() if not p.exists()]
    assert not missing, f"missing Liberty files (run `make liberty`): {missing}"


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_parser_reads(corner, records):
    from liberty.parser import parse_liberty
    lib = parse_liberty(FILES[corner].read_text())
    names = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
    style = CORNERS[corner].style
    clean = {n for n, r in records.items() if r["clean"] and library.CELLS[n].style == style}
    assert clean <= names, f"clean cells missing from {FILES[corner].name}: {sorted(clean - names)}"
    for c in lib.get_groups("cell"):
        spec = library.get(str(c.args[0]).strip('"'))
        pg = {str(p.args[0]).strip('"') for p in c.get_groups("pg_pin")}
        assert pg == set(spec.power), f"{spec.name}: pg_pins {pg} vs {spec.power}"
        if spec.kind == "logic":
            for p in c.get_groups("pin"):
                if str(p["direction"]) == "output":
                    assert p.get_groups("timing"), f"{spec.name}/{p.args[0]}: no timing arcs"
                    assert len(p.get_groups("timing")[0].get_group("cell_rise").get_array("index_1").ravel()) >= 5


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_times_every_cell(corner, tmp_path):
    r = L.sta_check(FILES[corner], tmp_path)
    assert r["arrival"], f"{corner}: no path reported\n{r['log'][-2000:]}"
    untimed = [t for t, a in r["arrival"].items() if a is None or a <= 0]
    assert not untimed, f"{corner}: no positive arrival through {untimed}"
    bias = [w for w in r["warnings"] if re.search(r"\bVB[NP]\b", w)]
    assert not bias, f"{corner}: OpenSTA reports the bias pins: {bias}"
    assert not r["warnings"], f"{corner}: OpenSTA warnings: {r['warnings'][:10]}"
    cells = {t.split("/")[0] for t in r["arrival"]}
    assert len(cells) == len(_timed_cells(FILES[corner])), f"{corner}: not every timed cell has a path"


@pytest.fixture(scope="module")
def regenerated(records, build_dir):
    only = [n for v in REGEN_CELLS.values() for n in v]
    dirty = [n for n in only if not records[n]["clean"]]
    assert not dirty, f"cells the regeneration compares are not clean in this run: {dirty}"
    out = Path(build_dir) / "lib_regen"
    L.generate(CORNER_NAMES, Path(build_dir), out, only=only, progress=lambda m: None)
    return out


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_equals_regenerated(corner, regenerated):
    new = L.blocks((regenerated / FILES[corner].name).read_text())
    old = L.blocks(FILES[corner].read_text())
    bad = L.compare_text(old[""].split("*/", 1)[1], new[""].split("*/", 1)[1])
    for cell in [c for c in new if c]:
        assert cell in old, f"{cell} missing from the committed {FILES[corner].name}"
        bad += L.compare_text(old[cell], new[cell])
    assert not bad, f"{FILES[corner].name} differs from a regeneration beyond {L.REGEN_TOLERANCE}: " + "; ".join(bad[:8])


def _driven(args):
    corner, build_dir, name = args
    return corner, L.characterize([name], corner, build_dir, mode="driven",
                                  cwd=str(Path(build_dir) / "lib_driven" / corner / name))


@pytest.fixture(scope="module")
def driven(records, build_dir, measure):
    """One copy per timed cell, its first arc driven by a library cell: one ngspice run per cell and
    corner (a run loads its corner's models in a fraction of a second; one run of every cell of a
    corner took five times as long, all its benches stepping on every one's time points). The
    cells driven are recorded: brief.toml lists every logic cell that was not (row
    check.liberty.every_arc)."""
    jobs = []
    for c in CORNER_NAMES:
        names = _timed_cells(FILES[c])
        dirty = [n for n in names if not records[n]["clean"]]
        assert not dirty, f"{FILES[c].name} times cells that are not clean in this run: {dirty}"
        jobs += [(c, str(build_dir), n) for n in names]
    res = {c: [] for c in CORNER_NAMES}
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        for c, r in ex.map(_driven, jobs):
            res[c] += r
    measure("liberty.driven", {c: sorted({r["cell"] for r in v}) for c, v in res.items()})
    return res


def _delay_errors(results, lib_path):
    tabs = L.read_tables(lib_path)
    rows = [x for r in results for x in L.offgrid_errors(r, tabs, True) if x["table"].startswith("cell_")]
    return rows, [x for x in rows if abs(x["error"]) > L.CHECK["max_error"]]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_driven_arc_matches_table(corner, driven):
    rows, bad = _delay_errors(driven[corner], FILES[corner])
    cells = {x["cell"] for x in rows}
    assert cells == set(r["cell"] for r in driven[corner]), f"{corner}: some cells gave no delay"
    outside = [x["cell"] for x in rows if not x["inside"]]
    assert not outside, f"{corner}: the driven slew fell outside the table for {outside}"
    assert not bad, f"{corner}: beyond {L.CHECK['max_error']:.0%}: " + "; ".join(
        f"{x['cell']} {x['arc']} {x['table']}: sim {x['sim']:.4g} lib {x['lib']:.4g} ({x['error']:+.1%})" for x in bad)


@pytest.mark.fault("Liberty: a cell's delay tables halved", "driven arc against the table")
def test_planted_halved_delay_is_caught(driven, tmp_path):
    corner = CORNER_NAMES[0]
    victim = driven[corner][0]["cell"]
    text = FILES[corner].read_text()
    blk = L.blocks(text)[victim]

    def halve(m):
        vals = re.sub(r"[-+0-9.eE]+", lambda n: f"{float(n.group()) / 2:.6g}", m.group(2))
        return m.group(1) + vals
    # every cell_rise and cell_fall table of the victim at half its value
    bad_blk = re.sub(r"(cell_(?:rise|fall) \(delay_template\) \{.*?values \()(.*?\) ;)", halve, blk, flags=re.S)
    assert bad_blk != blk
    planted = tmp_path / FILES[corner].name
    planted.write_text(text.replace(blk, bad_blk))
    _, bad = _delay_errors(driven[corner], planted)
    assert victim in {x["cell"] for x in bad}, f"a halved delay of {victim} was not caught"
    assert {x["cell"] for x in bad} == {victim}


@pytest.mark.parametrize("order", [0, 1])
def test_an_edge_takes_the_recording_nearest_in_slew_in_either_order(order):
    """A converter's pin holds recordings of its driver's edge at several loads (liberty.
    driver_shapes); each edge asked for at a slew takes the one whose own slew is nearest in ratio."""
    def rec(slew, level):   # an edge that steps to `level` of its way at once, then the rest
        edge = ([0.0, 0.5, 1.0], [0.0, level, 1.0], [0.0, level, 1.0])
        return {"rise": edge, "fall": edge, "slew": {"rise": slew, "fall": slew}}
    fast, slow = rec(10e-9, 0.2), rec(100e-9, 0.7)
    pin = nldm.Pin("A", 0.3, 0.65, None, [fast, slow] if order == 0 else [slow, fast])
    for slew, level in ((12e-9, 0.2), (25e-9, 0.2), (40e-9, 0.7), (300e-9, 0.7)):
        pts = [float(x) for x in nldm._wave(pin, 1e-6, 1e-5, slew, False).split()]
        v = pts[1::2]
        assert v[2] == pytest.approx(0.3 + level * 0.35), (slew, "the recording nearest in slew")
