"""An STSCL gate's output capacitance at FO4, split into its parts (reports/stscl_cells.md).

C(Z) is measured small-signal: Z held at its DC level by a voltage source of its own that also
carries 1 V of AC, C = Im(Y) / omega with Y the current the circuit draws from it, at
SIM.cap_freq and at SIM.cap_freq_ratio times it, with the inputs held static in the states of
SIM.cap_states (the switching pin high, at the crossing, low; the other inputs at the pin's first
sensitizing state), and averaged over the swing with SIM.cap_weights.

VBN and VBP are ideal sources at the DC outputs of the extracted replica-bias cell, solved in the
same run. With the bias cell itself in the loop, an AC current into Z moved VBP through the load's
coupling to it and the load's transconductance turned that into a capacitance that depends on
frequency: buf_1 at tt 10 nA, output low, 15.2 fF at 1 kHz and 12.3 fF at 10 kHz (against 7.88 fF
at both with ideal sources; run with this module's deck before the change). With ideal sources
buf_1's totals stay within 0.02% from 100 Hz to 10 kHz at tt 10 nA, tt 50 nA and ss 100 C 10 nA,
and move by up to 1.3% from 100 kHz to 1 MHz (the output node's own pole).
Each part is measured on a copy of the circuit with that part taken out, never as the total less
the others:

- fanout: the four fanout loads' pair gates (the loads removed);
- island: the load PMOS's junction between its VPWR-side diffusion and its nwell island, which
  is the drain-tied bulk, i.e. node Z (its ad/pd or as/ps zeroed);
- drains: the cell's own NMOS diffusions on Z, junctions to VNB (their ad/pd or as/ps zeroed);
- wiring: the C elements Magic's extraction puts on Z's nodes (wiring, and the island's area
  capacitance to substrate, which Magic extracts as a C element on Z) (zeroed);
- rest: all four taken out at once: what the device models hold besides (overlap and intrinsic
  gate capacitances of the pair and the load).

Part = total - (copy without it); parts + rest must give the total (verdicts.stscl_cap_split).
Z is held, not left free, so that a copy without a part sits at the same operating point: with an
AC current into a free Z, zeroing the island junction also took away its DC current, which at ss
100 C and 10 nA (the junction forward-biased by up to V_SW through the drain-bulk tie) is a
noticeable part of the load's, and the parts then missed the total by 2.2-3.0% at all 11 gates
there (0.03% or less at tt); with Z held they add up within 0.001% at buf_1's tt and ss 10 nA.
The level held is that of a free copy of the total in the same state.
Every copy has its own edited copy of the extracted subckt (cap_variant) and its own AC source;
one ngspice run holds them all, and its .control block turns on one source per AC analysis."""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells as library
from ..tech import SIM
from ..corners import Corner
from ..verify.sim import _header, bias_sources, inst, measures, ngspice, subckt_ports
from ..verify.subckt import logical_lines, node_net
from ..verify.tools import ToolError
from .bench import sensitizing

# what each copy leaves out (the parts it has no more): the total keeps everything
VARIANTS = {"total": (), **{p: (p,) for p in SIM.cap_parts}, "rest": tuple(SIM.cap_parts)}
_AREA = {"d": ("ad", "pd"), "s": ("as", "ps")}


def _zero(line: str, keys: tuple[str, ...]) -> str:
    for k in keys:
        line, n = re.subn(rf"(\s{k}\s*=\s*)('[^']*'|\S+)", r"\g<1>0", line, flags=re.I)
        if n != 1:
            raise ToolError(f"netlist: device line has no single {k}=: {line}")
    return line


def cap_variant(text: str, cell: str, net: str, drop: tuple[str, ...], name: str) -> str:
    """The .subckt `cell` of an extracted netlist renamed `name`, with what `drop` names taken off
    net `net` (any of "island", "drains", "wiring"; "fanout" is not in the netlist):
    island: each PMOS whose bulk is on net, the area and perimeter of its terminals off the net;
    drains: each NMOS terminal on net, its area and perimeter; wiring: each C element with a node
    on net, its value. Everything else, and every other block of the file, as it was."""
    unknown = set(drop) - {"island", "drains", "wiring", "fanout"}
    if unknown:
        raise ValueError(f"cap_variant: no part {sorted(unknown)}")
    out, inside, found = [], False, False
    for line in logical_lines(text):
        t = line.split()
        if t[:1] and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside, found = True, True
            line = " ".join([t[0], name, *t[2:]])
        elif t[:1] and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0][:1].upper() == "X" and len(t) > 5 and "fet" in t[5]:
            nodes = dict(zip("dgsb", (node_net(x) for x in t[1:5])))
            keys: tuple[str, ...] = ()
            if "drains" in drop and "nfet" in t[5]:
                keys += tuple(k for term in "ds" if nodes[term] == net for k in _AREA[term])
            if "island" in drop and "pfet" in t[5] and nodes["b"] == net:
                keys += tuple(k for term in "ds" if nodes[term] != net for k in _AREA[term])
            line = _zero(line, keys)
        elif inside and t and t[0][:1].upper() == "C" and len(t) >= 4 and "wiring" in drop:
            if net in (node_net(t[1]), node_net(t[2])):
                line = " ".join([*t[:3], "0", *t[4:]])
        out.append(line)
    if not found:
        raise ToolError(f"netlist: no .subckt {cell}")
    return "\n".join(out) + "\n"


def _levels(vdd: float, vsw: float, bit) -> tuple[float, float]:
    """An input's (true, complement) levels: a side input's bit, or the measured pin's state."""
    if bit == "mid":
        return (vdd - vsw / 2, vdd - vsw / 2)
    return (vdd, vdd - vsw) if bit in (1, "hi") else (vdd - vsw, vdd)


def deck(name: str, corner: Corner, rc: Path, load: tuple[Path, str], bias: dict, wd: Path) -> tuple[str, list[tuple]]:
    """The deck: per state (pin high, pin low) and variant a copy of the gate (its own edited
    netlist, written into wd) with FO4 of the load (the library buffer's extracted netlist: file, name)
    unless the variant drops the fanout, and a voltage source on its Z at AC 0; per state a free
    copy of the total besides. The extracted replica-bias cell (bias: bias_files()) sets VBN and
    VBP in an operating point; ideal sources at those voltages bias every copy, and each state's
    sources hold Z at its free copy's level. The .control block then turns one AC source on per
    analysis. Returns the deck and its copies as (state, variant, measure name)."""
    spec = library.get(name)
    vdd, vsw = corner.vdd, corner.vsw
    load_sch, ln = load
    lports = subckt_ports(load_sch, ln)
    dports = subckt_ports(rc, name)
    text = Path(rc).read_text()
    files = [load_sch, bias["bias_rc"], bias["decap"][0]]
    for v, drop in VARIANTS.items():
        f = Path(wd) / f"{name}__{v}.spice"
        f.write_text(cap_variant(text, name, "Z", drop, f"{name}__{v}"))
        files.append(f)
    pin = [p for p in spec.inputs if not p.endswith("_N")][0]
    side = sensitizing(spec, pin)
    # the copies' VBN and VBP: ideal sources, set by the .control block to the bias cell's DC
    # output (an AC ground: a kHz current into Z must not move the row's bias through its coupling
    # to VBP; in a transient edge the decap holds it)
    rails = {"VGND": "0", "VNB": "0", "VBN": "VBNX", "VBP": "VBPX", "VPWR": "VPWR"}
    s = _header(corner, files) + bias_sources(corner, bias["bias_rc"], bias["bias_name"], bias["decap"])
    s += "VBNX VBNX 0 DC 0\nVBPX VBPX 0 DC 0\n"
    copies = []
    for state in SIM.cap_states:
        ins = {}
        for p, b in {**side, pin: state}.items():
            hi, lo = _levels(vdd, vsw, b)
            s += f"VS{p}{state} S{p}{state} 0 DC {hi}\nVS{p}N{state} S{p}N{state} 0 DC {lo}\n"
            ins[p], ins[f"{p}_N"] = f"S{p}{state}", f"S{p}N{state}"
        for v, drop in VARIANTS.items():
            k = f"{state}_{v}"
            s += inst(f"D{k}", f"{name}__{v}", dports, {**rails, **ins, "Z": f"Z{k}", "Z_N": f"ZN{k}"})
            if "fanout" not in drop:
                for j in range(SIM.fanout):
                    s += inst(f"L{k}_{j}", ln, lports, {**rails, "A": f"Z{k}", "A_N": f"ZN{k}", "Z": f"lz{k}_{j}",
                                                       "Z_N": f"lzn{k}_{j}"})
            # Z held at the free copy's DC level: a part taken out (a junction that conducts at
            # ss 100 C) then moves no node, and only its capacitance leaves Im(Y)
            s += f"VAC{k} Z{k} 0 DC 0 AC 0\n"
            copies.append((state, v, f"c{k}"))
        # the free copy of this state: everything in, Z left to settle, for the level the others hold
        s += inst(f"P{state}", f"{name}__total", dports, {**rails, **ins, "Z": f"ZP{state}", "Z_N": f"ZPN{state}"})
        for j in range(SIM.fanout):
            s += inst(f"LP{state}_{j}", ln, lports, {**rails, "A": f"ZP{state}", "A_N": f"ZPN{state}",
                                                     "Z": f"lzp{state}_{j}", "Z_N": f"lzpn{state}_{j}"})
    f0 = SIM.cap_freq
    s += ".control\nop\nlet vbn = v(VBN)\nlet vbp = v(VBP)\nprint vbn vbp\nalter vbnx dc = vbn\nalter vbpx dc = vbp\nop\n"
    for state in SIM.cap_states:
        s += f"let vz{state} = v(ZP{state})\nprint vz{state}\n"
        s += "".join(f"alter vac{state}_{v} dc = vz{state}\n" for v in VARIANTS)
    for state, v, m in copies:
        src = f"vac{state}_{v}"
        # the circuit draws -i(source) at 1 V of AC: Y = -i, C = Im(Y) / omega
        s += (f"alter @{src}[acmag]=1\nac dec 1 {f0:g} {f0 * SIM.cap_freq_ratio:g}\n"
              f"let y = -i({src})\nlet c = imag(y) / (2 * pi * real(frequency))\n"
              f"let {m}_f = real(c[0])\nlet {m}_hf = real(c[1])\nprint {m}_f {m}_hf\n"
              f"alter @{src}[acmag]=0\n")
    s += "quit\n.endc\n.end\n"
    return s, copies


def measure(name: str, corner: Corner, rc: Path, load: tuple[Path, str], bias: dict, wd: Path, log: Path) -> dict:
    """One gate at one corner: {"VBN", "VBP": the bias, "states": per state its total C(Z) at
    both frequencies, each part and the rest (F)}; a missing value is an error naming the cell,
    the corner and the value."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    text, copies = deck(name, corner, rc, load, bias, wd)
    vals = measures(ngspice(text, wd, log, "cap").stdout)
    c = {}
    for state, v, m in copies:
        for f in ("f", "hf"):
            if f"{m}_{f}" not in vals:
                raise ToolError(f"{name} {corner.name}: output capacitance: no {m}_{f} "
                                f"(state {state}, variant {v}) measured")
        c[(state, v)] = (vals[f"{m}_f"], vals[f"{m}_hf"])
    for k in ("vbn", "vbp"):
        if k not in vals:
            raise ToolError(f"{name} {corner.name}: output capacitance: no {k} of the bias cell measured")
    states = {}
    for state in SIM.cap_states:
        total = c[(state, "total")][0]
        states[state] = {"total": total, "total_hf": c[(state, "total")][1], "rest": c[(state, "rest")][0],
                         "parts": {p: total - c[(state, p)][0] for p in SIM.cap_parts},
                         "variants": {v: c[(state, v)][0] for v in VARIANTS}}
    return {"VBN": vals["vbn"], "VBP": vals["vbp"], "states": states}


def mean(states: dict) -> dict:
    """The split averaged over the swing (the large-signal C_L spans it): the states of
    SIM.cap_states weighted by SIM.cap_weights; "ends": the total averaged over the two output
    states alone (high and low)."""
    w = dict(zip(SIM.cap_states, SIM.cap_weights))
    W = sum(w.values())

    def avg(f):
        return sum(w[s] * f(states[s]) for s in SIM.cap_states) / W
    return {"total": avg(lambda s: s["total"]), "rest": avg(lambda s: s["rest"]),
            "parts": {p: avg(lambda s, p=p: s["parts"][p]) for p in SIM.cap_parts},
            "ends": (states["hi"]["total"] + states["lo"]["total"]) / 2}
