"""No cell of ours equals a kit cell: a KLayout XOR of diff, poly, li1 and met1 of each of our cells
against every cell of every library under $PDK_ROOT/sky130A/libs.ref (every */gds/*.gds) and of
every sky130 standard-cell GDS anywhere under $PDK_ROOT (found at run time by its file name,
sky130_<source>_sc_<library>[__<cell>].gds: a library's own folder such as
$PDK_ROOT/sky130_fd_sc_hdll, per-cell files of a skywater-pdk tree), searched at every offset and
in all eight orientations inside our cell (offset 0, R0 is the origin-aligned comparison). The
report counts, per kit library, the cells read and compared, and names a file all of whose
compared cells are drawn as in an earlier file (a copy).

A kit cell K is found in our cell at a placement P when, inside P(bbox K), our shapes on each of the
four layers XOR P(K's shapes) is empty.

Search. Inside the window our shapes equal the kit's, so every edge of K whose two ends lie strictly
inside K's bounding box is an edge of our merged shapes, same layer, same vector, same place.
Kit edges are indexed once per run (written to <build>/kitxor/); each kit cell is anchored on its
interior edge that is rarest among our edges, every occurrence of that edge in our cell (8
orientations of our cell) is a candidate offset, the candidate must carry all of K's interior edges
(a set look-up) and then the exact XOR in KLayout decides. Kit cells larger than our largest cell
cannot fit and are pruned by bounding box; identical kit drawings are searched once.

A kit drawing with no edge strictly inside its bounding box (every vertex on the box: stripes
across the box, like the kit's fill cells) has nothing to anchor on; along each axis its offset is
either fixed by a kit edge line inside the box (it must be one of our edge lines) or free, and then
only the offsets that put a side of the box on one of our edge lines need trying (`_degenerate`,
exhaustive for Manhattan drawings).

A kit drawing with an edge that is neither horizontal nor vertical cannot equal any window of a
Manhattan layout (a window of Manhattan shapes is Manhattan): such drawings are listed, not
searched, and `search` refuses a cell of ours with such an edge.

Not compared: kit cells with no shape on the four layers, kit cells larger than our largest cell
(they cannot fit), and primitive pieces, kit cells drawn as at most one rectangle per layer
(contacts, vias, diffusion or poly strips, a lone gate): any contact or strip of ours equals one of
those inside its box, and no standard cell is drawn so. Their count is in the report.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS
from .tools import PDK_ROOT, ToolError, pdk_file

KIT_LAYERS = ("diff", "poly", "li1", "met1")
LIBS_REF = "libs.ref"
# a sky130 standard-cell library's GDS, whole (sky130_fd_sc_hdll.gds) or one cell
# (sky130_fd_sc_hd__dlxtn_1.gds): group 1 names the library
SC_GDS = re.compile(r"(sky130_[a-z0-9]+_sc_[a-z0-9]+)(__\w+)?\.gds(\.gz)?")
# the eight orientations of our cell that are searched (KLayout Trans codes r0..r270, m0..m135)
ORIENTS = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def kit_gds_files() -> list[tuple[Path, str]]:
    """(file, library) of every kit GDS, each file once: first every */gds/*.gds of
    $PDK_ROOT/sky130A/libs.ref (library: its folder), then every other sky130 standard-cell GDS
    under $PDK_ROOT (SC_GDS on the file name; library: the name's prefix), in path order."""
    ref = sorted(pdk_file(LIBS_REF).glob("*/gds/*.gds"))
    if not ref:
        raise ToolError("no kit GDS under $PDK_ROOT/sky130A/libs.ref/*/gds/")
    out = [(f, f.parent.parent.name) for f in ref]
    seen = {f.resolve() for f in ref}
    found = []
    for top, _, names in os.walk(PDK_ROOT):
        for n in names:
            m = SC_GDS.fullmatch(n)
            if m and (Path(top) / n).resolve() not in seen:
                found.append((Path(top) / n, m.group(1)))
    return out + sorted(found)


def _kit_label(path: Path) -> str:
    """A kit file named from $PDK_ROOT (no machine path in reports)."""
    return path.relative_to(PDK_ROOT).as_posix()


def _read(path: Path) -> tuple[db.Layout, list[int | None]]:
    ly = db.Layout()
    opts = db.LoadLayoutOptions()
    lm = db.LayerMap()
    for i, name in enumerate(KIT_LAYERS):
        lm.map(db.LayerInfo(*LAYERS[name]), i)
    opts.layer_map = lm
    opts.create_other_layers = False
    ly.read(str(path), opts)
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ToolError(f"{path.name}: database unit {ly.dbu}, expected 0.001")
    idx = [ly.find_layer(db.LayerInfo(*LAYERS[n])) for n in KIT_LAYERS]
    return ly, idx


def _regions(cell: db.Cell, idx: list[int | None]) -> list[db.Region]:
    out = []
    for li in idx:
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out.append(r.merged())
    return out


def _bbox(regs: list[db.Region]) -> db.Box:
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def _loops(p: db.Polygon):
    yield list(p.each_point_hull())
    for h in range(p.holes()):
        yield list(p.each_point_hole(h))


def _edges(regs: list[db.Region]):
    """(layer, dx, dy, x, y) of every edge of the merged shapes (KLayout keeps the interior on the
    same side of every edge, hull or hole, so the vector also says which side is filled)."""
    for li, r in enumerate(regs):
        for p in r.each():
            for pts in _loops(p):
                n = len(pts)
                for i in range(n):
                    a, b = pts[i], pts[(i + 1) % n]
                    yield li, b.x - a.x, b.y - a.y, a.x, a.y, b.x, b.y


def _geom_hash(regs: list[db.Region]) -> str:
    h = hashlib.sha1()
    for r in regs:
        h.update(";".join(sorted(str(p) for p in r.each())).encode())
        h.update(b"|")
    return h.hexdigest()


@dataclass
class KitGeom:
    """One distinct kit drawing (normalised so that its bounding box starts at 0,0)."""
    names: list[tuple]                # ("<library>/<cell>", x0, y0) of every kit cell drawn so;
    regs: list[db.Region]             # x0, y0: its bounding box corner in its own coordinates
    w: int
    h: int
    inner: list[tuple] = field(default_factory=list)   # (layer, dx, dy, x, y), both ends inside
    lines: tuple = ((), ())           # degenerate ones: (layer, x) of vertical, (layer, y) of
                                      # horizontal edges


@dataclass
class KitIndex:
    geoms: list[KitGeom]
    files: list[str]
    cells_total: int
    cells_empty: int        # no shape on the four layers
    cells_too_big: int      # larger than our largest cell in every orientation
    pieces: int             # primitive pieces (at most one rectangle per layer): not compared
    seconds: float
    non_manhattan: list = field(default_factory=list)  # kit cells with an edge off the axes: no
                                                       # window of a Manhattan cell can equal them
    piece_names: list = field(default_factory=list)   # the primitive pieces, by name
    per_file: dict = field(default_factory=dict)      # file -> library, cells (read), compared
                                                      # (indexed), earlier (compared, drawn as in
                                                      # an earlier file)

    @property
    def cells_indexed(self) -> int:
        return sum(len(g.names) for g in self.geoms)

    def by_library(self) -> dict[str, dict]:
        """library -> its files, cells read, cells compared and, of those, drawn as in an earlier
        file; in the order the files were read."""
        out: dict[str, dict] = {}
        for f, st in self.per_file.items():
            lib = out.setdefault(st["library"], {"files": [], "cells": 0, "compared": 0,
                                                 "earlier": 0})
            lib["files"].append(f)
            for k in ("cells", "compared", "earlier"):
                lib[k] += st[k]
        return out

    def copies(self) -> list[str]:
        """Files every compared cell of which is drawn as in an earlier file."""
        return [f for f, st in self.per_file.items() if 0 < st["compared"] == st["earlier"]]


def build_index(bound: tuple[int, int], out_dir: Path | None = None) -> KitIndex:
    """Every cell of every kit library, flattened on the four layers; kept when it fits in a box
    of `bound` (dbu, in some orientation). Written to out_dir/index.gds + index.json for reading."""
    t0 = time.time()
    big, small = max(bound), min(bound)
    by_hash: dict[str, KitGeom] = {}
    first: dict[str, str] = {}          # drawing -> the file that gave it first
    non_manhattan, piece_names = [], []
    total = empty = too_big = pieces = 0
    files = kit_gds_files()
    per_file: dict[str, dict] = {}
    for f, lib in files:
        label = _kit_label(f)
        st = per_file[label] = {"library": lib, "cells": 0, "compared": 0, "earlier": 0}
        ly, idx = _read(f)
        for c in ly.each_cell():
            total += 1
            st["cells"] += 1
            b = c.bbox()
            if b.empty():
                empty += 1
                continue
            if max(b.width(), b.height()) > big or min(b.width(), b.height()) > small:
                too_big += 1
                continue
            regs = _regions(c, idx)
            bb = _bbox(regs)
            if bb.empty():
                empty += 1
                continue
            if all(r.count() <= 1 and all(p.is_box() for p in r.each()) for r in regs):
                pieces += 1
                piece_names.append(f"{lib}/{c.name}")
                continue
            mv = db.Trans(-bb.left, -bb.bottom)
            regs = [r.transformed(mv) for r in regs]
            key = _geom_hash(regs)
            name = (f"{lib}/{c.name}", bb.left, bb.bottom)
            if key in by_hash:
                by_hash[key].names.append(name)
                st["compared"] += 1
                st["earlier"] += first[key] != label
                continue
            es = list(_edges(regs))
            if any(dx and dy for _, dx, dy, *_ in es):
                non_manhattan.append(name[0])
                continue
            g = KitGeom([name], regs, bb.width(), bb.height())
            for li, dx, dy, x0, y0, x1, y1 in es:
                if 0 < x0 < g.w and 0 < y0 < g.h and 0 < x1 < g.w and 0 < y1 < g.h:
                    g.inner.append((li, dx, dy, x0, y0))
            if not g.inner:
                g.lines = (sorted({(li, x0) for li, dx, _, x0, *_ in es if dx == 0}),
                           sorted({(li, y0) for li, _, dy, _, y0, *_ in es if dy == 0}))
            by_hash[key] = g
            first[key] = label
            st["compared"] += 1
    ix = KitIndex(list(by_hash.values()), list(per_file), total, empty, too_big,
                  pieces, time.time() - t0, non_manhattan, piece_names, per_file)
    if out_dir is not None:
        _write_index(ix, Path(out_dir))
    return ix


def _write_index(ix: KitIndex, d: Path) -> None:
    d.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    lis = [ly.layer(*LAYERS[n]) for n in KIT_LAYERS]
    meta = []
    for i, g in enumerate(ix.geoms):
        c = ly.create_cell(f"K{i}")
        for li, r in zip(lis, g.regs):
            c.shapes(li).insert(r)
        meta.append({"cell": f"K{i}", "names": [n for n, _, _ in g.names], "w": g.w, "h": g.h,
                     "inner_edges": len(g.inner)})
    ly.write(str(d / "index.gds"))
    (d / "index.json").write_text(json.dumps({
        "files": ix.files, "cells_total": ix.cells_total, "cells_empty": ix.cells_empty,
        "cells_too_big": ix.cells_too_big, "pieces": ix.pieces, "non_manhattan": ix.non_manhattan,
        "per_file": ix.per_file, "geoms": meta}, indent=0))


# ---------------------------------------------------------------------------------------- ours


@dataclass
class Ours:
    """One orientation of one of our cells: merged shapes, bounding box, edges, edge lines."""
    trans: db.Trans
    regs: list[db.Region]
    box: db.Box
    edges: dict          # (layer, dx, dy) -> [(x, y)]
    edge_set: set        # (layer, dx, dy, x, y)
    vlines: set          # (layer, x) of vertical edges
    hlines: set          # (layer, y) of horizontal edges


def load_ours(gds: Path, cell: str) -> list[Ours]:
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ToolError(f"{gds.name}: database unit {ly.dbu}, expected 0.001")
    c = ly.cell(cell)
    if c is None:
        raise ToolError(f"{gds.name}: no cell {cell}")
    idx = [ly.find_layer(db.LayerInfo(*LAYERS[n])) for n in KIT_LAYERS]
    base = _regions(c, idx)
    out = []
    for t in ORIENTS:
        regs = [r.transformed(t) for r in base]
        edges: dict = {}
        eset = set()
        vl, hl = set(), set()
        for li, dx, dy, x0, y0, _, _ in _edges(regs):
            edges.setdefault((li, dx, dy), []).append((x0, y0))
            eset.add((li, dx, dy, x0, y0))
            if dx == 0:
                vl.add((li, x0))
            if dy == 0:
                hl.add((li, y0))
        out.append(Ours(t, regs, _bbox(regs), edges, eset, vl, hl))
    return out


@dataclass
class Match:
    cell: str
    kit: list[tuple]    # (kit cell, placement, at_origin) of every kit cell with this drawing

    @property
    def names(self) -> list[str]:
        return [k for k, _, _ in self.kit]

    def __str__(self) -> str:
        return "; ".join(f"{k} at {w}" for k, w, _ in self.kit)


def _xor_empty(o: Ours, g: KitGeom, dx: int, dy: int) -> bool:
    win = db.Box(dx, dy, dx + g.w, dy + g.h)
    if not o.box.contains(win.p1) or not o.box.contains(win.p2):
        return False
    mv = db.Trans(dx, dy)
    for ours_r, kit_r in zip(o.regs, g.regs):
        if not (ours_r & win).merged().xor(kit_r.transformed(mv)).is_empty():
            return False
    return True


def _placement(o: Ours, dx: int, dy: int, x0: int, y0: int) -> tuple[str, bool]:
    """Where a kit cell whose drawing starts at x0, y0 shows in our cell: our shapes were
    searched as o.trans(ours); the kit drawing sat there at (dx, dy)."""
    t = o.trans.inverted() * db.Trans(dx, dy) * db.Trans(-x0, -y0)
    return t.to_dtype(0.001).to_s(), t == db.Trans()


def _axis_offsets(kit_lines, our_lines, size: int, lo: int, hi: int) -> set:
    """Window offsets along one axis. kit_lines: (layer, c) of the kit's edges across this axis
    (c = their coordinate), our_lines likewise for our cell. An edge strictly inside the window
    must be one of our edges at c + offset; with none inside, the clipped shapes only change when
    a window side crosses one of our edges, so the offsets that put a side on one of our edges
    (or on our box) stand for all of them."""
    inner = [(li, c) for li, c in kit_lines if 0 < c < size]
    if inner:
        li, c = inner[0]
        offs = {x - c for l, x in our_lines if l == li}
        offs = {o for o in offs if all((l, x + o) in our_lines for l, x in inner)}
    else:
        xs = {x for _, x in our_lines} | {lo, hi}
        offs = xs | {x - size for x in xs}
    return {o for o in offs if lo <= o and o + size <= hi}


def _degenerate(o: Ours, g: KitGeom):
    """Candidate offsets for a kit drawing with no edge strictly inside its box (all of them are
    Manhattan: checked when indexing); exhaustive, see _axis_offsets."""
    kv, kh = g.lines
    dxs = _axis_offsets(kv, o.vlines, g.w, o.box.left, o.box.right)
    dys = _axis_offsets(kh, o.hlines, g.h, o.box.bottom, o.box.top)
    for dx in sorted(dxs):
        for dy in sorted(dys):
            yield dx, dy


def search(gds: Path, cell: str, ix: KitIndex, stats: dict | None = None) -> list[Match]:
    """Every kit drawing of the index that shows, in any orientation and at any offset, in our
    cell `cell` of `gds`."""
    ours = load_ours(gds, cell)
    off = [e for e in ours[0].edges if e[1] and e[2]]
    if off:
        raise ToolError(f"{cell}: an edge off the axes on layer {KIT_LAYERS[off[0][0]]}: the kit's "
                        "non-Manhattan drawings are searched only in Manhattan cells")
    freq: dict = {}
    for o in ours:
        for k, v in o.edges.items():
            freq[k] = freq.get(k, 0) + len(v)
    found: list[Match] = []
    tried = xors = 0
    for g in ix.geoms:
        anchor = None
        if g.inner:
            anchor = min(g.inner, key=lambda e: freq.get(e[:3], 0))
            if freq.get(anchor[:3], 0) == 0:
                continue
        for o in ours:
            if g.w > o.box.width() or g.h > o.box.height():
                continue
            if anchor is not None:
                li, ex, ey, ax, ay = anchor
                cands = ((x - ax, y - ay) for x, y in o.edges.get((li, ex, ey), ()))
            else:
                cands = _degenerate(o, g)
            hit = None
            for dx, dy in cands:
                tried += 1
                if dx < o.box.left or dy < o.box.bottom or dx + g.w > o.box.right \
                        or dy + g.h > o.box.top:
                    continue
                if anchor is not None and not all(
                        (li, ex, ey, x + dx, y + dy) in o.edge_set for li, ex, ey, x, y in g.inner):
                    continue
                xors += 1
                if _xor_empty(o, g, dx, dy):
                    hit = (dx, dy)
                    break
            if hit:
                found.append(Match(cell, [(n, *_placement(o, *hit, x0, y0))
                                          for n, x0, y0 in g.names]))
                break
    if stats is not None:
        stats.update(candidates=tried, xors=xors)
    return found


# ------------------------------------------------------------------------------------ the check


def bound_of(gds_cells: list[tuple[Path, str]]) -> tuple[int, int]:
    """The largest (width, height) of our cells on the four layers (dbu): the index pruning box."""
    w = h = 0
    for gds, cell in gds_cells:
        o = load_ours(gds, cell)[0]
        a, b = sorted((o.box.width(), o.box.height()))
        w, h = max(w, b), max(h, a)
    return w, h


def run(gds_cells: list[tuple[Path, str]], build_dir: Path, ix: KitIndex | None = None,
        progress=None) -> dict:
    """Search every named cell; returns the result dict used for the report and the tests."""
    t0 = time.time()
    if ix is None:
        ix = build_index(bound_of(gds_cells), Path(build_dir) / "kitxor")
    rows = []
    for gds, cell in gds_cells:
        t1 = time.time()
        st: dict = {}
        m = search(gds, cell, ix, st)
        rows.append({"cell": cell, "matches": m, "seconds": time.time() - t1, **st})
        if progress:
            progress(f"kitxor {cell}: " + ("; ".join(map(str, m)) or "no kit cell")
                     + f" ({time.time() - t1:.1f} s)")
    return {"index": ix, "rows": rows, "seconds": time.time() - t0}


def _files_cell(files: list[str]) -> list[str]:
    """The files of one library for the report, one folder with several files named once."""
    by_dir: dict[str, list[str]] = {}
    for f in files:
        by_dir.setdefault(f.rpartition("/")[0], []).append(f)
    return [f"`{fs[0]}`" if len(fs) == 1 else f"`{d}/`: {len(fs)} files"
            for d, fs in by_dir.items()]


def report(res: dict, path: Path) -> Path:
    ix: KitIndex = res["index"]
    rows = res["rows"]
    bad = [r for r in rows if r["matches"]]
    nodeg = sum(1 for g in ix.geoms if not g.inner)
    lines = [
        "# No cell of ours equals a kit cell",
        "",
        "`make kitxor`: XOR of diff, poly, li1 and met1 (65/20, 66/20, 67/20, 68/20) of each of our "
        "cells against every cell of every library in `$PDK_ROOT/sky130A/libs.ref/*/gds/*.gds` and "
        "of every sky130 standard-cell GDS found under `$PDK_ROOT` (file named "
        "`sky130_<source>_sc_<library>[__<cell>].gds`), at the origin and at every offset inside "
        "our cell, in all 8 orientations. A kit cell is found when the XOR inside its bounding box "
        "is empty on all four layers.",
        "",
        "| kit library | GDS file(s), under `$PDK_ROOT` | cells | compared | of which drawn as "
        "in an earlier file |",
        "|---|---|---:|---:|---:|",
    ]
    for lib, st in ix.by_library().items():
        files = ", ".join(_files_cell(st["files"]))
        lines.append(f"| {lib} | {files} | {st['cells']} | {st['compared']} | {st['earlier']} |")
    lines += [
        "",
        f"- kit: {len(ix.files)} GDS files, {ix.cells_total} cells; {ix.cells_empty} without a "
        f"shape on the four layers, {ix.cells_too_big} larger than our largest cell, "
        f"{ix.pieces} primitive pieces (at most one rectangle per layer: contacts, vias, strips; "
        f"any contact of ours would equal one) not compared; {len(ix.non_manhattan)} with an edge off "
        f"the axes, which no window of our Manhattan cells can equal, not searched; "
        f"{ix.cells_indexed} compared as {len(ix.geoms)} distinct drawings "
        f"({nodeg} with no edge inside their box, searched along our edge lines)",
    ]
    for f in ix.copies():
        lines.append(f"- `{f}` is a copy: every cell of it that is compared "
                     f"({ix.per_file[f]['compared']}) is drawn on the four layers as in an earlier "
                     f"file (searched once)")
    lines += [
        f"- index {ix.seconds:.1f} s, whole check {res['seconds']:.1f} s",
        f"- result: {len(rows) - len(bad)} of {len(rows)} cells of ours checked contain no kit "
        f"cell",
    ]
    for n, why in (res.get("no_layout") or {}).items():
        lines.append(f"- not checked, no layout: {n} ({str(why).splitlines()[0][:160]})")
    lines += [
        "",
        "| cell | kit cells found | candidate offsets | XORs | s |",
        "|---|---|---:|---:|---:|",
    ]
    for r in rows:
        found = "; ".join(map(str, r["matches"])) or "none"
        lines.append(f"| {r['cell']} | {found} | {r['candidates']} | {r['xors']} | "
                     f"{r['seconds']:.1f} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(names: list[str], build_dir: Path, reports: Path | None, workers: int = 1) -> int:
    """`python -m acscl kitxor [cell ...]`: lay out what is missing, search every named cell,
    write reports/kitxor.md; exit status 1 when a kit cell is found or a cell has no layout."""
    from concurrent.futures import ProcessPoolExecutor
    from ..flow import cell_dir, layout_all
    t0 = time.time()
    gds = {n: cell_dir(n, build_dir) / f"{n}.gds" for n in names}
    todo = [n for n in names if not gds[n].exists()]
    errors = {}
    if todo:
        with ProcessPoolExecutor(max_workers=max(1, min(workers, len(todo)))) as ex:
            errors = layout_all(todo, build_dir, ex)
        print(f"kitxor: laid out {len(todo)} cells in {time.time() - t0:.0f} s", flush=True)
    cells = [(gds[n], n) for n in names if gds[n].exists()]
    res = run(cells, build_dir, progress=lambda m: print(m, flush=True))
    res["no_layout"] = {n: errors.get(n, "no GDS") for n in names if not gds[n].exists()}
    if reports is not None:
        print(f"kitxor: wrote {report(res, Path(reports) / 'kitxor.md')}", flush=True)
    bad = [r["cell"] for r in res["rows"] if r["matches"]]
    print(f"kitxor: {len(res['rows']) - len(bad)} of {len(names)} cells contain no kit cell; "
          f"{len(bad)} do ({', '.join(bad) or '-'}); {len(res['no_layout'])} without layout "
          f"({', '.join(res['no_layout']) or '-'}); {res['seconds']:.0f} s", flush=True)
    return 1 if bad or res["no_layout"] else 0
