"""The block: a 4-bit ripple-carry adder with carry out twice (static CMOS; STSCL between CMOS-to-STSCL
and STSCL-to-CMOS converters, its rows biased through VBN/VBP) and a side block that instantiates every
other logic cell of the library. Tap, fill (and the spacer) are placed by the flow.

One description (a list of Inst) gives the logical Verilog OpenROAD reads, the golden model run in
Icarus and, with the instances the flow adds, the powered netlist LVS compares against."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import cells as library

TOP = "acscl_block"
BITS = 4
# block supplies: the CMOS half on VPWR (1.8 V), the STSCL rows on VPWR_S (0.65 V), VGND shared
SUPPLY = {"cmos": "VPWR", "stscl": "VPWR_S"}
BIAS_CELL = "acscl_scl__bias_1"


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict[str, str] = field(default_factory=dict)

    @property
    def style(self) -> str:
        return library.CELLS[self.cell].style


def C(f: str, d: int = 1) -> str:
    return f"acscl_cmos__{f}_{d}"


def S(f: str, d: int = 1) -> str:
    return f"acscl_scl__{f}_{d}"


def _pair(pins: dict, port: str, net: str, inverted: bool = False) -> None:
    """A differential input port pair driven by net (true side net_p, complement net_n)."""
    t, f = (f"{net}_n", f"{net}_p") if inverted else (f"{net}_p", f"{net}_n")
    pins[port], pins[f"{port}_N"] = t, f


def _dout(pins: dict, net: str) -> None:
    pins["Z"], pins["Z_N"] = f"{net}_p", f"{net}_n"


def cmos_adder() -> list[Inst]:
    out = []
    for i in range(BITS):
        a, b, c = f"ca{i}", f"cb{i}", "cci" if i == 0 else f"cc{i}"
        co = "cco" if i == BITS - 1 else f"cc{i + 1}"
        out += [
            Inst(f"c{i}_nor_ab", C("nor2"), {"A": a, "B": b, "Y": f"cnab{i}"}),
            Inst(f"c{i}_xor_ab", C("aoi21"), {"A1": a, "A2": b, "B1": f"cnab{i}", "Y": f"cx{i}"}),
            Inst(f"c{i}_nor_xc", C("nor2"), {"A": f"cx{i}", "B": c, "Y": f"cnxc{i}"}),
            Inst(f"c{i}_sum", C("aoi21"), {"A1": f"cx{i}", "A2": c, "B1": f"cnxc{i}", "Y": f"cs{i}"}),
            Inst(f"c{i}_carry_n", C("aoi22"), {"A1": a, "A2": b, "B1": f"cx{i}", "B2": c, "Y": f"ccn{i}"}),
            Inst(f"c{i}_carry", C("inv"), {"A": f"ccn{i}", "Y": co}),
        ]
    return out


def stscl_adder() -> list[Inst]:
    out = []
    for n in [f"sa{i}" for i in range(BITS)] + [f"sb{i}" for i in range(BITS)] + ["sci"]:
        p: dict = {"A": n}
        _dout(p, f"d{n}")
        out.append(Inst(f"s_in_{n}", S("fromcmos"), p))
    for i in range(BITS):
        a, b = f"dsa{i}", f"dsb{i}"
        c = "dsci" if i == 0 else f"dsc{i}"
        co = f"dsc{i + 1}"
        x, s = f"dsx{i}", f"dss{i}"
        p = {}   # x = a ? ~b : b, the complement of b a swapped pair
        _pair(p, "S", a), _pair(p, "A0", b), _pair(p, "A1", b, True), _dout(p, x)
        out.append(Inst(f"s{i}_xor_ab", S("mux2"), p))
        p = {}
        _pair(p, "S", x), _pair(p, "A0", c), _pair(p, "A1", c, True), _dout(p, s)
        out.append(Inst(f"s{i}_sum", S("mux2"), p))
        p = {}   # the carry does not wait for x: three levels from a, b and c
        _pair(p, "A", a), _pair(p, "B", b), _pair(p, "C", c), _dout(p, co)
        out.append(Inst(f"s{i}_carry", S("maj3"), p))
        p = {"X": f"ss{i}"}
        _pair(p, "A", s)
        out.append(Inst(f"s_out_s{i}", S("tocmos"), p))
    p = {"X": "sco"}
    _pair(p, "A", f"dsc{BITS}")
    out.append(Inst("s_out_co", S("tocmos"), p))
    return out


def side_block() -> list[Inst]:
    """Every logic, tie and decap cell the adders do not use, in two small chains, and the replica-bias
    cell that biases the STSCL rows."""
    out = [
        Inst("x_nand1", C("nand2"), {"A": "p0", "B": "p1", "Y": "t1"}),
        Inst("x_nand2", C("nand2", 2), {"A": "t1", "B": "p2", "Y": "t2"}),
        Inst("x_nor2", C("nor2", 2), {"A": "t2", "B": "p3", "Y": "t3"}),
        Inst("x_oai21", C("oai21"), {"A1": "t1", "A2": "t2", "B1": "t3", "Y": "t4"}),
        Inst("x_oai22", C("oai22"), {"A1": "t1", "A2": "t2", "B1": "t3", "B2": "t4", "Y": "t5"}),
        Inst("x_nand3", C("nand3"), {"A": "t5", "B": "t1", "C": "p0", "Y": "t5a"}),
        Inst("x_nor3", C("nor3"), {"A": "t5a", "B": "t2", "C": "p1", "Y": "t5b"}),
        Inst("x_buf1", C("buf"), {"A": "t5b", "X": "t5c"}),
        Inst("x_and2", C("and2"), {"A": "t5c", "B": "p2", "X": "t5d"}),
        Inst("x_or2", C("or2"), {"A": "t5d", "B": "p3", "X": "t5e"}),
        Inst("x_inv2", C("inv", 2), {"A": "t5e", "Y": "t6"}),
        Inst("x_inv4", C("inv", 4), {"A": "t6", "Y": "t7"}),
        Inst("x_inv8", C("inv", 8), {"A": "t7", "Y": "t7a"}),
        Inst("x_nand4", C("nand2", 4), {"A": "t7a", "B": "p0", "Y": "t7b"}),
        Inst("x_nor4", C("nor2", 4), {"A": "t7b", "B": "p1", "Y": "t7c"}),
        Inst("x_buf2", C("buf", 2), {"A": "t7c", "X": "q0"}),
        Inst("x_conb", C("conb"), {"HI": "q1", "LO": "q2"}),
    ]
    p: dict = {}
    _pair(p, "A", "dsa0"), _dout(p, "du1")
    out.append(Inst("y_buf", S("buf"), p))
    p = {}
    _pair(p, "A", "du1"), _pair(p, "B", "dsb0"), _dout(p, "du2")
    out.append(Inst("y_and2", S("and2"), p))
    p = {}
    _pair(p, "A", "du2"), _pair(p, "B", "dsa1"), _dout(p, "du3")
    out.append(Inst("y_or2", S("or2"), p))
    p = {}
    _pair(p, "A1", "du3"), _pair(p, "A2", "du1"), _pair(p, "B1", "du2"), _dout(p, "du4")
    out.append(Inst("y_ao21", S("ao21"), p))
    p = {}
    _pair(p, "A1", "du4"), _pair(p, "A2", "du3"), _pair(p, "B1", "du2"), _dout(p, "du5")
    out.append(Inst("y_oa21", S("oa21"), p))
    p = {}
    _pair(p, "A", "du5"), _pair(p, "B", "du1"), _pair(p, "C", "du2"), _dout(p, "du6")
    out.append(Inst("y_and3", S("and3"), p))
    p = {}
    _pair(p, "A", "du6"), _pair(p, "B", "du3"), _pair(p, "C", "du4"), _dout(p, "du7")
    out.append(Inst("y_or3", S("or3"), p))
    p = {}
    _pair(p, "A1", "du7"), _pair(p, "A2", "du5"), _pair(p, "B1", "du6"), _pair(p, "B2", "du1"), _dout(p, "du8")
    out.append(Inst("y_oa22", S("oa22"), p))
    p = {}
    _pair(p, "A1", "du8"), _pair(p, "A2", "du6"), _pair(p, "B1", "du4"), _pair(p, "B2", "du2"), _dout(p, "du9")
    out.append(Inst("y_ao22", S("ao22"), p))
    p = {"X": "ys"}
    _pair(p, "A", "du9")
    out.append(Inst("y_out", S("tocmos"), p))
    out += [Inst(f"y_decap{k}", S("decap", 4)) for k in range(4)]
    out.append(Inst("y_bias", BIAS_CELL, {"VREF": "VREF"}))
    return out


def design() -> list[Inst]:
    return cmos_adder() + stscl_adder() + side_block()


def io() -> tuple[list[str], list[str]]:
    ins = [f"ca{i}" for i in range(BITS)] + [f"cb{i}" for i in range(BITS)] + ["cci"]
    ins += [f"sa{i}" for i in range(BITS)] + [f"sb{i}" for i in range(BITS)] + ["sci"]
    ins += ["p0", "p1", "p2", "p3", "VREF"]
    outs = [f"cs{i}" for i in range(BITS)] + ["cco"] + [f"ss{i}" for i in range(BITS)] + ["sco"]
    outs += ["q0", "q1", "q2", "ys"]
    return ins, outs


POWER_PINS = ["VPWR", "VPWR_S", "VGND", "VBN", "VBP"]


def power_net(inst_cell: str, pin: str) -> str | None:
    """The block net a cell's power pin joins (global connection)."""
    style = library.CELLS[inst_cell].style
    if pin in ("VPWR", "VPB"):
        return SUPPLY[style]
    if pin in ("VGND", "VNB"):
        return "VGND"
    if pin in ("VBN", "VBP"):
        return pin
    return None


def verilog(insts: list[Inst], powered: bool = False, top: str = TOP) -> str:
    """Structural Verilog; powered: power pins too (every instance, including the flow's tap/fill)."""
    ins, outs = io()
    ports = ins + outs + (POWER_PINS if powered else [])
    nets = sorted({n for i in insts for n in i.pins.values()} - set(ins) - set(outs))
    L = [f"module {top} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    if powered:
        L += [f"  inout {p};" for p in POWER_PINS]
    L += [f"  wire {n};" for n in nets]
    for i in insts:
        spec = library.CELLS[i.cell]
        conns = dict(i.pins)
        if powered:
            for p in spec.power:
                conns[p] = power_net(i.cell, p)
        body = ", ".join(f".{p}({n})" for p, n in conns.items())
        L.append(f"  {i.cell} {i.name} ({body});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def used_cells(insts: list[Inst]) -> set[str]:
    return {i.cell for i in insts}
