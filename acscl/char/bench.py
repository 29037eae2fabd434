"""Timing, energy, input capacitance and leakage of a CMOS cell from one ngspice run per corner.

Every (input pin, fanout) pair gets its own copy of the bench in the same netlist, so one model
load serves them all: a driver inverter shapes the input edge, the pin's other inputs hold values
that let it through (found from the spec's switch-level function), the output drives `fanout`
load inverters. Leakage comes from further copies held in each input state."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from ..logic import evaluate
from ..verilog import logical_inputs
from ..spec import CellSpec
from ..tech import SIM
from ..corners import Corner
from ..verify.sim import _header, inst, run_deck, subckt_ports


@dataclass
class Cell:
    """A netlist to measure: its subckt name, file, and the spec whose function it computes."""
    name: str
    netlist: Path
    spec: CellSpec


def sensitizing_states(spec: CellSpec, pin: str) -> list[dict[str, int]]:
    """Every set of values of the other (logical) inputs that lets `pin` through to the output,
    in binary order of the others."""
    others = [p for p in logical_inputs(spec) if p != pin]
    out, res = spec.outputs[0], []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if evaluate(spec, {**v, pin: 0})[out] != evaluate(spec, {**v, pin: 1})[out]:
            res.append(v)
    return res


def sensitizing(spec: CellSpec, pin: str) -> dict[str, int] | None:
    """The first of sensitizing_states (None: the pin never reaches the output)."""
    states = sensitizing_states(spec, pin)
    return states[0] if states else None


def measure(cell: Cell, corner: Corner, driver: Cell, load: Cell, fanouts: list[int], cwd: Path,
            log: Path) -> dict:
    """{'arcs': {(pin, fo): {...}}, 'leakage': W averaged over input states}. Each pin is timed
    in every sensitizing state (a copy per state and fanout); per output edge the arc keeps the
    slowest state's delay, with that edge's slew and energy and the state itself (state_LH,
    state_HL), as the Liberty tables hold it; the pin's capacitance per input edge is the largest
    over the states."""
    spec = cell.spec
    vdd = corner.vdd
    T = SIM.cmos_settle[corner.name] * 2
    ramp = SIM.cmos_slew[corner.name] / 0.8
    out = spec.outputs[0]
    dports = subckt_ports(cell.netlist, cell.name)
    drv_ports = subckt_ports(driver.netlist, driver.name)
    ld_ports = subckt_ports(load.netlist, load.name)
    supply = {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0"}
    deck = _header(corner, [cell.netlist, driver.netlist, load.netlist] if driver.netlist != load.netlist
                   else [cell.netlist, driver.netlist])
    deck += f"VDD VPWR 0 DC {vdd}\n"
    # driver input: high at t1 (cell input falls), low at 2T (cell input rises)
    deck += f"VDRV DIN 0 PWL(0 0 {T:.6g} 0 {T + ramp:.6g} {vdd} {2 * T:.6g} {vdd} {2 * T + ramp:.6g} 0)\n"
    meas = []
    k = 0
    arcs = {}
    for pin, side, fo in [(p, v, fo) for p in spec.inputs for v in sensitizing_states(spec, p) for fo in fanouts]:
        y_when_high = evaluate(spec, {**side, pin: 1})[out]
        k += 1
        nets = dict(supply)
        nets.update({p: ("VPWR" if v else "0") for p, v in side.items()})
        nets[pin] = f"IN{k}"
        nets[out] = f"Y{k}"
        nets["VPWR"] = f"VS{k}"
        deck += f"VSD{k} VPWR VS{k} 0\nVSI{k} DRV{k} IN{k} 0\n"
        deck += inst(f"D{k}", driver.name, drv_ports, {**supply, "A": "DIN", "Y": f"DRV{k}"})
        deck += inst(f"U{k}", cell.name, dports, nets)
        for j in range(fo):
            deck += inst(f"L{k}_{j}", load.name, ld_ports, {**supply, "A": f"Y{k}", "Y": f"Z{k}_{j}"})
        h, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
        # edge 1: cell input falls after T; edge 2: it rises after 2T
        for e, td, in_dir in ((1, T, "FALL"), (2, 2 * T, "RISE")):
            y_rises = (y_when_high == "1") == (in_dir == "RISE")
            a, b = (lo, hi) if y_rises else (hi, lo)
            yd = "RISE" if y_rises else "FALL"
            meas += [
                f".meas tran d{k}_{e} TRIG v(IN{k}) VAL={h} {in_dir}=1 TD={td:.6g} TARG v(Y{k}) VAL={h} {yd}=1 TD={td:.6g}",
                f".meas tran s{k}_{e} TRIG v(Y{k}) VAL={a} {yd}=1 TD={td:.6g} TARG v(Y{k}) VAL={b} {yd}=1 TD={td:.6g}",
                f".meas tran q{k}_{e} INTEG i(VSD{k}) FROM={td:.6g} TO={td + T:.6g}",
                f".meas tran c{k}_{e} INTEG i(VSI{k}) FROM={td:.6g} TO={td + T:.6g}",
            ]
        arcs.setdefault((pin, fo), []).append({"k": k, "out_rises_on_input_rise": y_when_high == "1", "side": side})
    # leakage: one copy per input state
    states = list(itertools.product((0, 1), repeat=len(spec.inputs)))
    for n, bits in enumerate(states):
        nets = dict(supply, **{p: ("VPWR" if b else "0") for p, b in zip(spec.inputs, bits)})
        nets["VPWR"] = f"VL{n}"
        nets[out] = f"YL{n}"
        deck += f"VSL{n} VPWR VL{n} 0\n" + inst(f"LK{n}", cell.name, dports, nets)
        meas.append(f".meas tran l{n} FIND i(VSL{n}) AT={T / 2:.6g}")
    deck += "\n".join(meas) + f"\n.tran {T / 400:.4g} {3 * T:.6g}\n.end\n"
    vals = run_deck(deck, cwd, log, f"char_{cell.name}_{corner.name}")
    res = {}
    for (pin, fo), copies in arcs.items():
        r, cins = {}, {}
        for a in copies:
            k = a["k"]
            for e, in_dir in ((1, "fall"), (2, "rise")):
                out_dir = "rise" if a["out_rises_on_input_rise"] == (in_dir == "rise") else "fall"
                tp = f"tp_{'LH' if out_dir == 'rise' else 'HL'}"
                d = vals.get(f"d{k}_{e}")
                # a state that gave no delay is taken as the slowest: the arc reads as missing
                if tp not in r or d is None or (r[tp] is not None and d > r[tp]):
                    q = vals.get(f"q{k}_{e}")
                    r.update({tp: d, f"slew_{out_dir}": vals.get(f"s{k}_{e}"),
                              f"energy_out_{out_dir}": None if q is None else q * vdd,
                              f"state_{tp[3:]}": "&".join(p if v else f"!{p}" for p, v in a["side"].items())})
                c = vals.get(f"c{k}_{e}")
                cins.setdefault(in_dir, []).append(None if c is None else abs(c) / vdd)
        for in_dir, cs in cins.items():
            r[f"cin_{in_dir}"] = None if None in cs else max(cs)
        res[(pin, fo)] = {**r, "states": len(copies)}
    leaks = [vals.get(f"l{n}") for n in range(len(states))]
    leak = None if any(x is None for x in leaks) else sum(leaks) / len(leaks) * vdd
    return {"arcs": res, "leakage_w": leak}
