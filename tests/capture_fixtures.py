"""Captures tests/fixtures/: one small real output of each tool whose output acscl parses, made by
running acscl's own wrappers on small cases (an inverter, a two-input NAND, the faults of
test_05), and writes it with the machine's paths replaced by placeholders ($PDK_ROOT, <run>,
<repo>, <home>). Not a test: run it by hand when a tool or a wrapper's script changes, then check
tests/test_00_parsers.py still passes and commit the fixtures (force-add: .gitignore hides some
suffixes).

    PYTHONPATH=. .venv/bin/python tests/capture_fixtures.py build/capture
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(__file__).resolve().parent / "fixtures"


class Recorder:
    """Stands for a module's `run`: runs the tool and keeps the finished process."""

    def __init__(self, run):
        self.real, self.last = run, None

    def __call__(self, *a, **k):
        self.last = self.real(*a, **k)
        return self.last


def placeholders(wd: Path) -> list[tuple[str, str]]:
    from acscl.verify.tools import PDK_ROOT
    pairs = [(PDK_ROOT, "$PDK_ROOT"), (wd, "<run>"), (ROOT, "<repo>"), (Path.home(), "<home>")]
    out = []
    for p, name in pairs:
        for s in {str(p), str(Path(p).resolve())}:
            out.append((s, name))
    return sorted(out, key=lambda x: -len(x[0]))   # the longest first: a run folder under the repo


def save(rel: str, data: str | bytes, wd: Path) -> Path:
    for a, b in placeholders(wd):
        data = data.replace(a.encode(), b.encode()) if isinstance(data, bytes) else data.replace(a, b)
    p = OUT / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    (p.write_bytes if isinstance(data, bytes) else p.write_text)(data)
    print(f"{p.relative_to(ROOT)}: {len(data)} bytes")
    return p


def li3_fault(lay):
    """test_05's planted li.3 fault: the output's li1 strip grown to 0.10 um of a supply strip."""
    from acscl.layout.geom import Rect
    li = lay.on("li1")
    y = next(r for r in li if r.net == "Y" and r.y0 > 2)
    vp = next(r for r in li if r.net == "VPWR" and 2 < r.y0 < 3.9 and r.w < 0.5)
    gap = 0.10
    lay.rects.append(Rect("li1", y.x0, y.y0, vp.x0 - gap, y.y1, "Y") if vp.x0 > y.x1
                     else Rect("li1", vp.x1 + gap, y.y0, y.x1, y.y1, "Y"))
    return lay


def block_finger(wd: Path, log: Path) -> None:
    """netgen on a hierarchy as the block's LVS runs it: a top holding one inv_4 whose first NMOS
    finger is 1.5x the kit's W tolerance wide in the extraction (a deliberate test bug). netgen
    ends 'Circuits match uniquely.' and lists the subcell with property errors after it."""
    import re
    from acscl import cells as library, netlist
    from acscl.block import design as D, lvs as block_lvs
    from acscl.layout.generate import build
    from acscl.layout.geom import write_gds
    from acscl.verify import lvs, magic
    cell = library.get("acscl_cmos__inv_4")
    d = wd / "hier"
    d.mkdir(parents=True, exist_ok=True)
    write_gds(d / "inv_4.gds", [build(cell).to_gds_cell()])
    ext = magic.extract(d / "inv_4.gds", cell.name, d / "ext", log, parasitics=False).read_text()
    factor = 1 + 1.5 * lvs.kit_tolerance()["w"]
    lines = ext.splitlines()
    k = next(i for i, l in enumerate(lines) if "nfet_01v8" in l)
    lines[k] = re.sub(r"\bw=([0-9.eE+-]+)", lambda m: f"w={float(m.group(1)) * factor:.6g}", lines[k], count=1)
    ports = " ".join(cell.ports)
    (d / "lay.spice").write_text("\n".join(lines) + f"\n.subckt {D.TOP} {ports}\nX0 {ports} {cell.name}\n.ends\n")
    sch = netlist.write(cell, d / "sch.spice")
    conns = ", ".join(f".{p}({p})" for p in cell.ports)
    (d / "top.v").write_text(f"module {D.TOP} ({', '.join(cell.ports)});\n"
                             f"input {', '.join(cell.ports)};\n{cell.name} x0 ({conns});\nendmodule\n")
    _, report = block_lvs.lvs(d / "lay.spice", d / "top.v", sch, d / "lvs", log)
    save("netgen/hier_inv_4_finger_wide.lvs.txt", report.read_text(), wd)


def main(wd: Path) -> None:
    from acscl import cells as library, netlist
    from acscl.char import liberty as L
    from acscl.flow import library_pin_access, run_stage
    from acscl.layout.generate import build
    from acscl.layout.geom import write_gds
    from acscl.corners import corners
    from acscl.verilog import expected, vectors
    from acscl.verify import drc, lvs, magic, openroad, sim, tools

    wd = wd.resolve()
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    log = wd / "tools.log"
    rec = {m: Recorder(m.run) for m in (magic, openroad, sim)}
    for m, r in rec.items():
        m.run = r
    inv = library.get("acscl_cmos__inv_1")

    def gds(lay, d):
        d.mkdir(parents=True, exist_ok=True)
        p = d / f"{lay.name}.gds"
        write_gds(p, [lay.to_gds_cell()])
        return p

    # Magic DRC and KLayout DRC on one sheet: the inverter with li1 spacing cut below li.3, and
    # the clean NAND
    nand = build(library.get("acscl_cmos__nand2_1")).to_gds_cell()
    drc.check([li3_fault(build(inv)).to_gds_cell(), nand], wd / "li3", log)
    save("magic/drc_inv_1_li3.out", rec[magic].last.stdout, wd)
    save("klayout/drc_inv_1_li3.lyrdb", (wd / "li3" / "klayout" / f"{drc.SHEET}.lyrdb").read_text(), wd)

    # Magic extraction: the inverter's LVS and R+C netlists; the STSCL buffer's load islands merged
    good = gds(build(inv), wd / "inv")
    ext = magic.extract(good, inv.name, wd / "inv" / "ext", log, parasitics=False)
    save("magic/inv_1.lvs.spice", ext.read_text(), wd)
    rc = magic.extract(good, inv.name, wd / "inv" / "rc", log, parasitics=True)
    save("magic/inv_1.rc.spice", rc.read_text(), wd)
    from acscl.tech import rule
    buf = build(library.get("acscl_scl__buf_1"))
    wells = sorted(buf.on("nwell"), key=lambda r: r.x0)
    buf.add("nwell", wells[0].x1 - 0.1, wells[0].y0, wells[1].x0 + 0.1, wells[0].y0 + rule("nwell.1"))
    try:
        magic.extract(gds(buf, wd / "buf"), buf.name, wd / "buf" / "ext", log, parasitics=False)
    except ValueError:
        pass
    # Magic writes its warnings, the shorted ports among them, to standard error
    save("magic/extract_buf_1_islands_merged.err", rec[magic].last.stderr, wd)

    # netgen LVS: the inverter against its schematic; the same with its gate's one contact removed
    sch = netlist.write(inv, wd / "inv" / "sch.spice")
    lvs.lvs(ext, sch, inv.name, inv.ports, wd / "inv" / "lvs", log)
    save("netgen/inv_1_match.lvs.txt", (wd / "inv" / "lvs" / f"{inv.name}.lvs.txt").read_text(), wd)
    cut = build(inv)
    cut.rects.remove(next(r for r in cut.on("licon1") if r.net == "A"))
    cut_ext = magic.extract(gds(cut, wd / "cut"), inv.name, wd / "cut" / "ext", log, parasitics=False)
    lvs.lvs(cut_ext, sch, inv.name, inv.ports, wd / "cut" / "lvs", log)
    save("netgen/inv_1_contact_removed.lvs.txt", (wd / "cut" / "lvs" / f"{inv.name}.lvs.txt").read_text(), wd)

    block_finger(wd, log)

    # ngspice: the inverter's transient check at the typical corner (.meas lines on stdout); the
    # binary raw file is made by the test itself (waveforms are never committed)
    corner = corners("cmos")[0]
    load = netlist.write(inv, wd / "inv" / "load.spice", netlist.load_name(inv))
    vecs = vectors(inv)
    exp = expected(inv, vecs, wd / "inv" / "v", log)
    sim.cmos_tran(inv, corner, rc, load, netlist.load_name(inv), vecs, exp, wd / "inv" / "sim", log)
    save("ngspice/tran_inv_1.out", rec[sim].last.stdout, wd)

    # OpenROAD: pin_access on the inverter and the NAND (their layouts and LEF from a build here)
    names = ["acscl_cmos__inv_1", "acscl_cmos__nand2_1"]
    for n in names:
        run_stage("layout", n, wd / "build")
    library_pin_access(names, wd / "build")
    save("openroad/pin_access_inv_1_nand2_1.out", rec[openroad].last.stdout, wd)

    # OpenSTA: sta_check on the typical CMOS Liberty cut to the inverter and the NAND
    lib = ROOT / "lib" / f"{L.lib_name(corner)}.lib"
    blk = L.blocks(lib.read_text())
    cut_lib = wd / "sta" / lib.name
    cut_lib.parent.mkdir(parents=True)
    cut_lib.write_text(blk[""] + "".join(f"  cell ({n}) {{" + blk[n] for n in names) + "}\n")
    real = tools.run
    sta = Recorder(real)
    tools.run = sta
    try:
        L.sta_check(cut_lib, wd / "sta")
    finally:
        tools.run = real
    save("opensta/sta_check_inv_1_nand2_1.out", sta.last.stdout + sta.last.stderr, wd)


if __name__ == "__main__":
    os.chdir(ROOT)
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/capture"))
