"""LVS of the block: Magic's extraction of the merged GDS against the block's powered Verilog (every
instance, the flow's taps, fill and spacer too, bias nets explicit), the cells' schematic netlists from
acscl/netlist.py standing for the cell modules."""
from __future__ import annotations

from pathlib import Path

from .. import cells as library
from ..flow import cell_dir
from ..verify import lvs as netgen
from ..verify.tools import ToolError, pdk_file, run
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
lvs "$c1 {D.TOP}" "$c2 {D.TOP}" {pdk_file(netgen.SETUP)} {report}
quit
""")
    run(["netgen", "-batch", "source", str(script)], cwd, log)
    if not report.exists():
        raise ToolError("netgen: LVS of the block wrote no report")
    return verdict(report.read_text()), report


def verdict(text: str) -> str:
    """The top cell's result (netgen compares each cell of the hierarchy, the top last):
    'match' needs its final result to be a unique match and no property errors anywhere."""
    finals = [l for l in text.splitlines() if l.startswith("Final result:")]
    if not finals:
        return "no result"
    last = finals[-1]
    if "Circuits match uniquely." in last:
        return "property errors" if "Property errors were found." in text else "match"
    return last.replace("Final result:", "").strip().rstrip(".").lower() or "no match"
