"""Verilog view: the functional model of each cell (acscl/cells/models/<cell>.v, the same file the
extracted simulations are checked against) with a specify block whose delays are read from the
typical Liberty of the cell's style, at the FO4 point of that Liberty's unit cell."""
from __future__ import annotations

from pathlib import Path

from ..spec import CellSpec
from ..tech import SIM, TYPICAL
from . import libread

TIMESCALE_S = 1e-9     # `timescale 1ns / 1ps: specify values are ns, three decimals kept
UNIT_CELL = {"cmos": "acscl_cmos__inv_1", "stscl": "acscl_scl__buf_1"}
BEGIN = "  // specify: generated from the Liberty, see the header"
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>"}


def specify(spec: CellSpec, lib: libread.Library) -> tuple[list[str], str]:
    """The specify block's lines for one cell and a note of where they came from ([] and a note
    if the Liberty has no arcs for the cell)."""
    cell = lib.cells.get(spec.name)
    if cell is None or not cell.arcs:
        return [], f"{lib.path.name} has no timing arcs for {spec.name}"
    pt = libread.fo4_point(lib, UNIT_CELL[spec.style], SIM.fanout)
    if pt is None:
        return [], f"{lib.path.name}: no FO{SIM.fanout} point (unit cell {UNIT_CELL[spec.style]} missing)"
    slew, load = pt
    lines = [BEGIN, "  specify"]
    for a in cell.arcs:
        if "cell_rise" not in a.tables or "cell_fall" not in a.tables:
            continue
        r, f = (a.tables[k].at(slew, load) / TIMESCALE_S for k in ("cell_rise", "cell_fall"))
        lines.append(f"    ({a.related} {POLARITY.get(a.sense, '=>')} {a.pin}) = ({r:.3f}, {f:.3f});")
    lines.append("  endspecify")
    note = (f"{lib.path.name} (library {lib.name}), cell_rise/cell_fall at FO{SIM.fanout} of "
            f"{UNIT_CELL[spec.style]}: input slew {slew / TIMESCALE_S:.4g} ns, load {load * 1e15:.4g} fF")
    return lines, note


def typical_lib(spec: CellSpec, lib_dir: Path) -> libread.Library | None:
    paths = libread.for_corner(lib_dir, TYPICAL[spec.style], spec.name)
    return libread.load(paths[0]) if paths else None


def view(spec: CellSpec, lib_dir: Path) -> str:
    if spec.model_file.exists():
        model = spec.model_file.read_text()
        src = (f"functional model from acscl/cells/models/{spec.model_file.name} "
               "(the model the extracted simulations are checked against)")
    else:  # physical-only cells: a module with their signal ports (the bias cell's VREF) and no body
        ports = [f"input {p}" for p in spec.inputs] + [f"output {p}" for p in spec.outputs]
        model = f"module {spec.name} ({', '.join(ports)});\nendmodule\n"
        src = f"{spec.kind} cell, no logic: a module without a body"
    lib = typical_lib(spec, lib_dir) if spec.has_logic else None
    if lib is not None:
        lines, note = specify(spec, lib)
    else:
        lines, note = [], (f"no Liberty of corner {TYPICAL[spec.style]} holds this cell yet" if spec.has_logic
                           else "no timing")
    body = insert_specify(model, lines)
    head = (f"// {spec.name}: {src}\n"
            f"// delays: {note}\n"
            "`timescale 1ns / 1ps\n`celldefine\n")
    return head + body + "`endcelldefine\n"


def insert_specify(model: str, lines: list[str]) -> str:
    if not lines:
        return model
    i = model.rstrip().rfind("endmodule")
    return model[:i] + "\n".join(lines) + "\n" + model[i:]


def strip(view_text: str) -> str:
    """The model text inside a view: header, specify block and celldefine removed."""
    out, skip = [], False
    for line in view_text.splitlines(keepends=True):
        if line.startswith(("// acscl_", "// delays:")) and not out:
            continue
        if line.strip() in ("`timescale 1ns / 1ps", "`celldefine", "`endcelldefine"):
            continue
        if line.rstrip() == BEGIN:
            skip = True
            continue
        if skip:
            if line.strip() == "endspecify":
                skip = False
            continue
        out.append(line)
    return "".join(out)
