"""Floorplan, place and route the block with OpenROAD (flow/*.tcl and flow/block_or.py), from the
per-cell LEF of the layouts in build/. Returns the run's numbers and the router's verdicts."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .. import cells as library
from ..flow import cell_dir, run_stage
from ..layout import taps as lu
from ..tech import TEMPLATE as T
from ..verify.tools import ToolError, pdk_file, run
from ..views import lef
from . import design as D

FLOW = Path(__file__).resolve().parents[2] / "flow"
TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
CFG = json.loads((FLOW / "block.json").read_text())


def phys_cells() -> dict[str, str]:
    by = {}
    for c in library.CELLS.values():
        by.setdefault((c.style, c.kind), []).append(c.name)
    return {"tap_cmos": by[("cmos", "tap")][0], "tap_stscl": by[("stscl", "tap")][0],
            "spacer": by[("stscl", "spacer")][0],
            "fill_cmos": sorted(by[("cmos", "fill")], key=lambda n: -library.CELLS[n].width_sites),
            "fill_stscl": by[("stscl", "fill")]}


def cells_needed(insts: list[D.Inst]) -> list[str]:
    p = phys_cells()
    return sorted(D.used_cells(insts) | {p["tap_cmos"], p["tap_stscl"], p["spacer"], *p["fill_cmos"], *p["fill_stscl"]})


def ensure_layouts(names: list[str], build_dir: Path, progress=print) -> None:
    """The layout and schematic of each cell, made where missing."""
    for n in names:
        d = cell_dir(n, build_dir)
        for stage, out in (("layout", d / "layout.json"), ("netlist", d / f"{n}.sch.spice")):
            if not out.exists():
                progress(f"block: {stage} {n}")
                run_stage(stage, n, build_dir)


def require_bias(build_dir: Path) -> None:
    """The block's STSCL rows are biased by the library's replica-bias cell, never by ideal sources:
    a bias cell that is missing or has no layout stops the block."""
    if D.BIAS_CELL not in library.CELLS:
        raise ToolError(f"block: the library has no replica-bias cell {D.BIAS_CELL}")
    try:
        ensure_layouts([D.BIAS_CELL], build_dir, progress=lambda m: None)
    except Exception as e:
        raise ToolError(f"block: the replica-bias cell {D.BIAS_CELL} has no layout: {e}") from e


def _widths(names, build_dir) -> dict[str, float]:
    return {n: json.loads((cell_dir(n, build_dir) / "layout.json").read_text())["width_um"] for n in names}


def floorplan(insts: list[D.Inst], build_dir: Path) -> dict:
    """Rows and width from the cell widths: the CMOS and the STSCL rows each filled to CFG['row_fill']
    (taps take their columns first), whole rows per style, CMOS rows below, a VGND rail between them."""
    w = _widths(sorted(D.used_cells(insts)), build_dir)
    length = {"cmos": 0.0, "stscl": 0.0}
    for i in insts:
        length[i.style] += w[i.cell]
    sites = CFG["sites_per_row"]
    taps = len(tap_sites(sites))
    n = {s: max(1, math.ceil(length[s] / ((sites - taps) * T.site * CFG["row_fill"][s]))) for s in length}
    if n["cmos"] % 2:   # the boundary between the styles falls on a VGND rail (rows alternate R0 / MX)
        n["cmos"] += 1
    m = CFG["margin_sites"] * T.site
    core_w = sites * T.site
    rows = n["cmos"] + n["stscl"]
    my = CFG["margin_rows"] * T.height
    die = [0, 0, round(core_w + 2 * m, 3), round(rows * T.height + 2 * my, 3)]
    core = [round(m, 3), round(my, 3), round(m + core_w, 3), round(my + rows * T.height, 3)]
    return {"rows": n, "die": die, "core": core, "length_um": length}


def part_areas(build_dir: Path) -> list[dict]:
    """Each part of the block: its cells' area (LEF widths x the row height) and the core area it
    would take at its style's row fill (cell area / row_fill of flow/block.json)."""
    out = []
    for name, insts in (("CMOS 4-bit adder", D.cmos_adder()), ("STSCL 4-bit adder with its converters", D.stscl_adder()),
                        ("side block", D.side_block())):
        w = _widths(sorted(D.used_cells(insts)), build_dir)
        for style in ("cmos", "stscl"):
            mine = [i for i in insts if i.style == style]
            if mine:
                area = sum(w[i.cell] for i in mine) * T.height
                out.append({"part": name, "style": style, "instances": len(mine), "cell_area_um2": round(area, 2),
                            "fill": CFG["row_fill"][style], "core_area_um2": round(area / CFG["row_fill"][style], 2)})
    return out


def tap_sites(sites: int) -> list[int]:
    return lu.columns(sites, CFG["first_tap_site"])


STRAPS = ("VGND", "VBN", "VBP")   # over the first tap columns in this order; VPWR over the last


def strap_sites(taps: list[int]) -> dict[str, int]:
    """Each met2 strap over a tap column of its own: VBN's and VBP's via1 lands on the bias rail
    over a tap cell, where no cell metal comes near it; VGND and VPWR take the first and last."""
    if len(taps) < len(STRAPS) + 1:
        raise ValueError(f"flow/block.json: field 'sites_per_row' ({CFG['sites_per_row']}): {len(taps)} tap columns "
                         f"{taps} at the LU.2/LU.3 pitch, the straps {', '.join(STRAPS)}, VPWR need {len(STRAPS) + 1}")
    return {**dict(zip(STRAPS, taps)), "VPWR": taps[-1]}


def bias_site(taps: list[int], straps: dict[str, int], width: int) -> int:
    """The replica-bias cell centred between the VBN and VBP strap columns: every row keeps every
    tap column."""
    a, b = straps["VBN"], straps["VBP"]
    site = (a + b + 1 - width) // 2
    if site <= a or any(site <= t < site + width for t in taps):
        raise ValueError(f"{D.BIAS_CELL}: field 'width' ({width} sites): does not fit between the tap columns "
                         f"{a} and {b}")
    return site


def config(insts, build_dir: Path, wd: Path, fp: dict) -> dict:
    p = phys_cells()
    names = cells_needed(insts)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "site.lef").write_text(lef.site_lef())
    macros = "".join((cell_dir(n, build_dir) / f"{n}.lef").read_text() for n in sorted(set(names)))
    (wd / "cells.lef").write_text("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + macros + "END LIBRARY\n")
    (wd / "block.v").write_text(D.verilog(insts))
    ins, outs = D.io()
    cmos_pins = [x for x in ins + outs if x[0] in "cpq"]
    scl_pins = [x for x in ins + outs if x not in cmos_pins]
    taps = tap_sites(CFG["sites_per_row"])
    straps = strap_sites(taps)
    bias_w = round(_widths([D.BIAS_CELL], build_dir)[D.BIAS_CELL] / T.site)
    power_map = {s: {pin: D.power_net(n, pin) for pin in ("VPWR", "VPB", "VGND", "VNB", "VBN", "VBP")}
                 for s, n in (("cmos", p["tap_cmos"]), ("stscl", p["tap_stscl"]))}
    cfg = {
        "tlef": str(pdk_file(TLEF)), "site_lef": "site.lef", "cells_lef": "cells.lef", "verilog": "block.v",
        "top": D.TOP, "die": fp["die"], "core": fp["core"], "cmos_rows": fp["rows"]["cmos"],
        "site": T.site, "row_height": T.height, "style_of": {n: library.CELLS[n].style for n in names},
        "tap": {"cmos": p["tap_cmos"], "stscl": p["tap_stscl"]}, "tap_sites": taps,
        "spacer": p["spacer"], "spacer_row": fp["rows"]["cmos"] - 1,
        "fill": {"cmos": [[n, library.CELLS[n].width_sites] for n in p["fill_cmos"]],
                 "stscl": [[n, library.CELLS[n].width_sites] for n in p["fill_stscl"]]},
        "power_map": power_map, "power_nets": D.POWER_PINS,
        "sigtype": {"VPWR": "POWER", "VPWR_S": "POWER", "VGND": "GROUND", "VBN": "ANALOG", "VBP": "ANALOG"},
        "density": CFG["density"], "cmos_pins": cmos_pins, "scl_pins": scl_pins,
        "rail_width": T.rail_width, "bias_width": T.bias_width,
        "strap_width": CFG["strap_width"], "bias_strap_width": CFG["bias_strap_width"],
        "strap_sites": straps, "pin_length": CFG["pin_length"],
        "bias_y": {"VBN": T.bias_y("VBN"), "VBP": T.bias_y("VBP")}, "bias_via_offset": CFG["bias_via_offset"],
        "threads": CFG["threads"], "drt_report": "drt.rpt",
        "bias": {"inst": "y_bias", "row": fp["rows"]["cmos"], "site": bias_site(taps, straps, bias_w)},
    }
    (wd / "config.json").write_text(json.dumps(cfg, indent=1))
    return cfg


def run_openroad(wd: Path, log: Path) -> dict:
    for stale in ("stats.json", "block.def", "block.odb", "drt.rpt"):
        (wd / stale).unlink(missing_ok=True)
    p = run(["openroad", "-no_init", "-no_splash", "-exit", "-python", str(FLOW / "block_or.py")], wd, log,
            timeout=CFG["timeout_s"], env={"OMP_NUM_THREADS": str(CFG["threads"])})
    out = p.stdout + p.stderr
    (wd / "openroad.log").write_text(out)
    if not (wd / "stats.json").exists():
        raise ToolError("openroad: the block run wrote no stats.json (see openroad.log)")
    stats = json.loads((wd / "stats.json").read_text())
    stats["drt0073"] = len(re.findall(r"DRT-0073", out))
    stats["drt_violations"] = drt_violations(wd / "drt.rpt", out)
    stats["antenna"] = antenna_violations(out)
    stats["warnings"] = sorted(set(re.findall(r"\[(?:WARNING|ERROR) (\w+-\d+)\]", out)))
    return stats


def drt_violations(report: Path, log: str) -> int:
    if report.exists():
        return len(re.findall(r"^\s*violation type", report.read_text(), re.M))
    m = re.findall(r"Number of violations = (\d+)", log)
    if not m:
        raise ToolError("openroad: no detailed-route violation count found")
    return int(m[-1])


def antenna_violations(log: str) -> int:
    m = re.findall(r"Found (\d+) net violations", log)
    if not m:
        m = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not m:
        raise ToolError("openroad: no antenna check result found")
    return int(m[-1])
