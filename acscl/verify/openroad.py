"""OpenROAD's own pin access on our cells: each cell placed once in a tiny design, `pin_access`
run, and the access points OpenROAD keeps per pin read back from the database."""
from __future__ import annotations

from pathlib import Path

from ..tech import TEMPLATE as T
from .tools import ToolError, pdk_file, run

TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TRACKS = """make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
"""


def pin_access(site_lef: str, cells_lef: str, cells: dict[str, tuple[float, list[str]]], cwd: Path,
               log: Path) -> dict[str, dict[str, list]]:
    """cells: name -> (width um, signal pins). Returns {cell: {pin: [(x, y) um in the cell]}}; every pin is
    tied to a net of its own, since OpenROAD looks for access only on connected pins."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "site.lef").write_text(site_lef)
    (cwd / "cells.lef").write_text(cells_lef)
    gap = 2 * T.site
    x = gap
    places = []
    insts = []
    wires = []
    for i, (name, (w, pins)) in enumerate(cells.items()):
        conns = ", ".join(f".{p}(n{i}_{p})" for p in pins)
        wires += [f"n{i}_{p}" for p in pins]
        insts.append(f"  {name} u{i} ({conns});")
        places.append(f"place_inst -name u{i} -origin {{{x:.3f} {T.height:.3f}}} -orientation R0 -status FIRM")
        x += w + gap
    die_w = round((x + gap) / T.site) * T.site
    decl = "".join(f"  wire {w};\n" for w in wires)
    (cwd / "top.v").write_text("module top ();\n" + decl + "\n".join(insts) + "\nendmodule\n")
    tcl = f"""
read_lef {pdk_file(TLEF)}
read_lef site.lef
read_lef cells.lef
read_verilog top.v
link_design top
initialize_floorplan -site {T.site_name} -die_area {{0 0 {die_w:.3f} {3 * T.height:.3f}}} -core_area {{0 {T.height:.3f} {die_w:.3f} {2 * T.height:.3f}}}
{TRACKS}
{chr(10).join(places)}
set_routing_layers -signal met1-met3
pin_access -verbose 1
"""
    (cwd / "pa.tcl").write_text(tcl)
    # the access points live in vectors that OpenROAD's Python binding lists, its Tcl one does not
    (cwd / "pa.py").write_text(f"""
import openroad, odb
tech = openroad.Tech()
d = openroad.Design(tech)
d.evalTclString(open("pa.tcl").read())
pts = {{}}
for ap in d.getBlock().getAccessPoints():
    mt = ap.getMPin().getMTerm()
    key = (mt.getMaster().getName(), mt.getName())
    pts.setdefault(key, set()).add(tuple(ap.getPoint()))
for inst in d.getBlock().getInsts():
    m = inst.getMaster()
    for mt in m.getMTerms():
        if mt.getSigType() == "SIGNAL":
            print("PA", m.getName(), mt.getName(), " ".join(f"{{x}},{{y}}" for x, y in sorted(pts.get((m.getName(), mt.getName()), ()))))
""")
    p = run(["openroad", "-no_init", "-no_splash", "-exit", "-python", "pa.py"], cwd, log, timeout=1800)
    out = access_points(p.stdout)
    if not out:
        raise ToolError("openroad: pin_access reported no pins")
    return out


def access_points(stdout: str) -> dict[str, dict[str, list]]:
    """The PA lines pa.py prints -> {cell: {pin: [(x, y) um in the cell]}}."""
    out: dict[str, dict[str, list]] = {}
    for line in stdout.splitlines():
        if line.startswith("PA "):
            parts = line.split()
            pts = [tuple(int(v) / 1000 for v in xy.split(",")) for xy in parts[3:]]
            out.setdefault(parts[1], {})[parts[2]] = pts
    return out
