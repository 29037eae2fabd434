"""The routed block (`make block`): design -> OpenROAD (floorplan, taps, place, fill, special nets,
route, antenna) -> merged GDS -> Magic and KLayout DRC -> Magic extraction -> netgen LVS ->
ngspice on the extraction against Icarus -> OpenSTA when the library's Liberty exists.
Everything goes to <build>/block/; run() returns one record and report.write() renders it."""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as library
from ..flow import cell_dir
from ..verify import klayout_drc, magic
from . import design as D
from . import lvs as L
from . import merge, place_route as P, route_c, sim as S, sta


def run(build_dir: Path, progress=print) -> dict:
    build_dir = Path(build_dir)
    wd = build_dir / "block"
    wd.mkdir(parents=True, exist_ok=True)
    log = wd / "tools.log"
    rec: dict = {"times": {}}
    t0 = time.time()

    def lap(name, t):
        rec["times"][name] = round(time.time() - t, 1)
        progress(f"block: {name} done ({rec['times'][name]} s)")

    t = time.time()
    P.require_bias(build_dir)
    rec["bias_cell"] = D.BIAS_CELL
    insts = D.design()
    P.ensure_layouts(P.cells_needed(insts), build_dir, progress)
    lap("cell layouts", t)

    t = time.time()
    fp = P.floorplan(insts, build_dir)
    cfg = P.config(insts, build_dir, wd / "or", fp)
    rec["floorplan"] = fp
    rec["parts"] = P.part_areas(build_dir)
    rec["openroad"] = P.run_openroad(wd / "or", log)
    lap("openroad", t)

    names = sorted(cfg["style_of"])
    used = set(rec["openroad"]["insts"])
    rec["cells_missing"] = sorted(set(library.CELLS) - used)

    t = time.time()
    gds = merge.merge(wd / "or" / "block.def", [Path(cfg["tlef"]), wd / "or" / "site.lef", wd / "or" / "cells.lef"],
                      [cell_dir(n, build_dir) / f"{n}.gds" for n in names], D.TOP, wd / "gds" / f"{D.TOP}.gds")
    lap("merge", t)

    t = time.time()
    with ThreadPoolExecutor(max_workers=2) as ex:   # the two decks side by side, one core each
        # each deck writes only into its own folder, its tool log too
        fm = ex.submit(magic.drc, gds, D.TOP, wd / "drc" / "magic", wd / "drc" / "magic" / "tools.log")
        fk = ex.submit(klayout_drc.drc, gds, D.TOP, wd / "drc" / "klayout", wd / "drc" / "klayout" / "tools.log")
        rec["magic_drc"], rec["klayout_drc"] = fm.result(), fk.result()
    lap("drc", t)

    def lvs():
        t, own = time.time(), wd / "lvs" / "tools.log"
        net = magic.extract(gds, D.TOP, wd / "ext_lvs", own, parasitics=False)
        v = L.powered_verilog(insts, rec["openroad"]["added"], wd / f"{D.TOP}.powered.v")
        cs = L.schematics(names, build_dir, wd / "cells.sch.spice")
        rec["lvs"], _ = L.lvs(net, v, cs, wd / "lvs", own)
        lap("lvs", t)

    def sim():
        t, own = time.time(), wd / "sim" / "tools.log"
        exp = S.golden(wd / "or" / "block.v", insts, wd / "sim" / "golden", own)
        rc, hier = S.extract_c(gds, wd / "ext_c", own)
        rec["route_c"] = route_c.measure(hier, D.TOP)
        rec["sim"] = S.simulate(rc, exp, wd / "sim")
        rec["sim"]["expected"] = exp
        lap("sim", t)

    # extraction and LVS beside extraction and simulation: each in its folders, with its own log
    with ThreadPoolExecutor(max_workers=2) as ex:
        for f in (ex.submit(lvs), ex.submit(sim)):
            f.result()

    t = time.time()
    rec["sta"] = sta.run(wd / "or", wd / "sta", log)
    lap("sta", t)
    rec["times"]["total"] = round(time.time() - t0, 1)
    rec["clean"] = verdict(rec)[0]
    (wd / "block.json").write_text(json.dumps(rec, indent=1, default=str))
    return rec


def verdict(rec: dict) -> tuple[bool, list[str]]:
    o = rec["openroad"]
    bad = []
    if o["drt0073"]:
        bad.append(f"DRT-0073 x{o['drt0073']}")
    if o["drt_violations"]:
        bad.append(f"detailed-route DRC {o['drt_violations']}")
    if o["antenna"]:
        bad.append(f"antenna {o['antenna']}")
    if rec["magic_drc"]:
        bad.append(f"Magic DRC {sum(rec['magic_drc'].values())}")
    if rec["klayout_drc"]:
        bad.append(f"KLayout DRC {sum(rec['klayout_drc'].values())}")
    if rec["lvs"] != "match":
        bad.append(f"LVS {rec['lvs']}")
    if "sim" in rec and not rec["sim"]["pass"]:
        bad.append("simulation: " + "; ".join(rec["sim"]["fails"][:4]))
    if rec["cells_missing"]:
        bad.append("cells not used: " + ", ".join(rec["cells_missing"]))
    u = o["cell_area_um2"] / o["core_area_um2"]
    if u < 0.5:
        bad.append(f"utilisation {u:.2f} < 0.50")
    return not bad, bad
