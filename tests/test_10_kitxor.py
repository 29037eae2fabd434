"""No cell of ours equals a kit cell (KLayout XOR of diff, poly, li1 and met1 against every cell of
every kit library, libs.ref's and every sky130 standard-cell GDS under $PDK_ROOT, at the origin and
anywhere inside our cell, 8 orientations; the report counts the cells compared per library), and
the planted fault: a kit cell's drawing, read from $PDK_ROOT now, placed under one of our names, at
the origin and embedded at an offset in a taller frame around one of our cells, is reported by
name."""
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from acscl import cells as library
from acscl.flow import cell_dir
from acscl.layout.generate import build
from acscl.layout.geom import write_gds
from acscl.verify import kitxor
from acscl.verify.tools import pdk_file

KIT_LIB = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
SC_LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")   # libs.ref's and $PDK_ROOT/sky130_fd_sc_hdll's
FRAME = "acscl_cmos__nand2_1"   # the cell of ours the kit drawing is embedded beside
ROW = 4080                      # dbu


def test_no_cell_of_ours_contains_a_kit_cell(records, build_dir):
    cells = [(cell_dir(n, build_dir) / f"{n}.gds", n) for n in records]
    missing = [n for p, n in cells if not p.exists()]
    assert not missing, f"no layout to compare: {missing}"
    res = kitxor.run(cells, build_dir)
    ix = res["index"]
    assert ix.cells_total > 3000 and len(ix.files) >= 10
    # drawings with an edge off the axes are listed, not searched: no window of ours can equal them
    # (search refuses a cell of ours with such an edge: test_a_cell_of_ours_off_the_axes_is_refused)
    assert not [n for n in ix.non_manhattan if n.split("/")[0] in SC_LIBS], "a standard cell left unsearched"
    assert not [n for n in ix.piece_names if n.startswith("sky130_fd_sc_hd/")]
    assert any(n == f"sky130_fd_sc_hd/{KIT_CELL}" for g in ix.geoms for n, _, _ in g.names)
    # the standard-cell libraries outside libs.ref are searched too: counted from the index's own
    # cell names, and the per-library bookkeeping of the report agrees with them
    named = Counter(n.split("/")[0] for g in ix.geoms for n, _, _ in g.names)
    libs = ix.by_library()
    for lib in SC_LIBS:
        assert named[lib] > 0, (lib, dict(named))
    assert {k: v["compared"] for k, v in libs.items() if v["compared"]} == dict(named)
    assert sum(v["cells"] for v in libs.values()) == ix.cells_total
    text = kitxor.report(res, build_dir / "kitxor" / "kitxor.md").read_text()
    for lib, st in libs.items():
        row = [ln for ln in text.splitlines() if ln.startswith(f"| {lib} |")]
        assert len(row) == 1 and row[0].endswith(
            f"| {st['cells']} | {st['compared']} | {st['earlier']} |"), (lib, st, row)
        assert all(f"`{f}`" in row[0] or f"`{f.rpartition('/')[0]}/`" in row[0]
                   for f in st["files"]), (lib, row)
    assert f"of {len(records)} cells of ours checked contain no kit cell" in text
    found = {r["cell"]: [str(m) for m in r["matches"]] for r in res["rows"] if r["matches"]}
    assert not found, found


# ------------------------------------------------------------------------------ planted fault


def _kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(pdk_file(KIT_LIB)))
    return ly


def _flat_into(dst: db.Cell, src_ly: db.Layout, src: db.Cell, t: db.Trans) -> None:
    """Every shape of src (flattened), transformed by t, into dst (same layer numbers)."""
    for li in src_ly.layer_indexes():
        info = src_ly.get_info(li)
        d = dst.layout().layer(info.layer, info.datatype)
        it = src.begin_shapes_rec(li)
        while not it.at_end():
            if not it.shape().is_text():
                dst.shapes(d).insert(it.shape().polygon.transformed(db.ICplxTrans(t) * it.trans()))
            it.next()


def _write(ly: db.Layout, path: Path) -> Path:
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def kit():
    return _kit_layout()


@pytest.fixture(scope="module")
def frame_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("kitxor_frame")
    p = d / f"{FRAME}.gds"
    write_gds(p, [build(library.get(FRAME)).to_gds_cell()])
    return p


@pytest.fixture(scope="module")
def index(tmp_path_factory):
    # the frames below are at most two rows and a kit cell wide and three rows tall
    return kitxor.build_index((12000, 3 * ROW + 480), tmp_path_factory.mktemp("kitxor_index"))


def _hits(matches, cell):
    return [(k, where, origin) for m in matches if m.cell == cell for k, where, origin in m.kit]


@pytest.mark.fault("a kit cell's drawing under our name", "kit XOR at the origin")
def test_kit_drawing_under_our_name_at_origin(kit, index, tmp_path):
    ours = "acscl_cmos__inv_1"
    ly = db.Layout()
    ly.dbu = kit.dbu
    _flat_into(ly.create_cell(ours), kit, kit.cell(KIT_CELL), db.Trans())
    gds = _write(ly, tmp_path / f"{ours}.gds")
    hits = _hits(kitxor.search(gds, ours, index), ours)
    assert (f"sky130_fd_sc_hd/{KIT_CELL}", "r0 0,0", True) in hits, hits


@pytest.mark.fault("a kit cell embedded in a taller frame", "kit XOR searched inside the cell")
@pytest.mark.parametrize("orient", [db.Trans.R0, db.Trans.M0, db.Trans.R180, db.Trans.M90])
def test_kit_drawing_embedded_in_a_taller_frame(kit, index, frame_gds, tmp_path, orient):
    """Our nand2_1 on row 0 and mirrored on row 2; the kit inverter in the middle row, right of
    the nand, in one of four orientations; the frame carries our cell's name."""
    ours_ly = db.Layout()
    ours_ly.read(str(frame_gds))
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(FRAME)
    src = ours_ly.cell(FRAME)
    _flat_into(top, ours_ly, src, db.Trans())
    _flat_into(top, ours_ly, src, db.Trans(db.Trans.M0, 0, 3 * ROW))
    kc = kit.cell(KIT_CELL)
    kb = kc.bbox()
    # put the kit cell's (transformed) bounding box at x = nand width + one site, y = 1.5 rows
    t0 = db.Trans(orient, 0, 0)
    b = kb.transformed(t0)
    at = db.Trans(src.bbox().right + 460 - b.left, ROW + 2040 - b.bottom)
    place = at * t0
    _flat_into(top, kit, kc, place)
    gds = _write(ly, tmp_path / f"{FRAME}.gds")
    hits = _hits(kitxor.search(gds, FRAME, index), FRAME)
    want = (f"sky130_fd_sc_hd/{KIT_CELL}", place.to_dtype(kit.dbu).to_s(), False)
    assert want in hits, hits


def test_frame_alone_is_clean(index, frame_gds):
    assert kitxor.search(frame_gds, FRAME, index) == []


def test_a_cell_of_ours_off_the_axes_is_refused(index, tmp_path):
    """The non-Manhattan kit drawings go unsearched only because our cells are Manhattan: a cell
    with a 45-degree edge is refused by name, not searched."""
    ours = "acscl_cmos__inv_1"
    ly = db.Layout()
    ly.dbu = 0.001
    li = ly.layer(*kitxor.LAYERS["met1"])
    ly.create_cell(ours).shapes(li).insert(db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 1000)]))
    gds = _write(ly, tmp_path / f"{ours}.gds")
    with pytest.raises(kitxor.ToolError, match=f"{ours}: an edge off the axes on layer met1"):
        kitxor.search(gds, ours, index)
