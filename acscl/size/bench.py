"""The sizing bench: many candidates of one cell in one ngspice deck per corner, so the model
library loads once per batch, not once per candidate.

Every candidate's extracted R+C netlist is renamed apart (<cell>__k<i>) and set up once: the cell
under test has each input driven by a copy of the candidate (that copy's other inputs hold values
that let its pin through, so it is a buffer or an inverter of its pin) and its output loads FO4
copies of the candidate (one instance with m=4, on a pin those copies let through, so their input
capacitance counts). Ideal sources drive the drivers' inputs through time slots:
- one slot per input vector, the output checked with the check flow's pass marks at the flow's
  moment (CMOS: beyond 10% / 90% of the rail a settle time after the edge; STSCL: |dV| >=
  0.8 V_SW of the model's sign at the end of the slot);
- per input pin three slots: the other inputs at values that let the pin through (its first
  sensitizing state: the score sets candidates of one cell against each other, so one fixed state
  is a like-for-like yardstick; the Liberty holds the slowest state), then the pin rises, then falls. Delay: the cell input's 50% (STSCL: its differential zero crossing) to the
  output's, both edges. CMOS energy: the cell's supply charge over the slot times VDD. STSCL
  swing: the settled differential output at the end of each slot.
STSCL bias: as in the check flow, the library's extracted replica-bias cell (I_REF = I_SS, VREF =
VDD - V_SW) with the decap cell drives VBN and VBP, so a candidate runs at the row's I_SS and VBP."""
from __future__ import annotations

import re
from pathlib import Path

from ..char.bench import sensitizing
from ..logic import evaluate
from ..spec import CellSpec
from ..tech import SIM
from ..corners import Corner
from ..verilog import logical_inputs
from ..verify.sim import _header, _pwl, bias_sources, inst, run_deck, subckt_ports


def renamed(rc: Path, name: str, new: str, out: Path) -> Path:
    """A copy of an extracted netlist with its top subckt renamed, so candidates share a deck."""
    text = Path(rc).read_text()
    text, n = re.subn(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", text, count=1, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"{rc}: no .subckt {name}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


class Plan:
    """The time slots of the bench for one cell at one corner (the same for every candidate)."""

    def __init__(self, spec: CellSpec, corner: Corner, vecs: list[dict]):
        self.spec, self.c, self.vecs = spec, corner, vecs
        self.stscl = spec.style == "stscl"
        self.out = spec.outputs[0]
        if self.stscl:
            tau = corner.vsw / corner.iss * 10e-15
            self.hold = SIM.stscl_settle_taus * tau
            self.ramp = self.hold / 40
            self.supply = {"VPWR": "VPWR", "VGND": "0", "VNB": "0", "VBN": "VBN", "VBP": "VBP"}
        else:
            self.settle = SIM.cmos_settle[corner.name]
            self.ramp = SIM.cmos_slew[corner.name] / 0.8
            self.hold = 2 * self.settle + self.ramp
            self.supply = {"VPWR": "VPWR", "VGND": "0", "VPB": "VPWR", "VNB": "0"}
        self.pins = [p for p in logical_inputs(spec) if sensitizing(spec, p) is not None]
        self.slots = [dict(v) for v in vecs]   # the cell's logical input values per slot
        self.arcs = []                          # (pin, edge, slot index)
        for p in self.pins:
            side = sensitizing(spec, p)
            base = len(self.slots)
            self.slots += [{**side, p: 0}, {**side, p: 1}, {**side, p: 0}]
            self.arcs += [(p, "rise", base + 1), (p, "fall", base + 2)]
        # a driver passes its pin straight or inverted
        self.invert = {p: evaluate(spec, {**sensitizing(spec, p), p: 1})[self.out] != "1" for p in self.pins}
        self.load_pin = self.pins[0]

    @property
    def stop(self) -> float:
        return len(self.slots) * self.hold

    def level(self, bit: int) -> tuple[float, float]:
        """(pin, complement) voltages of a logical level."""
        vdd = self.c.vdd
        if self.stscl:
            return (vdd, vdd - self.c.vsw) if bit else (vdd - self.c.vsw, vdd)
        return vdd * bit, vdd * (1 - bit)

    def held(self, tag: str, side: dict[str, int]) -> tuple[dict, list[str]]:
        nets, lines = {}, []
        for p, v in side.items():
            a, b = self.level(v)
            lines.append(f"VH{tag}{p} H{tag}{p} 0 DC {a:.6g}")
            nets[p] = f"H{tag}{p}"
            if self.stscl:
                lines.append(f"VH{tag}{p}N H{tag}{p}N 0 DC {b:.6g}")
                nets[f"{p}_N"] = f"H{tag}{p}N"
        return nets, lines

    def copy(self, k: int, sub: str, ports: list[str]) -> tuple[list[str], list[str]]:
        """Instances and measurements of candidate k."""
        L, M = [], []
        tag = f"K{k}"
        dut = dict(self.supply, VPWR=f"{tag}vs")
        L.append(f"V{tag}q VPWR {tag}vs 0")
        for p in self.pins:
            bits = [s[p] ^ self.invert[p] for s in self.slots]
            a = [self.level(b) for b in bits]
            d = f"{tag}{p}"
            L.append(f"V{d}s {d}s 0 {_pwl([x[0] for x in a], self.hold, self.ramp)}")
            side, lines = self.held(d, sensitizing(self.spec, p))
            L += lines
            nets = {**self.supply, **side, p: f"{d}s"}
            if self.stscl:
                L.append(f"V{d}sn {d}sn 0 {_pwl([x[1] for x in a], self.hold, self.ramp)}")
                nets[f"{p}_N"] = f"{d}sn"
            for o in self.spec.outputs:
                nets[o] = f"{d}i" if o == self.out else (f"{d}in" if o == f"{self.out}_N" else f"{d}x{o}")
            L.append(inst(f"{d}DRV", sub, ports, nets).strip())
            dut[p] = f"{d}i"
            if self.stscl:
                dut[f"{p}_N"] = f"{d}in"
                L.append(f"B{d}di {d}di 0 V = v({d}i) - v({d}in)")
        for o in self.spec.outputs:
            dut[o] = f"{tag}{o}"
        L.append(inst(f"{tag}U", sub, ports, dut).strip())
        side, lines = self.held(f"{tag}L", sensitizing(self.spec, self.load_pin))
        L += lines
        ld = {**self.supply, **side, self.load_pin: f"{tag}{self.out}"}
        if self.stscl:
            ld[f"{self.load_pin}_N"] = f"{tag}{self.out}_N"
        for o in self.spec.outputs:
            ld[o] = f"{tag}l{o}"
        L.append(inst(f"{tag}L", sub, ports, ld).strip() + f" m={SIM.fanout}")
        outs = [o for o in self.spec.outputs if not (self.stscl and o.endswith("_N"))]
        if self.stscl:
            for o in outs:
                L.append(f"B{tag}d{o} {tag}d{o} 0 V = v({tag}{o}) - v({tag}{o}_N)")
        for i in range(len(self.vecs)):
            t = (i + 1) * self.hold * 0.98 if self.stscl else i * self.hold + (self.ramp / 2 if i else 0) + self.settle
            for o in outs:
                M.append(f".meas tran f{k}_{o}_{i} FIND v({tag}{'d' if self.stscl else ''}{o}) AT={t:.6g}")
        for p, e, s in self.arcs:
            t0 = s * self.hold
            if self.stscl:
                a, b, h = f"v({tag}{p}di)", f"v({tag}d{self.out})", 0.0
                M.append(f".meas tran w{k}{p}{e} FIND {b} AT={t0 + self.hold * 0.98:.6g}")
            else:
                a, b, h = f"v({tag}{p}i)", f"v({tag}{self.out})", self.c.vdd / 2
            M.append(f".meas tran d{k}{p}{e} TRIG {a} VAL={h} CROSS=1 TD={t0:.6g} TARG {b} VAL={h} CROSS=1 TD={t0:.6g}")
            M.append(f".meas tran q{k}{p}{e} INTEG i(V{tag}q) FROM={t0:.6g} TO={t0 + self.hold:.6g}")
        return L, M

    def deck(self, includes: list[Path], body: list[str], bias: dict | None) -> str:
        if self.stscl:
            s = _header(self.c, includes + [bias["bias_rc"], bias["decap"][0]])
            s += bias_sources(self.c, bias["bias_rc"], bias["bias_name"], bias["decap"])
        else:
            s = _header(self.c, includes)
            s += f"VDD VPWR 0 DC {self.c.vdd}\n"
        step = (self.hold if self.stscl else self.settle) / 200
        return s + "\n".join(body) + f"\n.tran {step:.4g} {self.stop:.6g}\n.end\n"


def run_batch(spec: CellSpec, corner: Corner, cands: list[tuple[str, Path]], vecs: list[dict], exp: list[dict],
              cwd: Path, log: Path, bias: dict | None = None) -> dict[str, dict]:
    """cands: (key, extracted R+C netlist) of candidates of one cell; one ngspice run. bias: the
    STSCL bias files (flow.bias_files).
    Returns per key: function pass and margin, delay per arc, energy (CMOS) or swing (STSCL)."""
    plan = Plan(spec, corner, vecs)
    includes, lines, meas = [], [], []
    for k, (key, rc) in enumerate(cands):
        sub = f"{spec.name}__k{k}"
        net = renamed(rc, spec.name, sub, Path(cwd) / f"{sub}.spice")
        includes.append(net)
        L, M = plan.copy(k, sub, subckt_ports(net, sub))
        lines += L
        meas += M
    vals = run_deck(plan.deck(includes, lines + meas, bias), cwd, log, f"size_{corner.name}")
    vdd = corner.vdd
    outs = [o for o in spec.outputs if not (plan.stscl and o.endswith("_N"))]
    res = {}
    for k, (key, _) in enumerate(cands):
        margins = []
        for i, e in enumerate(exp):
            for o in outs:
                v = vals.get(f"f{k}_{o}_{i}".lower())
                if v is None:
                    margins.append(-1.0)
                elif plan.stscl:
                    margins.append((1 if e[o] == "1" else -1) * v / corner.vsw - SIM.stscl_min_swing)
                else:
                    lo, hi = SIM.cmos_levels
                    margins.append(v / vdd - hi if e[o] == "1" else lo - v / vdd)
        arcs = {f"{p}/{e}": vals.get(f"d{k}{p}{e}".lower()) for p, e, _ in plan.arcs}
        energy = [abs(vals[f"q{k}{p}{e}".lower()]) * vdd for p, e, _ in plan.arcs if f"q{k}{p}{e}".lower() in vals]
        swing = [abs(vals[f"w{k}{p}{e}".lower()]) for p, e, _ in plan.arcs if f"w{k}{p}{e}".lower() in vals]
        complete = all(v is not None and v > 0 for v in arcs.values())
        r = {"pass": bool(min(margins) >= 0 and complete), "margin": round(min(margins), 4), "arcs": arcs,
             "delay": max(arcs.values()) if complete else None}
        if plan.stscl:
            r["swing"] = min(swing) if swing else None
        else:
            r["energy"] = sum(energy) / len(energy) if energy else None
        res[key] = r
    return res
