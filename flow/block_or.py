"""OpenROAD driver of the block (run as `openroad -python block_or.py` in its work folder, next to
config.json that acscl/block writes). Tcl stages come from floorplan.tcl, place.tcl and route.tcl beside
this file; the steps OpenROAD's Tcl has no command for with our template are done on the database here:
row regions (fences), tap columns, the spacer, fill by style, and the special nets (met1 rails from the
cells, met2 straps with via1 onto the rails, VBN/VBP straps onto the bias rails over tap cells)."""
import json
import os
import sys
import time

import odb
import openroad

HERE = os.path.dirname(os.path.abspath(__file__))
cfg = json.load(open("config.json"))
tech = openroad.Tech()
design = openroad.Design(tech)
T0 = time.time()
times = {}


def tcl(cmd):
    design.evalTclString(cmd)


def tcl_file(name, **vars):
    for k, v in vars.items():
        if isinstance(v, (list, tuple)):
            v = "{" + " ".join(str(x) for x in v) + "}"
        tcl(f"set {k} {{{v}}}" if not str(v).startswith("{") else f"set {k} {v}")
    tcl(f"if {{[catch {{source {os.path.join(HERE, name)}}} err]}} {{puts \"BLOCK error in {name}: $err\"; exit 1}}")


def stamp(stage):
    times[stage] = round(time.time() - T0 - sum(times.values()), 2)
    print(f"BLOCK stage {stage} done ({times[stage]} s)", flush=True)


def um(v):
    return int(round(v * 1000))


tcl_file("floorplan.tcl", tlef=cfg["tlef"], site_lef=cfg["site_lef"], cells_lef=cfg["cells_lef"],
         verilog=cfg["verilog"], top=cfg["top"], die=cfg["die"], core=cfg["core"])
block = design.getBlock()
db = block.getDataBase()
rows = sorted(block.getRows(), key=lambda r: r.getOrigin()[1])
ncmos = cfg["cmos_rows"]
site_w = um(cfg["site"])
row_h = um(cfg["row_height"])
x0 = rows[0].getOrigin()[0]
nsites = rows[0].getSiteCount()
style_of = cfg["style_of"]          # master -> "cmos" / "stscl"


def row_style(i):
    return "cmos" if i < ncmos else "stscl"


# ---- fences: CMOS rows and STSCL rows
ymid = rows[ncmos].getOrigin()[1]
ytop = rows[-1].getOrigin()[1] + row_h
xend = x0 + nsites * site_w
regions = {}
for style, (ya, yb) in (("cmos", (rows[0].getOrigin()[1], ymid)), ("stscl", (ymid, ytop))):
    r = odb.dbRegion_create(block, f"rows_{style}")
    r.setRegionType("EXCLUSIVE")   # a fence: its cells inside, no others
    odb.dbBox_create(r, x0, ya, xend, yb)
    g = odb.dbGroup_create(r, f"cells_{style}")
    regions[style] = g
for inst in block.getInsts():
    regions[style_of[inst.getMaster().getName()]].addInst(inst)


# ---- tap columns (the same site in every row) and the spacer
def master(name):
    m = db.findMaster(name)
    if m is None:
        sys.exit(f"BLOCK error: no master {name}")
    return m


def place(name, mname, i_row, site, status="FIRM"):
    row = rows[i_row]
    inst = odb.dbInst_create(block, master(mname), name)
    ox, oy = row.getOrigin()
    orient = row.getOrient()
    inst.setOrient(orient)
    inst.setLocation(ox + site * site_w, oy)
    inst.setPlacementStatus(status)
    return inst


# the replica-bias cell is placed first, in the lowest STSCL row between two tap columns
b = cfg["bias"]
inst = block.findInst(b["inst"])
r = rows[b["row"]]
inst.setOrient(r.getOrient())
inst.setLocation(r.getOrigin()[0] + b["site"] * site_w, r.getOrigin()[1])
inst.setPlacementStatus("FIRM")
for i in range(len(rows)):
    for k, s in enumerate(cfg["tap_sites"]):
        place(f"tap_r{i}_c{k}", cfg["tap"][row_style(i)], i, s)
sp = place("spacer_0", cfg["spacer"], cfg["spacer_row"], nsites - 1)
stamp("floorplan")

# ---- global connections (power pins to block nets); the nets are special (not signal-routed)
for inst in block.getInsts():
    st = style_of[inst.getMaster().getName()]
    for it in inst.getITerms():
        pin = it.getMTerm().getName()
        net = cfg["power_map"][st].get(pin)
        if net is None:
            continue
        n = block.findNet(net) or odb.dbNet_create(block, net)
        n.setSpecial()
        n.setSigType(it.getMTerm().getSigType())   # as the cells' LEF declares the pin
        it.connect(n)
for net in cfg["power_nets"]:
    n = block.findNet(net) or odb.dbNet_create(block, net)
    n.setSpecial()

# IO pins keep off the met2 tracks the straps take at the top and bottom edges
excl = []
for net, s in cfg["strap_sites"].items():
    xc = (x0 + s * site_w + site_w // 2) / 1000
    for edge in ("top", "bottom"):
        excl += ["-exclude", f"{edge}:{xc - 0.7:.3f}-{xc + 0.7:.3f}"]
tcl_file("place.tcl", density=cfg["density"], cmos_pins=cfg["cmos_pins"], scl_pins=cfg["scl_pins"],
         exclude=excl)
stamp("place")

# ---- fill: each row's gaps with its own style's fill cells, widest first
occ = {i: [] for i in range(len(rows))}
for inst in block.getInsts():
    b = inst.getBBox()
    for i, r in enumerate(rows):
        oy = r.getOrigin()[1]
        if b.yMin() < oy + row_h and b.yMax() > oy:
            occ[i].append(((b.xMin() - x0) // site_w, (b.xMax() - x0) // site_w))
nfill = 0
for i in range(len(rows)):
    free = [True] * nsites
    for a, b in occ[i]:
        for s in range(max(a, 0), min(b, nsites)):
            free[s] = False
    s = 0
    while s < nsites:
        if not free[s]:
            s += 1
            continue
        e = s
        while e < nsites and free[e]:
            e += 1
        gap = e - s
        for mname, w in cfg["fill"][row_style(i)]:
            while gap >= w:
                place(f"fill_{nfill}", mname, i, s, "PLACED")
                nfill += 1
                s += w
                gap -= w
        s = e
stamp("fill")

# ---- special nets: met1 rails (the cells' own, recorded as followpins), met2 straps, via1 onto the rails
tech_db = db.getTech()
L = {n: tech_db.findLayer(n) for n in ("met1", "met2", "via")}
v12 = tech_db.findVia("M1M2_PR")
# the bias rails are 0.19 wide: a via1 whose met1 keeps m1.2 from the supply rails, over tap cells only
bias_via = odb.dbVia_create(block, "acscl_bias_via1")
odb.dbBox_create(bias_via, L["via"], -75, -75, 75, 75)
odb.dbBox_create(bias_via, L["met1"], -160, -130, 160, 130)
odb.dbBox_create(bias_via, L["met2"], -130, -160, 130, 160)
swires = {}


def swire(net):
    if net not in swires:
        swires[net] = odb.dbSWire_create(block.findNet(net), "ROUTED")
    return swires[net]


def rail_nets(i):
    """(net, y) of the bottom and top rails of row i (R0: VGND below; MX: supply below)."""
    r = rows[i]
    oy = r.getOrigin()[1]
    sup = cfg["power_map"][row_style(i)]["VPWR"]
    if r.getOrient() == "R0":
        return [("VGND", oy), (sup, oy + row_h)]
    return [(sup, oy), ("VGND", oy + row_h)]


rail_w = um(cfg["rail_width"])
for i in range(len(rows)):
    for net, y in rail_nets(i):
        odb.dbSBox_create(swire(net), L["met1"], x0, y - rail_w // 2, xend, y + rail_w // 2, "FOLLOWPIN")
# the STSCL rows' bias rails too: the router keeps its wires and vias m1.2 from them in the gaps
# that fill cells take (it does not see a filler's pins; a via1 on the track beside a bias rail
# in such a gap was left 0.125 um from the rail)
bias_w = um(cfg["bias_width"])
for i in range(ncmos, len(rows)):
    oy = rows[i].getOrigin()[1]
    for net in ("VBN", "VBP"):
        yc = um(cfg["bias_y"][net])
        y = oy + yc if rows[i].getOrient() == "R0" else oy + row_h - yc
        odb.dbSBox_create(swire(net), L["met1"], x0, y - bias_w // 2, xend, y + bias_w // 2, "FOLLOWPIN")

die = block.getDieArea()
site_cx = lambda s: x0 + s * site_w + site_w // 2
pins = {}


def strap(net, s, ya, yb, width, vias):
    x = site_cx(s)
    odb.dbSBox_create(swire(net), L["met2"], x - width // 2, ya, x + width // 2, yb, "STRIPE")
    for (via, y) in vias:
        odb.dbSBox_create(swire(net), via, x, y, "STRIPE")
    for edge_y in (ya, yb):
        if edge_y in (die.yMin(), die.yMax()):
            pins.setdefault(net, []).append((x - width // 2, edge_y - (0 if edge_y == die.yMin() else 0), x + width // 2, edge_y))


sw = um(cfg["strap_width"])
col = cfg["strap_sites"]
rail_ys = {}
for i in range(len(rows)):
    for net, y in rail_nets(i):
        rail_ys.setdefault(net, set()).add(y)
scl0 = rows[ncmos].getOrigin()[1]
pin_len = um(cfg["pin_length"])
for net, s, ya, yb in (("VGND", col["VGND"], die.yMin(), die.yMax()),
                       ("VPWR", col["VPWR"], die.yMin(), scl0 - um(0.5)),
                       (cfg["power_map"]["stscl"]["VPWR"], col["VPWR"], scl0 + um(1.0), die.yMax())):
    ys = sorted(y for y in rail_ys.get(net, ()) if ya <= y <= yb)
    strap(net, s, ya, yb, sw, [(v12, y) for y in ys])
bias_off = um(cfg["bias_via_offset"])
for net in ("VBN", "VBP"):
    vias = []
    for i in range(ncmos, len(rows)):
        r = rows[i]
        oy = r.getOrigin()[1]
        yc = um(cfg["bias_y"][net])
        # the via is moved off the rail centre away from the supply rail beside it (m1.2)
        dy = bias_off if net == "VBN" else -bias_off
        y = oy + yc + dy if r.getOrient() == "R0" else oy + row_h - yc - dy
        vias.append((bias_via, y))
    strap(net, col[net], scl0 + um(0.3), die.yMax(), um(cfg["bias_strap_width"]), vias)

# block pins of the special nets on met2 at the strap ends
for net, boxes in pins.items():
    n = block.findNet(net)
    bt = n.getBTerms()[0] if n.getBTerms() else odb.dbBTerm_create(n, net)
    bt.setIoType("INOUT")
    bt.setSigType(n.getSigType())
    for (xa, ye, xb, _) in boxes:
        bp = odb.dbBPin_create(bt)
        if ye == die.yMin():
            odb.dbBox_create(bp, L["met2"], xa, ye, xb, ye + pin_len)
        else:
            odb.dbBox_create(bp, L["met2"], xa, ye - pin_len, xb, ye)
        bp.setPlacementStatus("FIRM")
stamp("pdn")

tcl_file("route.tcl", threads=cfg["threads"], drt_report=cfg["drt_report"])
stamp("route")

tcl("write_def block.def")
tcl("write_db block.odb")
tcl("report_design_area")
# wire length of signal nets from the routed wires
wl = 0
for net in block.getNets():
    if net.isSpecial():
        continue
    w = net.getWire()
    if w is not None:
        wl += w.getLength()
core = block.getCoreArea()
cell_area = sum(i.getMaster().getWidth() * i.getMaster().getHeight() for i in block.getInsts()
                if i.getMaster().getType() not in ("CORE_SPACER", "CORE_WELLTAP") and not i.getName().startswith(("fill_", "tap_")))
stats = {"die_um": [die.dx() / 1000, die.dy() / 1000], "core_um": [core.dx() / 1000, core.dy() / 1000],
         "rows": len(rows), "cmos_rows": ncmos, "sites_per_row": nsites,
         "cell_area_um2": cell_area / 1e6, "core_area_um2": core.dx() * core.dy() / 1e6,
         "wire_length_um": wl / 1000, "fills": nfill, "times": times,
         "insts": {m: sum(1 for i in block.getInsts() if i.getMaster().getName() == m)
                   for m in sorted({i.getMaster().getName() for i in block.getInsts()})}}
# access points per master pin from the router's pin access
aps = {}
for ap in block.getAccessPoints():
    if ap.getMPin() is None:   # block pins
        continue
    mt = ap.getMPin().getMTerm()
    aps.setdefault(f"{mt.getMaster().getName()}/{mt.getName()}", set()).add(tuple(ap.getPoint()))
stats["access_points"] = {k: len(v) for k, v in sorted(aps.items())}
stats["signal_pins"] = sorted({f"{i.getMaster().getName()}/{it.getMTerm().getName()}" for i in block.getInsts()
                               for it in i.getITerms() if it.getNet() is not None and not it.getNet().isSpecial()})
# the instances this script added (taps, spacer, fill): the powered netlist needs them
stats["added"] = sorted([i.getName(), i.getMaster().getName()] for i in block.getInsts()
                        if i.getName().startswith(("tap_", "fill_", "spacer_")))
json.dump(stats, open("stats.json", "w"), indent=1)
print("BLOCK done", flush=True)
