"""LVS of the block: Magic's extraction of the merged GDS against the block's powered Verilog (every
instance, the flow's taps, fill and spacer too, bias nets explicit), the cells' schematic netlists from
acscl/netlist.py standing for the cell modules. netgen runs with the cells' setup
(acscl/verify/netgen_setup.tcl: the kit's, then MOS fingers compared one by one), so a finger inside
a placed cell is held to its own W and L as in the cell's own LVS."""
from __future__ import annotations

from pathlib import Path

from .. import cells as library
from ..flow import cell_dir
from ..verify import lvs as netgen
from ..verify.tools import ToolError, run
from . import design as D


def powered_verilog(insts: list[D.Inst], added: list[list[str]], path: Path) -> Path:
    allinsts = list(insts) + [D.Inst(n, m) for n, m in added]
    path.write_text(D.verilog(allinsts, powered=True))
    return path


def schematics(names: list[str], build_dir: Path, path: Path) -> Path:
    text = []
    for n in sorted(set(names)):
        p = cell_dir(n, build_dir) / f"{n}.sch.spice"
        if not p.exists():
            raise ToolError(f"{n}: no schematic netlist {p.name} (run its netlist stage)")
        text.append(p.read_text())
    path.write_text("\n".join(text))
    return path


def lvs(layout_spice: Path, verilog: Path, cells_spice: Path, cwd: Path, log: Path) -> tuple[str, Path]:
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    report = cwd / f"{D.TOP}.lvs.txt"
    report.unlink(missing_ok=True)
    script = cwd / "lvs.tcl"
    script.write_text(f"""
set c1 [readnet spice {Path(layout_spice).resolve()}]
set c2 [readnet spice {Path(cells_spice).resolve()}]
readnet verilog {Path(verilog).resolve()} $c2
lvs "$c1 {D.TOP}" "$c2 {D.TOP}" {netgen.OWN_SETUP} {report}
quit
""")
    run(["netgen", "-batch", "source", str(script)], cwd, log, env=netgen.setup_env())
    if not report.exists():
        raise ToolError(f"{D.TOP}: netgen wrote no LVS report {report.name}")
    return netgen.netgen_result(report.read_text(), D.TOP, report.name), report
