"""netgen LVS of an extracted netlist against the Hdl21 schematic, and our own checks beside it:
the `.subckt` line of each side lists the ports in the spec's order (netgen pairs top-level pins by
name, so an order every positional user depends on is ours to check), and a layout netlist
without devices never passes for a schematic with them. netgen runs with the kit's setup plus
acscl/verify/netgen_setup.tcl (MOS fingers compared one by one). The report is parsed here, the
netlists' `.subckt` blocks by verify/subckt.py."""
from __future__ import annotations

import re
from pathlib import Path

from .subckt import Subckt, subckt
from .tools import ToolError, pdk_file, run

SETUP = "libs.tech/netgen/sky130A_setup.tcl"
OWN_SETUP = Path(__file__).with_name("netgen_setup.tcl")
MATCH = "match"


def kit_tolerance() -> dict[str, float]:
    """W and L tolerance (fraction) the kit's netgen setup gives the MOS devices, read from it now."""
    text = pdk_file(SETUP).read_text()
    i = text.find("sky130_fd_pr__nfet_01v8\n")
    m = re.search(r"tolerance\s+((?:\{\s*\w+\s+[0-9.eE+-]+\s*\}\s*)+)", text[i:]) if i >= 0 else None
    if not m:
        raise ToolError(f"{SETUP}: no MOS tolerance line after sky130_fd_pr__nfet_01v8")
    tol = {k: float(v) for k, v in re.findall(r"\{\s*(\w+)\s+([0-9.eE+-]+)\s*\}", m.group(1))}
    if not {"w", "l"} <= set(tol):
        raise ToolError(f"{SETUP}: MOS tolerance names {sorted(tol)}, not w and l")
    return tol


def netgen_result(text: str, cell: str, report: str) -> str:
    """netgen's own verdict from its report: 'match', or why not. A report without a final
    result (empty, truncated) is an error naming the cell and the report."""
    finals = [l for l in text.splitlines() if l.startswith("Final result:")]
    if not finals:
        raise ToolError(f"{cell}: LVS report {report} has no 'Final result' line (empty or truncated)")
    last = finals[-1]
    if "has no elements" in last:  # netgen compares the pins only
        return "pins only" if "Cell pin lists are equivalent." in text else "pin mismatch"
    if "Circuits match uniquely." in last:
        return "property errors" if _property_errors(text) else MATCH
    for key in ("Netlists do not match.", "Circuits match with symmetries", "Top level cell failed pin matching"):
        if key in last:
            return key.rstrip(".").lower()
    return "no match: " + last.replace("Final result:", "").strip()


def _property_errors(text: str) -> bool:
    """A flat comparison ends with 'Property errors were found.'; a hierarchical one (the block)
    ends 'Circuits match uniquely.' and lists below it the subcells that had property errors."""
    return "Property errors were found." in text or "The following cells had property errors" in text


def verdict(result: str, ports: tuple[str, ...], layout: Subckt, schematic: Subckt) -> str:
    """The cell's LVS verdict from netgen's result and both `.subckt` blocks: 'match' needs
    netgen's match (or, for a cell without devices on either side, its equal pin lists), each
    side's ports in the spec's order, and devices in the layout when the schematic has them."""
    bad = []
    for side, s in (("layout", layout), ("schematic", schematic)):
        if tuple(s.ports) != tuple(ports):
            bad.append(f"{side} ports {' '.join(s.ports)} are not the spec's order {' '.join(ports)}")
    if schematic.devices and not layout.devices:
        bad.append(f"layout has no devices, the schematic {schematic.devices}")
    if not schematic.devices and layout.devices:
        bad.append(f"layout has {layout.devices} devices, the schematic none")
    empty = not schematic.devices and not layout.devices
    if not (result == MATCH or (empty and result == "pins only")):
        bad.insert(0, result)
    return "; ".join(bad) or MATCH


def _judge(report: Path, cell: str, ports, layout_spice: Path, schematic_spice: Path) -> str:
    if not report.exists():
        raise ToolError(f"{cell}: netgen wrote no LVS report {report.name}")
    return verdict(netgen_result(report.read_text(), cell, report.name), tuple(ports),
                   subckt(layout_spice, cell), subckt(schematic_spice, cell))


def setup_env() -> dict:
    """The environment netgen needs to run OWN_SETUP (it sources the kit's setup first)."""
    return {"ACSCL_KIT_SETUP": str(pdk_file(SETUP))}


def lvs(layout_spice: Path, schematic_spice: Path, cell: str, ports, cwd: Path, log: Path) -> str:
    """'match', or the reasons it is not one. ports: the spec's port order."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    report = cwd / f"{cell}.lvs.txt"
    report.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
         f"{Path(schematic_spice).resolve()} {cell}", str(OWN_SETUP), str(report)], cwd, log, env=setup_env())
    return _judge(report, cell, ports, layout_spice, schematic_spice)


def lvs_many(pairs: dict[str, tuple[Path, Path, tuple]], cwd: Path, log: Path) -> dict[str, str]:
    """Several LVS runs in one netgen process (its setup load dominates a small cell's run):
    cell -> (layout netlist, schematic netlist, the spec's port order), each cell named once;
    returns cell -> verdict as lvs() gives it, or the error that stopped it."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    lines = []
    for cell, (lay, sch, _) in pairs.items():
        (cwd / f"{cell}.lvs.txt").unlink(missing_ok=True)
        lines.append(f"lvs {{{Path(lay).resolve()} {cell}}} {{{Path(sch).resolve()} {cell}}} {OWN_SETUP} {cell}.lvs.txt")
    (cwd / "lvs_many.tcl").write_text("\n".join(lines) + "\nquit\n")
    run(["netgen", "-batch", "source", "lvs_many.tcl"], cwd, log, env=setup_env())
    out = {}
    for cell, (lay, sch, ports) in pairs.items():
        try:
            out[cell] = _judge(cwd / f"{cell}.lvs.txt", cell, ports, lay, sch)
        except ToolError as e:
            out[cell] = str(e)
    return out
