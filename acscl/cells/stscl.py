"""STSCL gates from a Boolean expression: a differential NMOS network on one tail, built by series
gating (no cascaded gates). Each input pair steers the current of the branch above which it sits;
the output pulled low is Z_N when the function is true (so Z is high)."""
from __future__ import annotations

import ast
import itertools

from ..size.table import sizes, unit
from ..spec import CellSpec, Device, nfet, pfet
from .cmos import _names, _parse

MIRROR = (0.65, 0.15)     # PMOS mirrors (converter, bias amplifier): short L keeps V_SG within 0.65 V at 50 nA
# The bias amplifier's offset moves VR, so the swing of every gate of a row, one for one: its input
# devices are long (offset sigma goes as 1/sqrt(WL)). Its mirror is the unit entry's "mirror" when
# the sizes table has one (a knob of the unit loop, size/unit.py: bias_mirror), else MIRROR; the
# converter's stays MIRROR. MIRROR keeps a short L: a longer one leaves the amplifier no headroom
# at 0.65 V (a schematic bias cell with a 0.65 x 1.0 mirror and 1.0 x 2.0 input devices, with a
# buffer, in an ngspice operating point at tt 25 C 10 nA, a bench not kept in the project: VBP
# 15 mV, the buffer's swing 3 mV), and a second mirror device per side found no channel routing
# (layout generator).
AMP_PAIR = (1.29, 2.0)    # the amplifier's input devices (the channel routes 1.29 x 2.0, not 1.0 x 2.0)


def bias_mirror() -> tuple[float, float]:
    """The bias amplifier's mirror (W, L): the unit entry's "mirror" when it has one (a knob of
    the unit loop, size/unit.py), else MIRROR. The converter's mirror stays MIRROR."""
    return tuple(unit().get("mirror", MIRROR))


def unit_pair() -> tuple[float, float]:
    """The unit's input pair (W, L): every gate without a pair of its own in the sizes table, both
    converters' pairs and the replica's pair copy (its VBN is the gate voltage at which a tail
    carries I_REF under a pair)."""
    return tuple(unit()["pair"])


def gate_pair(name: str) -> tuple[float, float]:
    """A gate's input pair: its own from the sizes table when the pair loop chose one, else the unit's."""
    return tuple(sizes(name).get("pair") or unit_pair())


def load(name: str, out: str) -> list[Device]:
    """The unit's load on `out` (its drain and bulk): the unit's load_fingers devices of its W in
    parallel, named name_0, name_1... when more than one (as the CMOS cells' fingers)."""
    u = unit()
    model, w, l = u["load"]
    n = u["load_fingers"]
    return [pfet(name + (f"_{f}" if n > 1 else ""), out, "VBP", "VPWR", w, l, b=out, model=model) for f in range(n)]


def unit_devices() -> list[Device]:
    """Tail in two fingers around VGND and the two loads, the same in every STSCL gate so that
    one VBN / VBP pair biases a whole row. Their sizes are the library's unit (unit())."""
    u = unit()
    return [nfet("MT0", "TAIL", "VBN", "VGND", *u["tail"]), nfet("MT1", "TAIL", "VBN", "VGND", *u["tail"]),
            *load("ML0", "Z_N"), *load("ML1", "Z")]


def _network(tree, true_node: str, false_node: str, source: str, counter, devs: list[Device], pair):
    if isinstance(tree, str):
        devs.append(nfet(f"M{tree}", true_node, tree, source, *pair))
        devs.append(nfet(f"M{tree}_N", false_node, f"{tree}_N", source, *pair))
        return
    op, a, b = tree
    mid = f"n{next(counter)}"
    if op == "s":   # AND: the lower input steers into the upper one only when true
        _network(b, mid, false_node, source, counter, devs, pair)
    else:           # OR: the lower input steers into the upper one only when false
        _network(b, true_node, mid, source, counter, devs, pair)
    _network(a, true_node, false_node, mid, counter, devs, pair)


def gate(function: str, drive: int, expr: str) -> CellSpec:
    tree = _parse(expr)
    names = list(dict.fromkeys(_names(tree)))
    for n in names:
        if _names(tree).count(n) > 1:
            raise ValueError(f"{function}: input {n} appears twice; series gating takes each input once")
    devs: list[Device] = []
    # the pair (W, L) from the sizes table when the sizing loop chose one; tail and loads stay
    # the replica's (unit_devices), so I_SS and V_SW are the row's
    pair = gate_pair(f"acscl_scl__{function}_{drive}")
    _network(tree, "Z_N", "Z", "TAIL", itertools.count(1), devs, pair)
    ins = tuple(x for n in names for x in (n, f"{n}_N"))
    return CellSpec(f"acscl_scl__{function}_{drive}", "logic", ins, ("Z", "Z_N"),
                    tuple(unit_devices() + devs), notes=f"Z = {expr}; Z_N its complement")


def shared(function: str, drive: int, expr: str, order: str) -> CellSpec:
    """A gate whose inputs steer more than one pair (mux, xor): the reduced ordered decision
    diagram of expr (Python operators &, |, ^, ~ on the input names), inputs in `order` from the
    tail up. Each diagram node is a pair whose source is the branch that reaches it; two
    branches that reach the same sub-function join on one node, since the tail current takes
    one path at a time."""
    names = order.split()
    used = {n.id for n in ast.walk(ast.parse(expr, mode="eval")) if isinstance(n, ast.Name)}
    if used != set(names) or len(names) != len(used):
        raise ValueError(f"acscl_scl__{function}_{drive}: field 'order': {order!r} must name each input of {expr!r} once")
    table = tuple(int(bool(eval(expr, {"__builtins__": {}}, dict(zip(names, bits))) & 1))
                  for bits in itertools.product((0, 1), repeat=len(names)))
    pair = gate_pair(f"acscl_scl__{function}_{drive}")
    nets: dict[tuple, str] = {}
    uses: dict[str, int] = {}
    edges: list[tuple] = []   # (input, source, drain if true, drain if false)

    def net(level: int, t: tuple) -> str:
        while len(set(t)) > 1 and t[:len(t) // 2] == t[len(t) // 2:]:   # independent of this input
            level, t = level + 1, t[:len(t) // 2]
        if len(set(t)) == 1:
            return "Z_N" if t[0] else "Z"
        if (level, t) not in nets:
            nets[(level, t)] = "TAIL" if not nets else f"n{len(nets)}"
            src, half = nets[(level, t)], len(t) // 2
            edges.append((names[level], src, net(level + 1, t[half:]), net(level + 1, t[:half])))
            uses[names[level]] = uses.get(names[level], 0) + 1
        return nets[(level, t)]
    if net(0, table) != "TAIL":
        raise ValueError(f"acscl_scl__{function}_{drive}: field 'expr': {expr!r} is a constant")
    devs: list[Device] = []
    seen: dict[str, int] = {}
    for x, src, hi, lo in edges:
        k = seen[x] = seen.get(x, -1) + 1
        tag = "" if uses[x] == 1 else str(k)
        devs += [nfet(f"M{x}{tag}", hi, x, src, *pair), nfet(f"M{x}{tag}_N", lo, f"{x}_N", src, *pair)]
    ins = tuple(x for n in sorted(names) for x in (n, f"{n}_N"))
    return CellSpec(f"acscl_scl__{function}_{drive}", "logic", ins, ("Z", "Z_N"),
                    tuple(unit_devices() + devs), notes=f"Z = {expr}; Z_N its complement")


def from_cmos() -> CellSpec:
    """CMOS to STSCL: a full-swing input A and its complement from an inverter steer a pair."""
    devs = unit_devices() + [
        nfet("MNI", "AN", "A", "VGND", 0.42), pfet("MPI", "AN", "A", "VPWR", 0.42, b="VPWR", model="pfet_01v8"),
        nfet("MA", "Z_N", "A", "TAIL", *unit_pair()), nfet("MA_N", "Z", "AN", "TAIL", *unit_pair())]
    return CellSpec("acscl_scl__fromcmos_1", "logic", ("A",), ("Z", "Z_N"), tuple(devs), single=("A",),
                    notes="Z = A from a full-swing input; the inverter and the pair run on the STSCL supply")


def to_cmos() -> CellSpec:
    """STSCL to CMOS: the pair on the tail into a PMOS mirror gives a full-swing node, an
    inverter buffers it to X."""
    tails = [d for d in unit_devices() if d.g == "VBN"]
    devs = tails + [
        nfet("MA", "D2", "A", "TAIL", *unit_pair()), nfet("MA_N", "D1", "A_N", "TAIL", *unit_pair()),
        pfet("MP1", "D1", "D1", "VPWR", *MIRROR, b="VPWR", model="pfet_01v8"),
        pfet("MP2", "D2", "D1", "VPWR", *MIRROR, b="VPWR", model="pfet_01v8"),
        nfet("MNO", "X", "D2", "VGND", 0.42), pfet("MPO", "X", "D2", "VPWR", 0.42, b="VPWR", model="pfet_01v8")]
    return CellSpec("acscl_scl__tocmos_1", "logic", ("A", "A_N"), ("X",), tuple(devs), single=("X",),
                    notes="X = A at full swing of the STSCL supply")


def replica_bias() -> CellSpec:
    """VBN and VBP for a row from one reference current. I_REF flows into VBN: a pair copy (gate
    at VPWR) over a tail copy makes VBN the gate voltage at which a tail carries I_REF with the
    drain voltage it has under a pair (VDS-matched). Replica loads in parallel (the unit's
    "replicas"), each on a tail copy of its own as a gate's load is, and a five-transistor
    amplifier set VBP so the replicas' output VR sits at VREF = VDD - V_SW. More replicas average
    their mismatch, which moves the swing of every gate of the row at once; so do more mirror
    fingers (the unit's "mirror_fingers", each the unit's mirror W: an island across the row holds
    one finger of at most island_pfet_w_max)."""
    u = unit()
    mirror = bias_mirror()
    n, k = u["replicas"], u["mirror_fingers"]
    drains = ("YN", "YN") + ("VR",) * (2 * n) + ("YO", "YO")
    tail = [nfet(f"MT{i}", t, "VBN", "VGND", *u["tail"]) for i, t in enumerate(drains)]
    # each replica is the gates' load, finger for finger
    loads = [d for i in range(n) for d in load("MLR" if n == 1 else f"MLR{i}", "VR")]
    mirrors = [pfet(f"{m}" if k == 1 else f"{m}_{i}", d, "D1", "VPWR", *mirror, b="VPWR", model="pfet_01v8")
               for m, d in (("MP1", "D1"), ("MP2", "VBP")) for i in range(k)]
    devs = tail + [nfet("MPR", "VBN", "VPWR", "YN", *unit_pair())] + loads + [
        nfet("MO1", "D1", "VR", "YO", *AMP_PAIR), nfet("MO2", "VBP", "VREF", "YO", *AMP_PAIR)] + mirrors
    return CellSpec("acscl_scl__bias_1", "bias", ("VREF",), (), tuple(devs), single=("VREF",),
                    notes="I_REF into VBN; VREF = VDD - V_SW; drives VBN and VBP of a row")
