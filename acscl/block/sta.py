"""OpenSTA on the block's two halves, each with its own style's Liberty from lib/ (<prefix>__<corner>.lib):
the CMOS half at tt and ss, the STSCL half at every STSCL corner found (both I_SS points). Inputs
switch at time 0 from ideal drivers, outputs load with their pins only: the critical path is the
longest input-to-output path of the cells' tables (no wire parasitics), and the longest path to each
adder's carry out (the ripple chain)."""
from __future__ import annotations

import re
from pathlib import Path

from ..corners import CORNERS
from ..verify.tools import ToolError, run as run_tool
from . import design as D

LIB_DIR = Path(__file__).resolve().parents[2] / "lib"
CARRY_OUT = {"cmos": "cco", "stscl": "sco"}   # each adder's carry out: its ripple path is reported too


def halves() -> dict[str, list[D.Inst]]:
    insts = D.design()
    return {"cmos": [i for i in insts if i.style == "cmos"],
            "stscl": [i for i in insts if i.style == "stscl" and i.cell != D.BIAS_CELL
                      and not i.cell.startswith("acscl_scl__decap")]}


def _half_verilog(insts: list[D.Inst], top: str) -> str:
    nets = {n for i in insts for n in i.pins.values()}
    drivers = set()
    outs_of = {}
    from .. import cells as library
    for i in insts:
        for p, n in i.pins.items():
            if p in library.CELLS[i.cell].outputs:
                drivers.add(n)
    loads = {n for i in insts for p, n in i.pins.items() if p in library.CELLS[i.cell].inputs}
    ins = sorted(loads - drivers)
    outs = sorted(drivers - loads | {n for n in drivers if n in set(D.io()[1])})
    L = [f"module {top} ({', '.join(ins + outs)});"]
    L += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    L += [f"  wire {n};" for n in sorted(nets - set(ins) - set(outs))]
    for i in insts:
        L.append(f"  {i.cell} {i.name} ({', '.join(f'.{p}({n})' for p, n in i.pins.items())});")
    return "\n".join(L + ["endmodule\n"])


def run(or_dir: Path, cwd: Path, log: Path) -> dict:
    libs = {c.name: sorted(LIB_DIR.glob(f"*__{c.name}.lib")) for c in CORNERS.values()}
    libs = {k: v[0] for k, v in libs.items() if v}
    if not libs:
        return {"status": "not run: no Liberty files in lib/ yet"}
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    out = {"status": "run", "paths": {}}
    for style, insts in halves().items():
        top = f"{D.TOP}_{style}"
        v = cwd / f"{top}.v"
        v.write_text(_half_verilog(insts, top))
        for c in (c for c in CORNERS.values() if c.style == style):
            if c.name not in libs:
                out["paths"][f"{style} {c.name}"] = {"status": "no Liberty"}
                continue
            tcl = cwd / f"{style}_{c.name}.tcl"
            tcl.write_text(f"""read_liberty {libs[c.name]}
read_verilog {v}
link_design {top}
create_clock -name vclk -period 1e6
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 4 -format full_clock_expanded
puts "CARRY PATH"
report_checks -path_delay max -to [get_ports {CARRY_OUT[style]}] -fields {{slew cap input_pins}} -digits 4
""")
            p = run_tool(["sta", "-no_init", "-exit", str(tcl)], cwd, log)
            (cwd / f"{style}_{c.name}.rpt").write_text(p.stdout)
            unit = re.search(r"time_unit\s*:\s*\"?1(\w+)\"?", libs[c.name].read_text()[:5000])
            for key, text in zip(("", " carry"), p.stdout.split("CARRY PATH")):
                m = re.search(r"([-0-9.eE+]+)\s+data arrival time", text)
                if not m:
                    raise ToolError(f"sta: no{key} path reported for the {style} half at {c.name}")
                sp = re.search(r"Startpoint: (\S+)", text)
                ep = re.search(r"Endpoint: (\S+)", text)
                out["paths"][f"{style} {c.name}{key}"] = {
                    "arrival": float(m.group(1)), "unit": unit.group(1) if unit else "?",
                    "from": sp.group(1) if sp else "?", "to": ep.group(1) if ep else "?"}
    return out
