"""reports/stscl_cells.md: every STSCL logic cell at every STSCL corner, on its extracted R+C
netlist, biased by the extracted replica-bias cell (I_REF = I_SS, VREF = VDD - V_SW): swing against 4 n U_T, measured delay beside
tau = (V_SW / I_SS) C_L, power VDD I_SS, small-signal gain at the crossing, and a chain of 8
stages (each loaded by FO3) that must restore the levels. Its twin reports/stscl_cells.json holds every
entry with the spec hash it was made from."""
from __future__ import annotations

import json
import os
import re
import shutil
import time
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import brief
from .. import cells as library
from .. import netlist as schematic
from ..block import route_c
from ..flow import BUILD, bias_files, cell_dir
from ..flow_bench import made_by
from ..report import spec_hash as _hash, twin
from ..tech import RULES, SIM, STSCL_VDD, TEMPLATE, TYPICAL
from ..corners import STSCL_VSW, corners
from ..verify import verdicts
from ..verify.sim import _header, bias_sources, inst, run_deck, subckt_ports
from ..verify.subckt import node_net
from . import stscl_cap
from .bench import sensitizing
from .devices import slope_factor, ut

STAGES = 8
CHAIN_FANOUT = 3
UNIT = "acscl_scl__buf_1"  # the load of every bench, and the gates' input pair


def gates() -> list[str]:
    """The cells this report measures: every STSCL logic cell but the converters."""
    return [n for n, c in library.CELLS.items() if c.style == "stscl" and c.kind == "logic" and not c.single]


def spec_hash() -> str:
    """Every STSCL cell (the gates, their loads, the bias and decap cells in the loop), the rules,
    the STSCL corners and pass marks, the routed block's routing capacitance per net, and the code
    of the bench."""
    return _hash([library.get(n) for n, c in library.CELLS.items() if c.style == "stscl"],
                 sorted((r.name, r.value) for r in RULES.values()), TEMPLATE, corners("stscl"), SIM,
                 route_c.read()["mean_f"],
                 modules=("char/stscl_report.py", "char/stscl_cap.py", "char/devices.py", "verify/sim.py", "verify/verdicts.py",
                          "flow.py", "block/route_c.py"))


def out_cap(rc: Path, net: str) -> float:
    """Capacitance the extraction puts on an output net (wiring, diffusion, its nwell island)."""
    tot = 0.0
    for line in Path(rc).read_text().splitlines():
        p = line.split()
        if len(p) >= 4 and p[0].upper().startswith("C"):
            a, b = (node_net(x) for x in p[1:3])
            if (a == net) != (b == net):
                v = p[3].lower().rstrip("f")
                tot += float(v) * 1e-15 if p[3].lower().endswith("f") else float(v)
    return tot


def _levels(vdd, vsw, bit):
    return (vdd, vdd - vsw) if bit else (vdd - vsw, vdd)


def _shared(build_dir) -> Path:
    return Path(build_dir) / "stscl_report"


def prepare(build_dir: Path, ex: Executor) -> tuple[dict, dict[str, float]]:
    """What every job shares, made once on the pool ex: the replica-bias cell extracted (its layout
    is the same at every corner) and n of the input pair fitted at each corner (every gate's pair
    is the library buffer's). Each in a folder of its own under build/stscl_report/."""
    wd = _shared(build_dir)
    pair = next(x for x in library.get(UNIT).devices if x.g == "A")
    bias = ex.submit(bias_files, wd / "bias", Path(build_dir), wd / "bias.log")
    fits = {c.name: ex.submit(slope_factor, c, pair.w, pair.l, wd / c.name / "fit", wd / c.name / "log")
            for c in corners("stscl")}
    return bias.result(), {k: f.result()["n"] for k, f in fits.items()}


def _own_bias(shared: dict, build_dir: Path, wd: Path) -> dict:
    """A job's own copy of prepare's bias folder, laid out as bias_files lays it, so that no two
    jobs share a file and the job's decks read as if it had extracted the bias itself."""
    src = (_shared(build_dir) / "bias").resolve()   # the paths in shared are absolute or relative
    shutil.copytree(src, wd, dirs_exist_ok=True)
    return {**shared, "bias_rc": wd / Path(shared["bias_rc"]).resolve().relative_to(src),
            "decap": (wd / Path(shared["decap"][0]).resolve().relative_to(src), shared["decap"][1])}


def bench(name: str, corner_name: str, build_dir: str, shared_bias: dict | None = None, n: float | None = None,
          croute: float | None = None) -> dict:
    """One gate at one corner: the transient (single stage with FO4, and the chain) and the DC gain
    sweep, two ngspice runs. shared_bias and n (from prepare) are made here when not given, croute
    (the routing capacitance per net of the routed column) read from reports/block_route_c.json."""
    if croute is None:
        croute = route_c.read()["mean_f"]
    spec = library.get(name)
    corner = next(c for c in corners("stscl") if c.name == corner_name)
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss
    d = cell_dir(name, Path(build_dir))
    rc = d / "ext_rc" / f"{name}.spice"
    unit = library.get(UNIT)
    wd = d / "stscl_report" / corner.name
    wd.mkdir(parents=True, exist_ok=True)
    dports = subckt_ports(rc, name)
    pair = next(x for x in unit.devices if x.g == "A")
    bias_set = (_own_bias(shared_bias, Path(build_dir), wd / "bias") if shared_bias
                else bias_files(wd / "bias", Path(build_dir), wd / "log"))
    buf_rc = cell_dir(UNIT, Path(build_dir)) / "ext_rc" / f"{UNIT}.spice"
    bports = subckt_ports(buf_rc, UNIT)
    # every load and the driver: the library buffer's extracted R+C netlist, its input wiring with it,
    # as a user's netlist holds them
    ln, lports = UNIT, bports
    files = [rc, bias_set["bias_rc"], bias_set["decap"][0]] + ([buf_rc] if name != UNIT else [])
    biasing = bias_sources(corner, bias_set["bias_rc"], bias_set["bias_name"], bias_set["decap"])
    pin = [p for p in spec.inputs if not p.endswith("_N")][0]
    side = sensitizing(spec, pin)
    tau0 = vsw / iss * 10e-15
    T = SIM.stscl_settle_taus * tau0 * 2
    ramp = T / 80
    bias = {"VGND": "0", "VNB": "0", "VBN": "VBN", "VBP": "VBP", "VPWR": "VPWR"}

    def side_nets(suffix):
        out, s = {}, ""
        for p, v in side.items():
            hi, lo = _levels(vdd, vsw, v)
            s += f"VS{p}{suffix} S{p}{suffix} 0 DC {hi}\nVS{p}N{suffix} S{p}N{suffix} 0 DC {lo}\n"
            out[p], out[f"{p}_N"] = f"S{p}{suffix}", f"S{p}N{suffix}"
        return out, s

    deck = _header(corner, files) + biasing
    # differential input step up at T, down at 2T
    deck += (f"VIN IN 0 PWL(0 {vdd - vsw} {T:.6g} {vdd - vsw} {T + ramp:.6g} {vdd} {2 * T:.6g} {vdd} "
             f"{2 * T + ramp:.6g} {vdd - vsw})\n")
    deck += (f"VINN INN 0 PWL(0 {vdd} {T:.6g} {vdd} {T + ramp:.6g} {vdd - vsw} {2 * T:.6g} {vdd - vsw} "
             f"{2 * T + ramp:.6g} {vdd})\n")
    deck += "BDIN DIN 0 V = v(IN) - v(INN)\n"
    # single stage with FO4, output sensed into the loads for their charge
    sn, s = side_nets("a")
    deck += s + "VSD VPWR VPD 0\n"
    deck += inst("A", name, dports, {**bias, **sn, "VPWR": "VPD", pin: "IN", f"{pin}_N": "INN", "Z": "AZ", "Z_N": "AZN"})
    deck += "VQL AZ AZL 0\n"
    for k in range(SIM.fanout):
        deck += inst(f"LA{k}", ln, lports, {**bias, "A": "AZL", "A_N": "AZN", "Z": f"la{k}", "Z_N": f"lan{k}"})
    deck += "BDA DA 0 V = v(AZ) - v(AZN)\n"
    # the same stage with FO4, its input driven by a library buffer that itself drives FO4 (the
    # stage and three more loads), as a gate in a chain of FO4 gates sees it
    deck += inst("DB", UNIT, bports, {**bias, "A": "IN", "A_N": "INN", "Z": "BI", "Z_N": "BIN"})
    for k in range(SIM.fanout - 1):
        deck += inst(f"LD{k}", ln, lports, {**bias, "A": "BI", "A_N": "BIN", "Z": f"ld{k}", "Z_N": f"ldn{k}"})
    sn, s = side_nets("b")
    deck += s + inst("B", name, dports, {**bias, **sn, pin: "BI", f"{pin}_N": "BIN", "Z": "BZ", "Z_N": "BZN"})
    for k in range(SIM.fanout):
        deck += inst(f"LB{k}", ln, lports, {**bias, "A": "BZ", "A_N": "BZN", "Z": f"lb{k}", "Z_N": f"lbn{k}"})
    deck += "BDBI DBI 0 V = v(BI) - v(BIN)\nBDB DB 0 V = v(BZ) - v(BZN)\n"
    # the driven copy again with the routed block's mean STSCL net capacitance on each net it drives
    deck += inst("RB", UNIT, bports, {**bias, "A": "IN", "A_N": "INN", "Z": "RI", "Z_N": "RIN"})
    for k in range(SIM.fanout - 1):
        deck += inst(f"LR{k}", ln, lports, {**bias, "A": "RI", "A_N": "RIN", "Z": f"lr{k}", "Z_N": f"lrn{k}"})
    sn, s = side_nets("r")
    deck += s + inst("R", name, dports, {**bias, **sn, pin: "RI", f"{pin}_N": "RIN", "Z": "RZ", "Z_N": "RZN"})
    for k in range(SIM.fanout):
        deck += inst(f"LS{k}", ln, lports, {**bias, "A": "RZ", "A_N": "RZN", "Z": f"ls{k}", "Z_N": f"lsn{k}"})
    deck += "".join(f"CR{x} {x} 0 {croute:.6g}\n" for x in ("RI", "RIN", "RZ", "RZN"))
    deck += "BDRI DRI 0 V = v(RI) - v(RIN)\nBDR DR 0 V = v(RZ) - v(RZN)\n"
    # chain of 8 stages, each also loaded by FO3
    prev = ("IN", "INN")
    for k in range(STAGES):
        sn, s = side_nets(f"c{k}")
        deck += s
        deck += inst(f"C{k}", name, dports, {**bias, **sn, pin: prev[0], f"{pin}_N": prev[1], "Z": f"CZ{k}", "Z_N": f"CZN{k}"})
        for j in range(CHAIN_FANOUT):
            deck += inst(f"CL{k}_{j}", ln, lports, {**bias, "A": f"CZ{k}", "A_N": f"CZN{k}", "Z": f"cl{k}_{j}", "Z_N": f"cln{k}_{j}"})
        prev = (f"CZ{k}", f"CZN{k}")
    deck += f"BDC DC 0 V = v({prev[0]}) - v({prev[1]})\n"
    h = f"{T / 400:.4g} {3 * T:.6g}"
    deck += f"""
.meas tran d_up TRIG v(DIN) VAL=0 RISE=1 TD={T * 0.5:.6g} TARG v(DA) VAL=0 CROSS=1 TD={T * 0.5:.6g}
.meas tran d_dn TRIG v(DIN) VAL=0 FALL=1 TD={T * 1.5:.6g} TARG v(DA) VAL=0 CROSS=1 TD={T * 1.5:.6g}
.meas tran b_up TRIG v(DBI) VAL=0 RISE=1 TD={T * 0.5:.6g} TARG v(DB) VAL=0 CROSS=1 TD={T * 0.5:.6g}
.meas tran b_dn TRIG v(DBI) VAL=0 FALL=1 TD={T * 1.5:.6g} TARG v(DB) VAL=0 CROSS=1 TD={T * 1.5:.6g}
.meas tran r_up TRIG v(DRI) VAL=0 RISE=1 TD={T * 0.5:.6g} TARG v(DR) VAL=0 CROSS=1 TD={T * 0.5:.6g}
.meas tran r_dn TRIG v(DRI) VAL=0 FALL=1 TD={T * 1.5:.6g} TARG v(DR) VAL=0 CROSS=1 TD={T * 1.5:.6g}
.meas tran sw_hi FIND v(DA) AT={T * 1.95:.6g}
.meas tran sw_lo FIND v(DA) AT={T * 2.95:.6g}
.meas tran ch_hi FIND v(DC) AT={T * 1.95:.6g}
.meas tran ch_lo FIND v(DC) AT={T * 2.95:.6g}
.meas tran qload INTEG i(VQL) FROM={T:.6g} TO={2 * T:.6g}
.meas tran icell FIND i(VSD) AT={T * 0.9:.6g}
.tran {h}
.end
"""
    vals = run_deck(deck, wd, wd / "log", "report")
    # gain at the crossing, in a deck of its own: one copy, its input swept about the common mode
    deck = _header(corner, files) + biasing
    sn, s = side_nets("g")
    deck += s + f"VG GIN 0 DC 0\nBGP GP 0 V = {vdd - vsw / 2} + v(GIN) / 2\nBGN GN 0 V = {vdd - vsw / 2} - v(GIN) / 2\n"
    deck += inst("G", name, dports, {**bias, **sn, pin: "GP", f"{pin}_N": "GN", "Z": "GZ", "Z_N": "GZN"})
    for k in range(SIM.fanout):
        deck += inst(f"LG{k}", ln, lports, {**bias, "A": "GZ", "A_N": "GZN", "Z": f"lg{k}", "Z_N": f"lgn{k}"})
    deck += f""".control
dc VG {-vsw} {vsw} {vsw / 40:.4g}
let vo = v(GZ) - v(GZN)
let g = abs(deriv(vo))
meas dc gain MAX g
quit
.endc
.end
"""
    vals.update(run_deck(deck, wd, wd / "log", "gain"))
    # the output capacitance split, in a deck of its own (char/stscl_cap.py)
    cap = stscl_cap.measure(name, corner, rc, (buf_rc, UNIT), bias_set, wd / "cap", wd / "log")
    cap_ok, cap_bad, cap_err = verdicts.stscl_cap_split(name, corner.name, cap["states"])
    cap.update(mean=stscl_cap.mean(cap["states"]), ok=cap_ok, failures=cap_bad, error=cap_err)
    c_out = out_cap(rc, "Z")
    c_load = abs(vals.get("qload", 0.0)) / vsw
    c_l = c_out + c_load
    tau = vsw / iss * c_l
    delays = [x for x in (vals.get("d_up"), vals.get("d_dn")) if x is not None]
    driven = [x for x in (vals.get("b_up"), vals.get("b_dn")) if x is not None]
    routed = [x for x in (vals.get("r_up"), vals.get("r_dn")) if x is not None]
    if n is None:
        n = slope_factor(corner, pair.w, pair.l, wd / "fit", wd / "log")["n"]
    swing_ok, swing, floor = verdicts.stscl_swing(name, corner.name, vsw, n * ut(corner.temp),
                                                  vals.get("sw_hi"), vals.get("sw_lo"))
    chain_ok, chain = verdicts.stscl_chain(name, corner.name, vsw, vals.get("ch_hi"), vals.get("ch_lo"))
    return {"cell": name, "corner": corner.name, "iss": iss, "vdd": vdd, "vsw": vsw, "swing": swing, "floor": floor,
            "swing_ok": swing_ok,
            "delay": sum(delays) / len(delays) if len(delays) == 2 else None,
            "delay_driven": sum(driven) / len(driven) if len(driven) == 2 else None,
            "delay_routed": sum(routed) / len(routed) if len(routed) == 2 else None, "c_route": croute,
            "tau": tau, "c_out": c_out,
            "c_load": c_load, "power": vdd * (vals.get("icell") or iss), "gain": vals.get("gain"),
            "chain_swing": chain, "chain_ok": chain_ok,
            "gain_ok": verdicts.stscl_gain(name, corner.name, vals.get("gain")), "cap": cap}


def pin_wiring(rc: Path, cell: str, pins: tuple[str, ...] = ("A", "A_N")) -> float:
    """The mean over pins of the capacitance the extraction's C elements put on an input pin's
    net: what a load's input adds over its schematic."""
    from ..verify.subckt import elements
    caps = elements(rc, cell).caps
    return sum(sum(v for a, b, v in caps if p in (a, b) and a != b) for p in pins) / len(pins)


def load_wiring(corner_name: str, build_dir: Path, wd: Path, shared_bias: dict | None = None,
                loads: Path | None = None) -> dict:
    """The library buffer (extracted) at FO4 in one run twice, each copy stepped by the same ideal
    differential input: once loaded by four copies of its schematic, once by four of `loads` (the
    extracted buffer unless given). The delay difference against its prediction, 4 C_wire x V_SW
    / I_SS, with C_wire the C elements the buffer's own extraction puts on its input pin
    (pin_wiring), is verdicts.stscl_load_wiring."""
    corner = next(c for c in corners("stscl") if c.name == corner_name)
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss
    unit = library.get(UNIT)
    buf_rc = cell_dir(UNIT, Path(build_dir)) / "ext_rc" / f"{UNIT}.spice"
    loads = Path(loads or buf_rc)
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    sch = schematic.write(unit, wd / "load.sch.spice", schematic.load_name(unit))
    sn = schematic.load_name(unit)
    # the copy's subckt renamed so that it and the DUT (the buffer itself) stand side by side
    ext = wd / "load.ext.spice"
    ext.write_text(re.sub(rf"^(\.subckt\s+){UNIT}(\s)", rf"\g<1>{UNIT}__load\g<2>", loads.read_text(), flags=re.M | re.I))
    bias_set = (_own_bias(shared_bias, Path(build_dir), wd / "bias") if shared_bias
                else bias_files(wd / "bias", Path(build_dir), wd / "log"))
    bports = subckt_ports(buf_rc, UNIT)
    deck = _header(corner, [buf_rc, sch, ext, bias_set["bias_rc"], bias_set["decap"][0]])
    deck += bias_sources(corner, bias_set["bias_rc"], bias_set["bias_name"], bias_set["decap"])
    T = SIM.stscl_settle_taus * vsw / iss * 10e-15 * 2
    ramp = T / 80
    deck += (f"VIN IN 0 PWL(0 {vdd - vsw} {T:.6g} {vdd - vsw} {T + ramp:.6g} {vdd} {2 * T:.6g} {vdd} "
             f"{2 * T + ramp:.6g} {vdd - vsw})\n")
    deck += (f"VINN INN 0 PWL(0 {vdd} {T:.6g} {vdd} {T + ramp:.6g} {vdd - vsw} {2 * T:.6g} {vdd - vsw} "
             f"{2 * T + ramp:.6g} {vdd})\nBDIN DIN 0 V = v(IN) - v(INN)\n")
    bias = {"VGND": "0", "VNB": "0", "VBN": "VBN", "VBP": "VBP", "VPWR": "VPWR"}
    for tag, name in (("S", sn), ("E", f"{UNIT}__load")):
        ports = subckt_ports(sch if tag == "S" else ext, name)
        deck += inst(f"D{tag}", UNIT, bports, {**bias, "A": "IN", "A_N": "INN", "Z": f"Z{tag}", "Z_N": f"ZN{tag}"})
        for k in range(SIM.fanout):
            deck += inst(f"L{tag}{k}", name, ports, {**bias, "A": f"Z{tag}", "A_N": f"ZN{tag}", "Z": f"l{tag}{k}",
                                                      "Z_N": f"ln{tag}{k}"})
        deck += f"BD{tag} D{tag} 0 V = v(Z{tag}) - v(ZN{tag})\n"
    deck += "".join(f".meas tran {tag.lower()}_{e} TRIG v(DIN) VAL=0 {d}=1 TD={T * td:.6g} TARG v(D{tag}) VAL=0 CROSS=1 "
                    f"TD={T * td:.6g}\n" for tag in "SE" for e, d, td in (("up", "RISE", 0.5), ("dn", "FALL", 1.5)))
    deck += f".tran {T / 400:.4g} {3 * T:.6g}\n.end\n"
    vals = run_deck(deck, wd, wd / "log", "load_wiring")
    mean = {tag: [vals.get(f"{tag}_up"), vals.get(f"{tag}_dn")] for tag in "se"}
    c_wire = pin_wiring(buf_rc, UNIT)
    return {"corner": corner.name, "vsw": vsw, "iss": iss, "c_wire": c_wire, "fanout": SIM.fanout,
            "schematic": mean["s"], "extracted": mean["e"]}


def _timed(*job) -> tuple[dict, float]:
    t0 = time.time()
    return bench(*job), time.time() - t0


def run(out: Path = Path("reports"), build_dir: Path = BUILD, progress=print, command: str = "make stscl-report") -> Path:
    """Every gate at every STSCL corner (the report is of the whole library: no subset), one job
    per gate and corner over the cores this process may use."""
    names = gates()
    jobs = [(n, c.name) for n in names for c in corners("stscl")]
    res = {}
    routing = route_c.read()
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        bias, n = prepare(build_dir, ex)
        futs = {ex.submit(_timed, cell, corner, str(build_dir), bias, n[corner], routing["mean_f"]): (cell, corner)
                for cell, corner in jobs}
        wiring = ex.submit(load_wiring, TYPICAL["stscl"], build_dir, _shared(build_dir) / "load_wiring", bias)
        for i, f in enumerate(as_completed(futs), 1):
            res[futs[f]], secs = f.result()
            progress(f"stscl-report: [{i}/{len(jobs)}] {' '.join(futs[f])} {secs:.1f} s")
    res = [res[j] for j in jobs]
    for r in res:
        r["what"] = f"{r['cell']}@{r['corner']}"
        r["ok"] = bool(r["swing_ok"] and r["chain_ok"] and r["gain_ok"])
    L = ["# STSCL cells on their extracted netlists", "",
         f"Supply {STSCL_VDD} V, target swing V_SW = {STSCL_VSW} V, tail currents 10 nA and 50 nA, tt 25 C "
         "and ss 100 C. Bias from the library's replica-bias cell, extracted, with I_REF = I_SS into VBN "
         "and VREF = VDD - V_SW, and a decap cell on VBN/VBP.", "",
         "Swing: differential output of one stage with FO4 of the library buffer, settled; floor "
         f"{SIM.stscl_floor_nut:g} n U_T "
         "with n of the pair fitted at the corner. Step delay: the differential input a ramp of T/80 "
         "(T = 20 x (V_SW / I_SS) x 10 fF x 2), its zero crossing to the differential output's, mean of "
         "both edges. Driven delay: the same stage with FO4, its input from a library buffer (acscl_scl__buf_1, "
         "extracted) that the step drives and that drives three more buffer loads besides the stage, the "
         "buffer's output zero crossing to the stage's, mean of both edges: what a gate in a chain of FO4 "
         "gates sees. Every load and the driver is the library buffer's extracted R+C netlist (its input "
         "wiring with it). Routed delay: the driven delay again with "
         f"{routing['mean_f'] * 1e15:.3f} fF to ground on each net the buffer and the stage drive, the mean "
         f"routing capacitance of the {routing['nets']} STSCL nets of the routed block ({route_c.NAME}: "
         f"{routing['made_by'].rstrip('.')}). The FO4 delay figure of the specification reads the driven "
         "delay; the PDP figures read the step delay. tau = (V_SW / I_SS) C_L with C_L the "
         "output net's extracted capacitance (wiring, diffusion and the load's nwell island, which Magic's "
         "extraction includes: its area capacitance to substrate) plus the FO4 loads' input charge / V_SW "
         "from the same run; reported beside the delay, not a pass mark. Gain: largest "
         "|d(dV_out)/d(dV_in)| of a DC sweep about the crossing. Chain: 8 stages each loaded by FO3 "
         f"copies; the last one must show {SIM.stscl_min_swing:g} V_SW of the right alternation.", "",
         "Each gate is measured through its first input (A, A0 or A1) in its first sensitizing state (the "
         "other inputs at the lowest binary values that let it through), the same pin and state in every row "
         "and corner, so rows compare like with like: the swing, gain and chain are set by the pair, the "
         "tail and the loads, which every state shares, while the delay moves with the pin and the state "
         "(the stack above the switching pair). The Liberty files time every input in every state and hold "
         "the slowest; the delay, delay/tau and the PDP figures read from this report are the first "
         "state's, not the slowest.", "",
         "| cell | corner | swing mV | floor mV | step delay ns | driven delay ns | routed delay ns | tau ns | step delay/tau | "
         "C_L fF | power nW | gain | chain mV | ok |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        ok = r["swing_ok"] and r["chain_ok"] and r["gain_ok"]
        dl = "-" if r["delay"] is None else f"{r['delay'] * 1e9:.1f}"
        ratio = "-" if r["delay"] is None else f"{r['delay'] / r['tau']:.2f}"
        dd = "-" if r["delay_driven"] is None else f"{r['delay_driven'] * 1e9:.1f}"
        dr = "-" if r["delay_routed"] is None else f"{r['delay_routed'] * 1e9:.1f}"
        L.append(f"| {r['cell']} | {r['corner']} | {r['swing'] * 1e3:.0f} | {r['floor'] * 1e3:.0f} | {dl} | {dd} | {dr} | "
                 f"{r['tau'] * 1e9:.1f} | {ratio} | {(r['c_out'] + r['c_load']) * 1e15:.2f} | "
                 f"{r['power'] * 1e9:.2f} | {r['gain'] or 0:.2f} | {r['chain_swing'] * 1e3:.0f} | {'yes' if ok else 'NO'} |")
    bad = [f"{r['cell']}@{r['corner']}" for r in res if not (r["swing_ok"] and r["chain_ok"] and r["gain_ok"])]
    L += ["", f"{len(res) - len(bad)} of {len(res)} cell-corners pass" + (": not " + ", ".join(bad) if bad else "."), ""]
    wiring = wiring.result()
    w_ok, w_ratio = verdicts.stscl_load_wiring(UNIT, wiring["corner"], wiring["schematic"], wiring["extracted"],
                                               wiring["c_wire"], wiring["vsw"], wiring["iss"], wiring["fanout"])
    wiring.update(ok=w_ok, ratio=w_ratio)
    ns = lambda v: sum(v) / 2 * 1e9
    L += ["## Extracted loads against schematic loads", "",
          f"{UNIT} at {wiring['corner']}, FO4, stepped as above, in one run twice: loaded by its schematic and by its "
          f"extraction. Step delay {ns(wiring['schematic']):.1f} ns with schematic loads, {ns(wiring['extracted']):.1f} ns "
          f"with extracted ones; the {wiring['fanout']} loads' input wiring, C_wire = {wiring['c_wire'] * 1e15:.3f} fF "
          f"per pin (the C elements on A and A_N of the buffer's extraction), predicts {wiring['fanout']} x C_wire "
          f"x V_SW / I_SS = {wiring['fanout'] * wiring['c_wire'] * wiring['vsw'] / wiring['iss'] * 1e9:.1f} ns "
          f"added; measured {w_ratio:.2f} x that (pass within {SIM.load_wiring_tol:.0%}: "
          f"{'yes' if w_ok else 'NO'}; verdicts.stscl_load_wiring).", ""]
    L += _cap_table(res)
    unit_json = out / "sizing" / "unit.json"
    if not unit_json.exists():
        raise FileNotFoundError(f"stscl-report: {unit_json} missing: `make size-unit` writes it (the least V_SW "
                                "that yields, for the FO4 delay against tau)")
    summary = json.loads(unit_json.read_text())
    for row in [r for r in brief.load() if r.measure == "stscl_delay"]:
        L += tau_section(res, row, summary, "reports/sizing/unit.md")
    L += _flow_results(build_dir) + [made_by(command), ""]
    out.mkdir(parents=True, exist_ok=True)
    p = out / "stscl_cells.md"
    twin(p, spec_hash(), {"entries": res, "load_wiring": wiring})
    p.write_text("\n".join(L))
    return p


CAP_LABELS = {"fanout": "fanout pair gates", "island": "island junction", "drains": "own pair drains",
              "wiring": "wiring"}


def _cap_table(res: list[dict]) -> list[str]:
    """The output capacitance split (stscl_cap.py) per cell and corner, in fF, averaged over the
    two output states, with the old C_L column beside its total."""
    ff = 1e15
    old = [r["c_out"] + r["c_load"] for r in res]
    tot = [r["cap"]["mean"]["total"] for r in res]
    miss = [r["cap"]["mean"]["parts"]["island"] + r["cap"]["mean"]["parts"]["drains"] + r["cap"]["mean"]["rest"]
            for r in res]
    ratio = [t / o for t, o in zip(tot, old)]
    short = [m / t for m, t in zip(miss, tot)]
    fanout = [r["cap"]["mean"]["parts"]["fanout"] / r["c_load"] for r in res]
    wiring = [r["cap"]["mean"]["parts"]["wiring"] / r["c_out"] for r in res]
    L = ["## Output capacitance at FO4, split", "",
         "C(Z) measured small-signal on the extracted R+C netlist with its FO4 of library buffers "
         "(extracted), in a deck of its own (acscl/char/stscl_cap.py): Z held at its DC level (a free copy's, in the same state) by a "
         "voltage source that carries 1 V of AC, C = Im(Y) / "
         f"omega of the current Y the circuit draws from it, at {SIM.cap_freq:g} Hz, the inputs held static, in three states: the measured pin high, at the "
         "crossing (its two inputs at VDD - V_SW / 2) and low, the other inputs in the first sensitizing "
         "state. The large-signal C_L spans the swing, so each figure is the mean over it by Simpson's rule "
         f"(weights {', '.join(f'{w:g}' for w in SIM.cap_weights)}): at the crossing the fanout loads have "
         "gain and their pairs' gate-drain capacitance counts with it (Miller), which the two output states "
         "alone leave out (the column \"ends\" is the total averaged over those two alone). VBN and VBP: ideal sources at the extracted replica-bias "
         "cell's DC outputs (solved in the same run, I_REF = I_SS, VREF = VDD - V_SW), an AC ground, as the "
         "decap holds VBP through a transient edge (with the bias cell in the loop, the load's "
         "transconductance acting through its coupling to VBP made the measured C move with frequency: "
         "acscl/char/stscl_cap.py). Each part is measured, not inferred: a copy of "
         "the circuit without it (its own edited copy of the extracted subckt), part = total - that copy: "
         "**fanout pair gates**, the four loads removed; **island junction**, the load PMOS's "
         "junction between its VPWR-side diffusion and its nwell island (the drain-tied bulk, node Z), its "
         "area and perimeter zeroed; **own pair drains**, the cell's NMOS diffusions on Z (junctions to VNB), "
         "zeroed; **wiring**, every C element Magic's extraction puts on Z's nodes, zeroed (it includes the "
         "island's area capacitance to substrate, which Magic extracts as a C element: the model library has "
         "no nwell diode). **rest**: all four taken out at once, what the device models hold besides "
         "(the overlap and intrinsic capacitances of the pair and the load). Pass: in each state the parts "
         f"plus the rest within {SIM.cap_split_tol:.1%} of the total (verdicts.stscl_cap_split, "
         "SIM.cap_split_tol: a part left out moves the sum by at least its own size, and every part here "
         "is larger than that), and the total at "
         f"{SIM.cap_freq_ratio:g} x the frequency within {SIM.cap_freq_tol:.1%} of it (no slower node "
         "in the measurement). Z is held so that a copy without a part sits at the same operating point: "
         "zeroing the island junction, forward-biased by up to V_SW through the drain-bulk tie, also takes "
         "away its DC current, which at ss 100 C and 10 nA is a noticeable part of the load's; with Z left "
         "free, the parts missed the total by 2.2-3.0% there. Columns: the parts and the rest averaged over the swing; the "
         "closure is the worst state's |parts + rest - total| / total, the change at the higher frequency "
         "the worst state's; old C_L is the C_L column above.", "",
         f"The old C_L column (C elements on Z plus the loads' input charge / V_SW) misses the island "
         f"junction, the own pair drains and the rest: together {min(short):.0%}-{max(short):.0%} of the new "
         f"total, {min(m * ff for m in miss):.2f}-{max(m * ff for m in miss):.2f} fF. The new total is "
         f"{min(ratio):.2f}-{max(ratio):.2f} x the old C_L. Its two shared terms agree roughly: the "
         f"small-signal fanout part is {min(fanout):.2f}-{max(fanout):.2f} x the large-signal load charge / V_SW, "
         f"and the wiring part {min(wiring):.2f}-{max(wiring):.2f} x the C elements the old column sums "
         "(those between Z and a node other than Z's own).", "",
         "| cell | corner | " + " | ".join(f"{CAP_LABELS[p]} fF" for p in SIM.cap_parts) +
         f" | rest fF | parts + rest fF | total fF | ends fF | closure | total at {SIM.cap_freq_ratio:g} x f | "
         "old C_L fF | total / old C_L | ok |",
         "|---|---|" + "---|" * (len(SIM.cap_parts) + 9)]
    for r, o in zip(res, old):
        c, m = r["cap"], r["cap"]["mean"]
        moved = max(abs(st["total_hf"] / st["total"] - 1) for st in c["states"].values())
        got = sum(m["parts"].values()) + m["rest"]
        L.append(f"| {r['cell']} | {r['corner']} | " + " | ".join(f"{m['parts'][p] * ff:.3f}" for p in SIM.cap_parts)
                 + f" | {m['rest'] * ff:.3f} | {got * ff:.3f} | {m['total'] * ff:.3f} | {m['ends'] * ff:.3f} | "
                 f"{c['error']:.2%} | "
                 f"{moved:.3%} | {o * ff:.2f} | {m['total'] / o:.2f} | {'yes' if c['ok'] else 'NO'} |")
    bad = [f"{r['cell']}@{r['corner']}" for r in res if not r["cap"]["ok"]]
    L += ["", f"{len(res) - len(bad)} of {len(res)} splits add up" + (": not " + ", ".join(bad) if bad else "."), ""]
    return L


def tau_section(res: list[dict], row, summary: dict, source: str) -> list[str]:
    """Why the FO4 delay row of the specification (row: its cell, corner and max in ns) is met or
    not, from tau = V_SW C_L / I_SS: C_L the split's total at that cell and corner, k the measured
    driven delay over that tau, the C_L the row's max asks at the unit's V_SW and at the least V_SW
    that met the yield in the unit loop (summary: reports/sizing/unit.json, least_yielding_vsw), and
    the delay with the fanout's pair gates alone at that V_SW and at the swing floor 4 n U_T (the
    least any swing may be: the floor of the figure with this fanout)."""
    from ..size.unit import least_yielding_vsw
    cell, corner, limit = row.get("cell"), row.get("corner"), row.get("max")
    e = next((r for r in res if r["cell"] == cell and r["corner"] == corner), None)
    if e is None or e.get("delay_driven") is None:
        raise ValueError(f"stscl-report: {cell} at {corner}: no driven delay for the row {row.id}")
    c = next(x for x in corners("stscl") if x.name == corner)
    vsw, iss, ff, ns = c.vsw, c.iss, 1e15, 1e9
    cl, cf = e["cap"]["mean"]["total"], e["cap"]["mean"]["parts"]["fanout"]
    tau = vsw * cl / iss
    k = e["delay_driven"] / tau
    need_tau = limit / ns / k
    least, lower = least_yielding_vsw(summary)
    L = [f"## The FO4 delay against tau ({row.id})", "",
         f"The row asks {cell} at {corner} for an FO4 delay, driven, of at most {limit:g} ns; measured "
         f"{e['delay_driven'] * ns:.1f} ns. With C_L the split's total ({cl * ff:.2f} fF: fanout pair gates "
         f"{cf * ff:.2f}, the rest of the cell and its wiring {(cl - cf) * ff:.2f}), tau = V_SW C_L / I_SS = "
         f"{vsw:g} V x {cl * ff:.2f} fF / {iss * 1e9:g} nA = {tau * ns:.1f} ns, and the driven delay is "
         f"k = {k:.2f} tau. At that k the row needs tau <= {need_tau * ns:.1f} ns, so V_SW C_L <= "
         f"{need_tau * iss * ff:.2f} fC (I_SS tau):", ""]
    rows = [("the unit's V_SW", vsw)]
    if least is not None and abs(least - vsw) > 1e-9:
        rows.append(("the least V_SW that met the yield in the unit loop", least))
    rows.append(("the swing floor 4 n U_T here (no swing may be less)", e["floor"]))
    L += ["| V_SW | which | C_L the row allows fF | delay with the fanout's pair gates alone ns | delay with today's C_L ns |",
          "|---|---|---|---|---|"]
    for what, v in rows:
        L.append(f"| {v * 1e3:.0f} mV | {what} | {need_tau * iss / v * ff:.2f} | {k * v * cf / iss * ns:.1f} | "
                 f"{k * v * cl / iss * ns:.1f} |")
    L.append("")
    src = f"the unit loop ({source}, {summary['made_by']})"
    if least is None:
        L.append(f"No candidate of {src} met the yield, so no V_SW below the unit's is known to yield.")
    else:
        L.append(f"The least V_SW that met the yield in {src}: {least * 1e3:.0f} mV" +
                 ("; below it the greatest 3-sigma margin less its error reached: " +
                  ", ".join(f"{m:.2f} at {v * 1e3:.0f} mV" for v, m in lower.items()) if lower else "") + ".")
    fan_floor = k * e["floor"] * cf / iss * ns
    fan_least = k * (least or vsw) * cf / iss * ns
    if e["delay_driven"] * ns <= limit:
        verdict = "The row is met."
    elif fan_floor > limit:
        verdict = (f"The row is not met, and cannot be with this fanout: its pair gates alone give {fan_floor:.1f} ns "
                   "even at the swing floor.")
    else:
        verdict = (f"The row is not met: the fanout's pair gates alone give {fan_least:.1f} ns at the least V_SW "
                   f"that yields, and {fan_floor:.1f} ns only at the swing floor, where no unit of the loop yields; "
                   "the figure asks for a smaller fanout capacitance (a smaller pair, which the pair loop trades "
                   "against its offset) or a larger I_SS.")
    L += ["", verdict, ""]
    return L


def _flow_results(build_dir: Path) -> list[str]:
    """The converters' logic checks and the replica bias's DC test, as the cell flow ran them."""
    L = ["## Converters (extracted R+C, every input vector, FO4 loads, replica bias in the loop)", "",
         f"CMOS-side pins must pass {SIM.cmos_levels[0]:.0%} / {SIM.cmos_levels[1]:.0%} of VDD, STSCL-side outputs "
         f"{SIM.stscl_min_swing:g} V_SW of the right sign.", "",
         "| cell | corner | pass | worst margin |", "|---|---|---|---|"]
    rows = []
    for c in library.CELLS.values():
        f = cell_dir(c.name, Path(build_dir)) / "sim.json"
        if c.style != "stscl" or not f.exists() or not (c.single or c.kind == "bias"):
            continue
        for corner, v in json.loads(f.read_text()).items():
            if corner != "seconds":
                rows.append((c, corner, v))
    L += [f"| {c.name} | {k} | {'yes' if v['pass'] else 'NO'} | {v['margin']} |" for c, k, v in rows if c.kind == "logic"]
    L += ["", "## Replica bias (DC, the bias cell extracted, a library buffer biased by it)", "",
          f"Pass: the buffer's tail within {SIM.bias_current_tol:.0%} of I_REF and its swing within "
          f"{SIM.bias_swing_tol:.0%} of V_SW.", "",
          "| corner | VBN V | VBP V | I_tail / I_REF | swing / V_SW | pass |", "|---|---|---|---|---|---|"]
    for c, k, v in rows:
        if c.kind == "bias":
            d = v["detail"][0]
            L.append(f"| {k} | {d['VBN']:.3f} | {d['VBP']:.3f} | {d['I_tail/I_SS']:.4f} | {d['swing/V_SW']:.3f} | "
                     f"{'yes' if v['pass'] else 'NO'} |")
    return L + [""]
