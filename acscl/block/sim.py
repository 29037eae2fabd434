"""Simulation of the extracted block (devices and wiring capacitance, Magic): both adders and the side
block at once, CMOS half at tt 1.8 V, STSCL half at tt, 0.65 V, one I_SS, its VBN/VBP from the
block's own replica-bias cell (I_REF into the VBN pin, VREF a block pin). Expected outputs come from Icarus running the block's own
Verilog with the cells' Verilog models. Every output is judged at the end of each vector at 10% / 90%
of its own supply."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as library
from ..tech import SIM
from ..corners import CORNERS
from ..verify import magic
from ..verify.sim import _header, _pwl, inst, run_deck, subckt_ports
from ..verify.tools import ToolError, run
from . import design as D

CMOS_CORNER = "tt_025C_1v80"
STSCL_CORNER = "tt_025C_0v65_50nA"
# (a, b, carry in) applied to both adders ((15, 0, 1) ripples the carry through all four bits); p0..p3 take the vector index's bits
VECTORS = [(0, 0, 0), (10, 5, 0), (15, 0, 1), (7, 1, 1), (12, 6, 1), (15, 15, 1), (9, 2, 0)]
# per vector: STSCL 3.5 x its ripple 15 + 0 + 1 (converter, 4 carries, tocmos: 0.43 us at 50 nA);
# CMOS ten times the cell benches' settle time
HOLD_S = {"stscl": 1.5e-6, "cmos": 10e-9}


def pin_values(v: tuple, k: int) -> dict[str, int]:
    a, b, ci = v
    vals = {}
    for pre in ("c", "s"):
        for i in range(D.BITS):
            vals[f"{pre}a{i}"] = (a >> i) & 1
            vals[f"{pre}b{i}"] = (b >> i) & 1
        vals[f"{pre}ci"] = ci
    for i in range(4):
        vals[f"p{i}"] = (k >> i) & 1
    return vals


def golden(block_v: Path, insts: list[D.Inst], cwd: Path, log: Path) -> list[dict[str, str]]:
    """The block's outputs for VECTORS from Icarus (block Verilog + cell models)."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    ins, outs = D.io()
    regs = "".join(f"  reg {p};\n" for p in ins)
    wires = "".join(f"  wire {p};\n" for p in outs)
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    body = []
    for k, v in enumerate(VECTORS):
        vals = pin_values(v, k)
        sets = " ".join(f"{p} = {vals.get(p, 0)};" for p in ins)
        body.append(f"    {sets} #1 $display(\"V {' '.join('%b' for _ in outs)}\", {', '.join(outs)});")
    tb = cwd / "tb.v"
    tb.write_text(f"`timescale 1ns/1ps\nmodule tb;\n{regs}{wires}  {D.TOP} dut({conns});\n  initial begin\n"
                  + "\n".join(body) + "\n  end\nendmodule\n")
    models = sorted({str(library.CELLS[i.cell].model_file) for i in insts if library.CELLS[i.cell].model_file.exists()})
    # cells with no logic (decap) have no model: an empty module with their signal ports stands in
    stubs = cwd / "stubs.v"
    stubs.write_text("".join(
        f"module {n} ({', '.join(library.CELLS[n].inputs)});\n" + "".join(f"  input {p};\n" for p in library.CELLS[n].inputs)
        + "endmodule\n" for n in sorted(D.used_cells(insts)) if not library.CELLS[n].model_file.exists()))
    models.append(str(stubs))
    run(["iverilog", "-g2012", "-o", "tb.vvp", str(tb), str(Path(block_v).resolve()), *models], cwd, log)
    p = run(["vvp", "-n", "tb.vvp"], cwd, log)
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("V ")]
    if len(rows) != len(VECTORS):
        raise ToolError(f"block golden: Icarus printed {len(rows)} of {len(VECTORS)} vectors")
    return [dict(zip(outs, r)) for r in rows]


def extract_c(gds: Path, cwd: Path, log: Path) -> tuple[Path, Path]:
    """Devices and wiring capacitance to ground (no resistance: the block is too large for extresist
    to stay short): the flat netlist the simulation reads, and from the same extraction a
    hierarchical one (each cell a subcircuit, the routing the top cell's own) for route_c."""
    cwd = Path(cwd).resolve()
    out, hier = cwd / f"{D.TOP}.spice", cwd / f"{D.TOP}.hier.spice"
    for f in (out, hier):
        f.unlink(missing_ok=True)
    magic._magic(f"""
gds read {Path(gds).resolve()}
load {D.TOP}
select top cell
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out.name}
ext2spice hierarchy on
ext2spice -o {hier.name}
""", cwd, log)
    for f in (out, hier):
        if not f.exists():
            raise ToolError(f"magic: extraction of the block wrote no {f.name}")
    # Magic marks capacitors of nodes without a device terminal "**floating"; ngspice reads the
    # comment as a parameter
    out.write_text(re.sub(r"\s\*\*floating", "", out.read_text(), flags=re.I))
    return out, hier


def _deck(netlist: Path, half: str) -> tuple[str, list[str], float]:
    """One half's inputs switch (the other half's held at 0) and its outputs are measured."""
    cc, sc = CORNERS[CMOS_CORNER], CORNERS[STSCL_CORNER]
    deck = _header(sc, [netlist])
    # the replica-bias cell: I_SS into VBN, VREF = VDD - V_SW; it drives VBP itself
    deck += (f"VDD VPWR_S 0 DC {sc.vdd}\nIREF VPWR_S VBN DC {sc.iss:.6g}\n"
             f"VVREF VREF 0 DC {sc.vdd - sc.vsw:.6g}\n")
    deck += f"VDDC VPWR 0 DC {cc.vdd}\n"
    ins, outs = D.io()
    hold = HOLD_S[half]
    ramp = hold / 40 if half == "stscl" else SIM.cmos_slew[CMOS_CORNER] / 0.8
    for p in (p for p in ins if p != "VREF"):
        cmos = p[0] in "cp"
        vdd = cc.vdd if cmos else sc.vdd
        lv = [vdd * pin_values(v, k).get(p, 0) for k, v in enumerate(VECTORS)]
        if cmos != (half == "cmos"):
            lv = [0.0] * len(lv)
        deck += f"V{p} {p} 0 {_pwl(lv, hold, ramp)}\n"
    nets = {p: p for p in ins + outs}
    nets.update({"VPWR": "VPWR", "VPWR_S": "VPWR_S", "VGND": "0", "VBN": "VBN", "VBP": "VBP"})
    deck += inst("BLK", D.TOP, subckt_ports(netlist, D.TOP), nets)
    mine = [o for o in outs if (o[0] in "cq") == (half == "cmos")]
    for k in range(len(VECTORS)):
        t = (k + 0.95) * hold
        for o in mine:
            deck += f".meas tran {o}_{k} FIND v({o}) AT={t:.6g}\n"
    deck += f".meas tran i_s FIND i(VDD) AT={0.5 * hold:.6g}\n"
    # 100 steps a vector at most: the extracted block is large and each step costs a full solve
    deck += f".tran {hold / 100:.4g} {len(VECTORS) * hold:.6g}\n.end\n"
    return deck, mine, hold


def simulate(netlist: Path, exp: list[dict], cwd: Path) -> dict:
    """The two halves in two ngspice runs side by side: CMOS vectors last nanoseconds, STSCL ones
    microseconds, and one transient at the CMOS step over the STSCL time would take far longer."""
    cc, sc = CORNERS[CMOS_CORNER], CORNERS[STSCL_CORNER]
    decks = {h: _deck(netlist, h) for h in ("cmos", "stscl")}
    with ThreadPoolExecutor(max_workers=2) as ex:
        # each run in its own folder with its own tool log
        futs = {h: ex.submit(run_deck, d[0], Path(cwd) / h, Path(cwd) / h / "tools.log", f"block_{h}")
                for h, d in decks.items()}
        vals = {h: f.result() for h, f in futs.items()}
    lo, hi = SIM.cmos_levels
    rows, worst, fails = [{} for _ in exp], 1.0, []
    for h, (_, mine, _) in decks.items():
        for k, e in enumerate(exp):
            for o in mine:
                key = f"{o}_{k}".lower()
                if key not in vals[h]:
                    raise ToolError(f"ngspice: block {h}: no measurement {key}")
                vdd = cc.vdd if h == "cmos" else sc.vdd
                x = vals[h][key] / vdd
                m = x - hi if e[o] == "1" else lo - x if e[o] == "0" else None
                if m is None:
                    raise ToolError(f"block golden gives {e[o]!r} for {o} at vector {k}")
                worst = min(worst, m)
                if m < 0:
                    fails.append(f"v{k} {o}: {vals[h][key]:.3f} V, want {e[o]}")
                rows[k][o] = round(vals[h][key], 3)
    return {"pass": not fails, "worst_margin": round(worst, 4), "fails": fails, "rows": rows,
            "stscl_supply_current": vals["stscl"].get("i_s"), "cmos_corner": CMOS_CORNER,
            "stscl_corner": STSCL_CORNER, "hold_s": HOLD_S}
