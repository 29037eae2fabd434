"""ngspice benches on the extracted R+C netlist, checked against the Verilog model.

CMOS: every input vector, stated input slew, FO4 of the library inverter; each output is measured
a stated time after its input's 50% point. STSCL: differential inputs at VDD and VDD - V_SW, FO4
of the library buffer; each differential output is measured at the end of each vector. Bias comes
from ideal loops around a schematic replica (tail current = I_SS) and a replica load (drop = V_SW
at I_SS). ngspice's output is parsed here and nowhere else; verdicts.py judges what is measured."""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from ..spec import CellSpec
from ..tech import SIM
from ..corners import Corner
from . import verdicts
from .subckt import subckt
from .tools import ToolError, pdk_file, run

LIB = "libs.tech/combined/sky130.lib.spice"
SPINIT = "libs.tech/combined/spinit"
# Written into each run folder: the sections of the kit's library that its deck asks for, each
# the kit's own .param lines and .include of the kit's own files. Asked for one section of the
# kit's library, ngspice reads the files of all its 21 sections (about 7 s a run); a file holding
# only that section loads the same models in 0.3 s.
MODELS = "models.lib"
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
PRINTED = re.compile(r"^(\w\(\w+\))\s*=\s*([-+0-9.eE]+)", re.M)


def measures(stdout: str) -> dict[str, float]:
    """`.meas` results ngspice printed, by lower-case name."""
    return {k.lower(): float(v) for k, v in MEAS.findall(stdout)}


def printed(stdout: str) -> dict[str, float]:
    """Values a `.control` block's `print` wrote (v(x), i(vdd), ...), by lower-case name."""
    return {k.lower(): float(v) for k, v in PRINTED.findall(stdout)}


def subckt_ports(netlist: Path, name: str) -> list[str]:
    return list(subckt(netlist, name).ports)


def inst(iname: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ToolError(f"{cell}: bench has no net for port(s) {', '.join(missing)}")
    return f"X{iname} " + " ".join(nets[p] for p in ports) + f" {cell}\n"


@functools.lru_cache(maxsize=None)
def model_section(section: str) -> str:
    """The section `section` of the kit's library as a library of its own: its lines as the kit
    has them, the files they include named by their place in the kit."""
    lib = pdk_file(LIB)
    lines, inside = [], False
    for line in lib.read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif inside and words[:1] == [".endl"]:
            return "\n".join([f".lib {section}", *lines, f".endl {section}", ""])
        elif inside and words[:1] in ([".include"], [".lib"]):
            target = words[1].strip("'\"")
            lines.append(" ".join([words[0], f'"{(lib.parent / target).resolve()}"', *words[2:]]))
        elif inside:
            lines.append(line)
    raise ToolError(f"kit library {LIB} has no section {section!r}")


def _header(corner: Corner, includes: list[Path]) -> str:
    s = f"* acscl bench {corner.name}\n.lib \"{MODELS}\" {corner.process}\n"
    for p in includes:
        s += f".include \"{Path(p).resolve()}\"\n"
    # gmin and abstol small enough that pA and nA currents are real; gear integration keeps
    # the extracted R network's stiff nodes stable at nA
    s += f".temp {corner.temp}\n.option gmin=1e-15 abstol=1e-14 reltol=1e-3 method=gear\n"
    return s


def ngspice(deck: str, cwd: Path, log: Path, name: str, timeout: float | None = None):
    """The one place a deck of ours runs: {name}.cir in cwd with the kit's spinit and one thread
    (ngspice is built with OpenMP and otherwise takes as many threads as it sees cores, whatever
    OMP_NUM_THREADS says). Returns the finished process; a hung run is a ToolHung."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    init = pdk_file(SPINIT).read_text() + f"\nset num_threads={SIM.threads}\n"
    (cwd / ".spiceinit").write_text(init)
    sections = dict.fromkeys(re.findall(rf'^\.lib\s+"{re.escape(MODELS)}"\s+(\w+)', deck, re.M | re.I))
    if sections:
        (cwd / MODELS).write_text("".join(model_section(s) for s in sections))
    (cwd / f"{name}.cir").write_text(deck)
    return run(["ngspice", "-b", f"{name}.cir"], cwd, log, **({"timeout": timeout} if timeout else {}))


def run_deck(deck: str, cwd: Path, log: Path, name: str = "bench") -> dict[str, float]:
    p = ngspice(deck, cwd, log, name)
    vals = measures(p.stdout)
    if "failed" in p.stdout.lower() and not vals:
        raise ToolError(f"ngspice: {name} measured nothing")
    return vals


def _pwl(levels: list[float], hold: float, ramp: float) -> str:
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = k * hold
        pts += [(t, levels[k - 1]), (t + ramp, levels[k])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


@dataclass
class SimResult:
    passed: bool
    margin: float          # worst margin over vectors and outputs (fraction of rail / of V_SW)
    detail: list           # per vector: measured values


def cmos_tran(spec: CellSpec, corner: Corner, rc: Path, inv_sch: Path, inv_name: str,
              vecs: list[dict], exp: list[dict], cwd: Path, log: Path) -> SimResult:
    vdd = corner.vdd
    settle = SIM.cmos_settle[corner.name]
    slew = SIM.cmos_slew[corner.name]
    ramp = slew / 0.8
    hold = 2 * settle + ramp
    deck = _header(corner, [rc, inv_sch])
    deck += f"VDD VPWR 0 DC {vdd}\n"
    nets = {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0"}
    for p in spec.inputs:
        lv = [vdd * v[p] for v in vecs]
        deck += f"V{p} {p} 0 {_pwl(lv, hold, ramp)}\n"
        nets[p] = p
    for o in spec.outputs:
        nets[o] = o
    deck += inst("DUT", spec.name, subckt_ports(rc, spec.name), nets)
    lp = subckt_ports(inv_sch, inv_name)
    for o in spec.outputs:
        for k in range(SIM.fanout):
            deck += inst(f"L{o}{k}", inv_name, lp, {"A": o, "Y": f"{o}_fo{k}", "VPWR": "VPWR",
                                                       "VGND": "0", "VPB": "VPWR", "VNB": "0"})
    for k in range(len(vecs)):
        t = k * hold + (ramp / 2 if k else 0) + settle
        for o in spec.outputs:
            deck += f".meas tran {o}_{k} FIND v({o}) AT={t:.6g}\n"
    deck += f".tran {settle / 100:.4g} {len(vecs) * hold:.6g}\n.end\n"
    vals = run_deck(deck, cwd, log, f"tran_{corner.name}")
    levels = [{o: vals.get(f"{o}_{k}".lower()) for o in spec.outputs} for k in range(len(vecs))]
    ok, m = verdicts.cmos(spec.name, corner.name, vdd, list(spec.outputs), exp, levels)
    return SimResult(ok, round(m, 4), [{o: round(v, 4) for o, v in row.items()} for row in levels])


def _stscl_bias(corner: Corner, pair, tail, load) -> str:
    """Ideal bias. VBN: a VDS-matched mirror: a copy of the tail (all its fingers) carries I_SS
    while a loop holds its drain at the tail voltage that a copy of the input pair shows at I_SS
    (gate at VDD, source fed by I_SS). VBP: a loop holds a replica load's drain at VDD - V_SW
    while it carries I_SS. Both act on replicas only: the bench's transients do not move them."""
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss

    def dev(name, d, g, s_, b, m):
        return (f"X{name} {d} {g} {s_} {b} sky130_fd_pr__{m.model} w={m.w} l={m.l} "
                f"ad={m.w * 0.29:.4g} as={m.w * 0.29:.4g} pd={2 * (m.w + 0.29):.4g} ps={2 * (m.w + 0.29):.4g}")
    s = f"VDD VPWR 0 DC {vdd}\n"
    s += dev("RPAIR", "RPD", "VPWR", "RTAIL", "0", pair) + f"\nVRPD RPD 0 DC {vdd - vsw / 2}\n"
    s += f"IRP RTAIL 0 DC {iss:.6g}\n"
    s += dev("RT", "RTD", "VBN", "0", "0", tail[0]) + f" m={len(tail)}\n"
    s += f"IRT VPWR RTD DC {iss:.6g}\nEVBN VBNI 0 RTD RTAIL 1000\n"
    s += dev("RL", "RL", "VBP", "VPWR", "RL", load) + "\n"
    s += f"IRL RL 0 DC {iss:.6g}\nVTGT TGT 0 DC {vdd - vsw}\nEVBP VBPI 0 RL TGT 1000\n"
    # the loops settle the operating point; 1 ms filters hold their outputs through the transient
    s += "RVBN VBNI VBN 1e6\nCVBN VBN 0 1e-9\nRVBP VBPI VBP 1e6\nCVBP VBP 0 1e-9\n"
    return s


def stscl_tran(spec: CellSpec, corner: Corner, rc: Path, ref_sch: Path, ref_name: str, bias: dict,
               vecs: list[dict], exp: list[dict], cwd: Path, log: Path, cmos_load=None) -> SimResult:
    """ref: the library buffer's schematic, the FO4 load. bias: the replica-bias cell in the loop
    (bias_rc, bias_name, decap: see bias_sources). Single-ended full-swing pins (converters) are
    driven 0 / VDD and judged at 10% / 90% of VDD, loaded by FO4 of the CMOS inverter
    (cmos_load: its schematic file and name) on this supply."""
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss
    tau = vsw / iss * 10e-15
    hold = SIM.stscl_settle_taus * tau
    ramp = hold / 40
    ref_ports = subckt_ports(ref_sch, ref_name)
    files = [rc, ref_sch, bias["bias_rc"], bias["decap"][0]] + ([cmos_load[0]] if cmos_load else [])
    deck = _header(corner, files) + bias_sources(corner, bias["bias_rc"], bias["bias_name"], bias["decap"])
    deck += "VSD VPWR VPWR_DUT 0\n"  # senses the cell's own supply current
    nets = {"VPWR": "VPWR_DUT", "VGND": "0", "VNB": "0", "VBN": "VBN", "VBP": "VBP"}
    for p in spec.inputs:
        if p in spec.single:
            deck += f"V{p} {p} 0 {_pwl([vdd * v[p] for v in vecs], hold, ramp)}\n"
            nets[p] = p
            continue
        if p.endswith("_N"):
            continue
        deck += f"V{p} {p} 0 {_pwl([vdd - vsw * (1 - v[p]) for v in vecs], hold, ramp)}\n"
        deck += f"V{p}_N {p}_N 0 {_pwl([vdd - vsw * v[p] for v in vecs], hold, ramp)}\n"
        nets[p], nets[f"{p}_N"] = p, f"{p}_N"
    for o in spec.outputs:
        nets[o] = o
    deck += inst("DUT", spec.name, subckt_ports(rc, spec.name), nets)
    diff_outs = [o for o in spec.outputs if not o.endswith("_N") and o not in spec.single]
    for o in diff_outs:
        for k in range(SIM.fanout):
            deck += inst(f"L{o}{k}", ref_name, ref_ports, {"A": o, "A_N": f"{o}_N", "Z": f"{o}_fo{k}",
                                                          "Z_N": f"{o}_fon{k}", "VPWR": "VPWR", "VGND": "0",
                                                          "VNB": "0", "VBN": "VBN", "VBP": "VBP"})
    for o in spec.single:
        if o in spec.outputs:
            if cmos_load is None:
                raise ToolError(f"{spec.name}: a full-swing output needs the CMOS inverter as its load")
            ip = subckt_ports(cmos_load[0], cmos_load[1])
            for k in range(SIM.fanout):
                deck += inst(f"L{o}{k}", cmos_load[1], ip, {"A": o, "Y": f"{o}_fo{k}", "VPWR": "VPWR",
                                                            "VGND": "0", "VPB": "VPWR", "VNB": "0"})
    for k in range(len(vecs)):
        t = (k + 1) * hold * 0.98
        for o in diff_outs:
            deck += f".meas tran {o}_{k} FIND v({o}) AT={t:.6g}\n"
            deck += f".meas tran {o}_N_{k} FIND v({o}_N) AT={t:.6g}\n"
        for o in [o for o in spec.outputs if o in spec.single]:
            deck += f".meas tran {o}_{k} FIND v({o}) AT={t:.6g}\n"
    deck += ".meas tran vbn FIND v(VBN) AT=1e-12\n.meas tran vbp FIND v(VBP) AT=1e-12\n"
    deck += f".meas tran iss FIND i(VSD) AT={hold / 2:.6g}\n"
    deck += f".tran {hold / 400:.4g} {len(vecs) * hold:.6g}\n.end\n"
    vals = run_deck(deck, cwd, log, f"tran_{corner.name}")
    single_outs = [o for o in spec.outputs if o in spec.single]

    def diff(o, k):
        p, n = vals.get(f"{o}_{k}".lower()), vals.get(f"{o}_n_{k}".lower())
        return None if p is None or n is None else p - n
    levels = [{**{o: vals.get(f"{o}_{k}".lower()) for o in single_outs}, **{o: diff(o, k) for o in diff_outs}}
              for k in range(len(vecs))]
    ok, m = verdicts.stscl(spec.name, corner.name, vdd, vsw, diff_outs, single_outs, exp, levels)
    detail = [{o: round(v, 4) for o, v in row.items()} for row in levels]
    detail.append({"VBN": vals.get("vbn"), "VBP": vals.get("vbp"), "I_cell": vals.get("iss")})
    return SimResult(ok, round(m, 4), detail)


def dc_tie(spec: CellSpec, corner: Corner, rc: Path, inv_sch: Path, inv_name: str, cwd: Path, log: Path) -> SimResult:
    """conb: HI within SIM.conb_margin of VPWR and LO of VGND, through its own devices, each
    output loaded by FO4 inverters."""
    vdd = corner.vdd
    deck = _header(corner, [rc, inv_sch]) + f"VDD VPWR 0 DC {vdd}\n"
    deck += inst("DUT", spec.name, subckt_ports(rc, spec.name),
                 {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0", "HI": "HI", "LO": "LO"})
    lp = subckt_ports(inv_sch, inv_name)
    for o in ("HI", "LO"):
        for k in range(SIM.fanout):
            deck += inst(f"L{o}{k}", inv_name, lp, {"A": o, "Y": f"{o}_fo{k}", "VPWR": "VPWR",
                                                       "VGND": "0", "VPB": "VPWR", "VNB": "0"})
    deck += ".control\nop\nprint v(HI) v(LO)\n.endc\n.end\n"
    p = ngspice(deck, cwd, log, f"dc_{corner.name}")
    v = printed(p.stdout)
    if "v(hi)" not in v or "v(lo)" not in v:
        raise ToolError(f"ngspice: {spec.name} {corner.name}: no operating point printed")
    hi, lo = v["v(hi)"], v["v(lo)"]
    ok, m = verdicts.conb(spec.name, corner.name, vdd, hi, lo)
    return SimResult(ok, round(m, 6), [{"HI": hi, "LO": lo}])


def dc_supply(spec: CellSpec, corner: Corner, rc: Path, cwd: Path, log: Path) -> SimResult:
    """tap, fill, spacer, decap: the supply current at the corner's VDD (no path between the rails:
    verdicts.supply)."""
    deck = _header(corner, [rc]) + f"VDD VPWR 0 DC {corner.vdd}\n"
    nets = {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0", "VBN": "0", "VBP": "VPWR"}
    deck += inst("DUT", spec.name, subckt_ports(rc, spec.name), nets)
    deck += ".control\nop\nprint i(VDD)\n.endc\n.end\n"
    p = ngspice(deck, cwd, log, f"dc_{corner.name}")
    v = printed(p.stdout)
    if "i(vdd)" not in v:
        raise ToolError(f"ngspice: {spec.name} {corner.name}: no supply current printed")
    ok, m = verdicts.supply(spec.name, corner.name, v["i(vdd)"])
    return SimResult(ok, round(m, 4), [{"I_VDD": abs(v["i(vdd)"])}])


def bias_sources(corner: Corner, bias_rc: Path, bias_name: str, decap: tuple[Path, str] | None = None) -> str:
    """The row's bias as a block has it: the extracted replica-bias cell fed with I_REF = I_SS
    into VBN and VREF = VDD - V_SW drives VBN and VBP, with a decap cell (schematic file, name)
    on them. Include the files returned by bias_files()."""
    s = f"VDD VPWR 0 DC {corner.vdd}\nVREF VREF 0 DC {corner.vdd - corner.vsw}\nIREF VPWR VBN DC {corner.iss:.6g}\n"
    rails = {"VPWR": "VPWR", "VGND": "0", "VNB": "0", "VBN": "VBN", "VBP": "VBP"}
    s += inst("BIAS", bias_name, subckt_ports(bias_rc, bias_name), {**rails, "VREF": "VREF"})
    if decap:
        s += inst("DECAP", decap[1], subckt_ports(decap[0], decap[1]), rails)
    return s


def dc_bias(spec: CellSpec, corner: Corner, rc: Path, unit_sch: Path, unit_name: str, cwd: Path, log: Path) -> SimResult:
    """Replica bias, DC: with I_REF = I_SS and VREF = VDD - V_SW, a gate biased by the cell (the
    library buffer's schematic, input high) carries I_SS in its tail within SIM.bias_current_tol
    and swings V_SW within SIM.bias_swing_tol."""
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss
    deck = _header(corner, [rc, unit_sch]) + bias_sources(corner, rc, spec.name)
    deck += f"VDDG VPWRG 0 DC {vdd}\nVA A 0 DC {vdd}\nVAN A_N 0 DC {vdd - vsw}\n"
    deck += inst("G", unit_name, subckt_ports(unit_sch, unit_name),
                 {"A": "A", "A_N": "A_N", "Z": "Z", "Z_N": "Z_N", "VPWR": "VPWRG", "VGND": "0", "VNB": "0",
                  "VBN": "VBN", "VBP": "VBP"})
    deck += ".control\nop\nprint v(VBN) v(VBP) v(Z) v(Z_N) i(VDDG)\n.endc\n.end\n"
    v = _op(deck, cwd, log, f"dc_{corner.name}", spec.name, corner.name)
    missing = [k for k in ("v(vbn)", "v(vbp)", "v(z)", "v(z_n)", "i(vddg)") if k not in v]
    if missing:
        raise ToolError(f"ngspice: {spec.name} {corner.name}: no {', '.join(missing)} printed")
    i_tail, swing = -v["i(vddg)"], v["v(z)"] - v["v(z_n)"]  # ngspice: a source's current flows + to -
    ok, m = verdicts.bias(spec.name, corner.name, iss, vsw, i_tail, swing)
    return SimResult(ok, round(m, 4), [{"VBN": v["v(vbn)"], "VBP": v["v(vbp)"], "I_tail": i_tail,
                                            "I_tail/I_SS": round(i_tail / iss, 4), "swing": round(swing, 4),
                                            "swing/V_SW": round(swing / vsw, 4)}])


def _op(deck: str, cwd: Path, log: Path, name: str, cell: str, corner: str) -> dict[str, float]:
    """Run an operating point whose .control block prints values; returns them by printed name."""
    p = ngspice(deck, cwd, log, name)
    v = printed(p.stdout)
    if not v:
        raise ToolError(f"ngspice: {cell} {corner}: no operating point printed")
    return v
