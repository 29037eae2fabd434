"""reports/block.md from the record acscl.block.run() returns."""
from __future__ import annotations

from pathlib import Path

from . import design as D
from . import route_c, sim as S
from ..flow_bench import made_by
from . import verdict


def _ok(x: bool) -> str:
    return "yes" if x else "NO"


def write(rec: dict, reports: Path) -> Path:
    o, fp = rec["openroad"], rec["floorplan"]
    ok, bad = verdict(rec)
    util = o["cell_area_um2"] / o["core_area_um2"]
    L = ["# The routed block", "",
         f"`make block`: {D.TOP}, a 4-bit ripple-carry adder with carry out in static CMOS and again in STSCL "
         "(CMOS-to-STSCL converters at its inputs, STSCL-to-CMOS converters at its outputs), and a side block "
         "with every other logic, tie and decap cell; taps, fill and the spacer placed by the flow.", "",
         f"Verdict: **{'clean' if ok else 'NOT CLEAN'}**" + ("" if ok else ": " + "; ".join(bad)), ""]
    L += [f"Bias: the replica-bias cell {rec['bias_cell']} in the STSCL rows drives VBN/VBP; I_REF enters "
          "at the block pin VBN, VREF is a block pin.", ""]
    L += ["## Floorplan, placement, routing (OpenROAD)", "",
          "| item | value |", "|---|---|",
          f"| die | {o['die_um'][0]:.2f} x {o['die_um'][1]:.2f} um ({o['die_um'][0] * o['die_um'][1]:.0f} um2) |",
          f"| core | {o['core_um'][0]:.2f} x {o['core_um'][1]:.2f} um ({o['core_area_um2']:.0f} um2) |",
          f"| rows | {o['rows']} of {o['sites_per_row']} sites: {o['cmos_rows']} CMOS (below, on VPWR 1.8 V), "
          f"{o['rows'] - o['cmos_rows']} STSCL (on VPWR_S 0.65 V, VBN/VBP); a shared VGND rail between them |",
          f"| cell area (logic, tie, bias; no decap, tap, fill or spacer: LEF class CORE SPACER or WELLTAP) | {o['cell_area_um2']:.1f} um2 |",
          f"| core utilisation | {100 * util:.1f}% |",
          f"| signal wire length (routed) | {o['wire_length_um']:.1f} um |",
          f"| fill cells | {o['fills']} |",
          f"| detailed-route DRC violations | {o['drt_violations']} |",
          f"| antenna violations (check_antennas) | {o['antenna']} |",
          f"| DRT-0073 (pin without access) | {o['drt0073']} |", "",
          "Rows are fences (CMOS rows, STSCL rows) that global and detailed placement keep. Taps stand in the "
          "same columns of every row; the met1 rails come from the cells by abutment (recorded as followpins, the "
          "STSCL rows' VBN and VBP bias rails too, so the router keeps m1.2 from them where fill cells stand), "
          "met2 straps join the rails of a net between rows with via1, VBN and VBP have straps of their own "
          "with a via1 onto each row's bias rail above tap cells (the via's met1 kept m1.2 from the supply "
          "rail). Power and bias are special nets; the router takes met1-met3.", "",
          "### Area per part", "",
          "Each part's cells (LEF widths times the row height; the decap cells of the side block included) and the core area it takes at its style's row "
          "fill in flow/block.json (cell area / fill): the figure to compare between two runs of the library "
          "at the same utilisation.", "",
          "| part | style | instances | cell area (um2) | row fill | core area at that fill (um2) |",
          "|---|---|---|---|---|---|"]
    L += [f"| {p['part']} | {p['style']} | {p['instances']} | {p['cell_area_um2']:.1f} | {p['fill']:.2f} | "
          f"{p['core_area_um2']:.1f} |" for p in rec["parts"]]
    L += ["", "### Instances per master", "", "| master | count |", "|---|---|"]
    L += [f"| {m} | {n} |" for m, n in sorted(o["insts"].items())]
    L += ["", f"Every library cell used: {_ok(not rec['cells_missing'])}"
          + (f" (missing: {', '.join(rec['cells_missing'])})" if rec["cells_missing"] else ""), ""]
    L += ["### Pin access (OpenROAD, per master pin in use)", "",
          "| master/pin | access points |", "|---|---|"]
    L += [f"| {k} | {o['access_points'].get(k, 0)} |" for k in o["signal_pins"]]
    nap = [k for k in o["signal_pins"] if o["access_points"].get(k, 0) == 0]
    L += ["", f"Pins without an access point: {len(nap)}" + (f" ({', '.join(nap)})" if nap else ""), ""]
    L += ["## Sign-off on the merged GDS", "",
          "Our cells' GDS from the build with the routing and special wiring of the DEF (KLayout's LEF/DEF reader).", "",
          "| check | result |", "|---|---|",
          f"| Magic DRC, drc(full) | {sum(rec['magic_drc'].values())} errors {dict(rec['magic_drc']) or ''} |",
          f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {sum(rec['klayout_drc'].values())} errors {dict(rec['klayout_drc']) or ''} |",
          f"| netgen LVS, Magic extraction vs the powered Verilog (MOS fingers one by one) | {rec['lvs']} |", ""]
    L += ["The powered Verilog has every instance (the flow's taps, fill and spacer too) with VPWR, VPWR_S, VGND, "
          "VBN and VBP explicit; the cells' modules are their schematic netlists.", ""]
    if "sim" in rec:
        s = rec["sim"]
        ins, outs = D.io()
        L += ["## Simulation of the extracted block (ngspice)", "",
              f"Devices and wiring capacitance from Magic; CMOS half at {s['cmos_corner']}, STSCL half at "
              f"{s['stscl_corner']}, each vector held {s['hold_s']['cmos'] * 1e9:.0f} ns (CMOS run) and {s['hold_s']['stscl'] * 1e6:.1f} us (STSCL run, in a second ngspice run beside the first, the other half's inputs held low); expected values from Icarus on the "
              "block's Verilog with the cells' models. An output passes beyond 10% / 90% of its own supply.", "",
              f"Result: **{'pass' if s['pass'] else 'FAIL'}** (worst margin {s['worst_margin']} of the supply)", "",
              "| vector a, b, cin | CMOS sum, cout (expected) | measured V | STSCL sum, cout (expected) | measured V |",
              "|---|---|---|---|---|"]
        for k, v in enumerate(S.VECTORS):
            e, r = s["expected"][k], s["rows"][k]
            cs = [f"cs{i}" for i in reversed(range(D.BITS))]
            ss = [f"ss{i}" for i in reversed(range(D.BITS))]
            L.append(f"| {v[0]}, {v[1]}, {v[2]} | {e['cco']} {''.join(e[x] for x in cs)} | "
                     f"{' '.join(f'{r[x]:.2f}' for x in ['cco'] + cs)} | {e['sco']} {''.join(e[x] for x in ss)} | "
                     f"{' '.join(f'{r[x]:.2f}' for x in ['sco'] + ss)} |")
        L += ["", f"The side block's outputs (q0, q1, q2, ys) are checked in the same run. "
              f"STSCL supply current: {abs(s['stscl_supply_current'] or 0) * 1e6:.2f} uA.", ""]
        rc = rec["route_c"]
        L += ["### Routing capacitance of the STSCL nets", "",
              f"From the same extraction (hierarchical: the routing is the top cell's own), every C element of the "
              f"top cell on each of the {rc['nets']} nets on a differential pin of an STSCL logic cell: mean "
              f"{rc['mean_f'] * 1e15:.3f} fF per net, least {rc['least_f'] * 1e15:.3f}, greatest "
              f"{rc['greatest_f'] * 1e15:.3f}. reports/{route_c.NAME} holds it; the STSCL report's routed column adds "
              "the mean to each net it drives.", ""]
        route_c.write(rc, reports, made_by("make block"))
    L += ["## Timing (OpenSTA)", ""]
    st = rec["sta"]
    if st.get("status") != "run":
        L += [f"{st['status']}.", ""]
    else:
        L += ["Each half with its own style's Liberty; no wire parasitics (pin loads only). The critical "
              "path of each half, and (rows marked carry) the longest path to its adder's carry out.", "",
              "| half, corner | path | arrival |", "|---|---|---|"]
        for k, v in st["paths"].items():
            if "arrival" in v:
                L.append(f"| {k} | {v['from']} -> {v['to']} | {v['arrival']:g} {v['unit']} |")
            else:
                L.append(f"| {k} | {v['status']} | - |")
        L.append("")
    L += ["## Run time", "", "| step | s |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in rec["times"].items()]
    L += ["", f"OpenROAD stages: " + ", ".join(f"{k} {v} s" for k, v in o["times"].items()), ""]
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    p = reports / "block.md"
    p.write_text("\n".join(L))
    return p
