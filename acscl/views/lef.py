"""LEF: our SITE (a tech LEF fragment read after the kit's tech LEF) and one MACRO per cell, from
the same layout objects the GDS is written from; a parser and a region comparison for checking a
LEF against another (Magic's `lef write` of the same GDS).

Pins: a pin is all of its net on the pin's layer: signal pins li1; VPWR/VGND and the STSCL bias
pins met1 (SHAPE ABUTMENT); VPB the nwell of the VPB net, VNB the pwell pin. Everything else on li1 and met1 is OBS (geometry minus the
pin shapes). ANTENNAGATEAREA of an input: gate poly of its net over diffusion; ANTENNADIFFAREA of an
output: the source/drain diffusion (diff minus poly) contacted by its net, plus its tap diffusion.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import gdstk

from ..spec import CellSpec
from ..tech import BIAS_PIN_USE, GRID, LEF_ROUTING_LAYERS, TEMPLATE as T
from ..layout.geom import Layout, Rect

POWER_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "spacer": "CORE SPACER", "decap": "CORE SPACER"}
HEAD = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"

SITE_COMMENT = f"""# acscl tech LEF fragment: the SITE of the acscl rows. Read it after the kit's tech LEF
# (sky130_fd_sc_hd__nom.tlef, which defines the layers and vias) and before acscl.lef.
# One site is {T.site:.2f} um wide; a row is {T.tracks} li1/met1 tracks of {T.track_pitch:.2f} um.
"""

LIBRARY_COMMENT = f"""# acscl standard cells (read after the kit's tech LEF and acscl_tech.lef).
# Cells acscl_cmos__* and acscl_scl__* on SITE {T.site_name} ({T.site:.2f} x {T.height:.2f} um).
# Signal pins are li1. VPWR / VGND are met1 rails on the cell edges (SHAPE ABUTMENT).
# STSCL bias pins: VBN (tail bias, met1 at y = {T.bias_y('VBN'):.3f}) and VBP (load bias, met1 at
# y = {T.bias_y('VBP'):.3f}) run across every acscl_scl__ cell and join by abutment, like the rails.
# They are USE {BIAS_PIN_USE} with SHAPE ABUTMENT: OpenROAD makes their nets special nets
# (add_global_connection -net VBN -pin_pattern {{^VBN$}} -{BIAS_PIN_USE.lower()}), which the
# signal router, the resizer and the timer leave alone; the rows carry them, and the bias generator
# reaches them from above (a strap with vias onto the met1 track), as power reaches the rails.
# ANALOG pins would be routed as signal nets instead, to every cell.
# ANTENNAGATEAREA (inputs): gate poly over diffusion of the pin's net; ANTENNADIFFAREA (outputs):
# source/drain and tap diffusion of the pin's net; um^2, from the layout.
"""


def site_lef() -> str:
    return (SITE_COMMENT + HEAD + "\n"
            f"SITE {T.site_name}\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {T.site:.3f} BY {T.height:.3f} ;\n"
            f"END {T.site_name}\n\nEND LIBRARY\n")


# ------------------------------------------------------------------ geometry
def _polys(rs) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rs]


def _union(rs) -> list[gdstk.Polygon]:
    return gdstk.boolean(_polys(rs), [], "or") if rs else []


def _area(ps) -> float:
    return sum(p.area() for p in ps)


def _g(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def rects_of(polys: list[gdstk.Polygon]) -> list[tuple]:
    """Rectilinear polygons as rectangles: horizontal slabs between vertex y's, then slabs with
    the same x span merged upwards. Deterministic, so a LEF written twice is the same text."""
    if not polys:
        return []
    ys = sorted({_g(y) for p in polys for _, y in p.points})
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        # the slab inset by a quarter grid: a cut along an edge can join two pieces by a zero-width sliver
        e = GRID / 4
        cut = gdstk.boolean(polys, [gdstk.rectangle((-1e4, y0 + e), (1e4, y1 - e))], "and", precision=GRID / 100)
        xs = sorted((_g(a[0]), _g(b[0])) for a, b in (c.bounding_box() for c in cut))
        merged = []
        for x0, x1 in xs:
            if merged and x0 <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
            else:
                merged.append((x0, x1))
        slabs.append((y0, y1, merged))
    out, open_ = [], {}
    for y0, y1, spans in slabs:
        nxt = {}
        for s in spans:
            if s in open_ and open_[s][1] == y0:
                nxt[s] = (open_.pop(s)[0], y1)
            else:
                nxt[s] = (y0, y1)
        out += [(x0, a, x1, b) for (x0, x1), (a, b) in open_.items()]
        open_ = nxt
    out += [(x0, a, x1, b) for (x0, x1), (a, b) in open_.items()]
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def antenna(spec: CellSpec, lay: Layout) -> dict[str, list[tuple[str, float]]]:
    """pin -> [("ANTENNAGATEAREA", um^2), ("ANTENNADIFFAREA", um^2)]: gate area for inputs (and for
    outputs that also drive a gate, as a tie cell's do), diffusion area for outputs (and for inputs
    that reach diffusion)."""
    diff = _union(lay.on("diff"))
    sd = gdstk.boolean(diff, _union(lay.on("poly")), "not") if diff else []
    out = {}
    for p in tuple(spec.inputs) + tuple(spec.outputs):
        gate = round(_area(gdstk.boolean(_polys([r for r in lay.on("poly") if r.net == p]), diff, "and")), 6)
        lic = _polys([r for r in lay.on("licon1") if r.net == p])
        dif = sum(s.area() for s in sd if any(gdstk.boolean([s], [c], "and") for c in lic))
        dif = round(dif + _area(_union([r for r in lay.on("tap") if r.net == p])), 6)
        out[p] = ([("ANTENNAGATEAREA", gate)] if p in spec.inputs or gate > 0 else []) + \
                 ([("ANTENNADIFFAREA", dif)] if p in spec.outputs or dif > 0 else [])
    return out


# ------------------------------------------------------------------ writer
def _use(name: str) -> str:
    if name in POWER_USE:
        return POWER_USE[name]
    if name in ("VBN", "VBP"):
        return BIAS_PIN_USE
    return "SIGNAL"


def pin_shapes(lay: Layout) -> dict[str, tuple[str, list[gdstk.Polygon]]]:
    """pin -> (LEF layer, region): all of the pin's net on the pin's layer, so no part of a pin's
    own metal is left as an obstruction beside it (VPB: the nwell of its net, as in the kit's cells)."""
    out = {}
    for name, pin in lay.pins.items():
        layer = "nwell" if name == "VPB" else pin.layer
        out[name] = (layer, _union([r for r in lay.on(layer) if r.net == name] + pin.rects))
    return out


def _rect_lines(polys, indent="        ") -> list[str]:
    return [f"{indent}RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects_of(polys)]


def macro(spec: CellSpec, lay: Layout) -> str:
    L = [f"MACRO {spec.name}", f"  CLASS {CLASS.get(spec.kind, 'CORE')} ;", f"  FOREIGN {spec.name} ;",
         "  ORIGIN 0.000 0.000 ;", f"  SIZE {lay.width:.3f} BY {lay.height:.3f} ;", "  SYMMETRY X Y ;",
         f"  SITE {T.site_name} ;"]
    ant = antenna(spec, lay)
    shapes = pin_shapes(lay)
    for name, pin in lay.pins.items():
        use = _use(name)
        direction = "INOUT" if use != "SIGNAL" else pin.direction
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL" and pin.layer == "met1":
            L.append("    SHAPE ABUTMENT ;")
        L += [f"    {k} {v:.6f} ;" for k, v in ant.get(name, [])]
        layer, region = shapes[name]
        L += ["    PORT", f"      LAYER {layer} ;"] + _rect_lines(region) + ["    END", f"  END {name}"]
    obs = []
    for layer in LEF_ROUTING_LAYERS:
        pins = [p for lyr, ps in shapes.values() if lyr == layer for p in ps]
        rest = gdstk.boolean(_union(lay.on(layer)), pins, "not")
        if rest:
            obs += [f"      LAYER {layer} ;"] + _rect_lines(rest)
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {spec.name}")
    return "\n".join(L) + "\n"


def library(macros: list[str]) -> str:
    return LIBRARY_COMMENT + HEAD + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


# ------------------------------------------------------------------ reader and comparison
@dataclass
class LefPin:
    name: str
    use: str = ""
    direction: str = ""
    antenna: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)   # layer -> [(x0, y0, x1, y1)]


@dataclass
class LefMacro:
    name: str
    size: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)


_RECT = re.compile(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)")


def parse(text: str) -> dict[str, LefMacro]:
    """The MACROs of a LEF text: SIZE, SITE, pins (USE, DIRECTION, antenna, RECTs by layer), OBS."""
    out, m, pin, target, layer = {}, None, None, None, None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip().rstrip(";").strip()
        if not line:
            continue
        w = line.split()
        if w[0] == "MACRO":
            m = out.setdefault(w[1], LefMacro(w[1]))
        elif m is None:
            continue
        elif w[0] == "SIZE":
            m.size = (float(w[1]), float(w[3]))
        elif w[0] == "SITE" and pin is None:
            m.site = w[1]
        elif w[0] == "PIN":
            pin = m.pins.setdefault(w[1], LefPin(w[1]))
        elif w[0] == "OBS":
            target, layer = m.obs, None
        elif w[0] == "PORT" and pin is not None:
            target, layer = pin.layers, None
        elif w[0] == "LAYER" and target is not None:
            layer = w[1]
            target.setdefault(layer, [])
        elif w[0] == "RECT" and target is not None:
            x0, y0, x1, y1 = map(float, _RECT.match(line).groups())
            target[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif w[0] == "END":
            if len(w) > 1 and pin is not None and w[1] == pin.name:
                pin, target = None, None
            elif len(w) > 1 and w[1] == m.name:
                m, pin, target = None, None, None
            elif target is not None and pin is None and target is m.obs:
                target = None
        elif pin is not None and w[0] == "USE":
            pin.use = w[1]
        elif pin is not None and w[0] == "DIRECTION":
            pin.direction = w[1]
        elif pin is not None and w[0].startswith("ANTENNA"):
            pin.antenna[w[0]] = float(w[1])
    return out


def _region(rects) -> list[gdstk.Polygon]:
    return gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in rects], [], "or") if rects else []


def _differ(a, b) -> float:
    """Area where two rectangle lists differ, um^2."""
    return _area(gdstk.boolean(_region(a), _region(b), "xor"))


EPS_AREA = GRID * GRID / 2   # below one grid square: the same shapes


def compare(ours: LefMacro, ref: LefMacro, antenna_pins: tuple = ()) -> list[str]:
    """Where our macro disagrees with a reference made from the same GDS by another tool
    (Magic's `lef write`, whose pins are the whole net on every layer). Checked:
    - the same pins and SIZE;
    - each of our pins, on each of its layers, covers exactly the reference pin's region there
      (a pin moved off its shape, or one short of its li1, is named);
    - on every routing layer, our pins and OBS together cover exactly the reference's pins and OBS;
    - antenna areas of antenna_pins equal (within half a grid square)."""
    bad = []
    if set(ours.pins) != set(ref.pins):
        bad.append(f"{ours.name}: pins {sorted(ours.pins)} vs {sorted(ref.pins)}")
    if any(abs(a - b) > GRID / 2 for a, b in zip(ours.size, ref.size)) or len(ours.size) != 2:
        bad.append(f"{ours.name}: SIZE {ours.size} vs {ref.size}")
    for name, p in ours.pins.items():
        r = ref.pins.get(name)
        if r is None:
            continue
        for layer, rects in p.layers.items():
            d = _differ(rects, r.layers.get(layer, []))
            if d > EPS_AREA:
                bad.append(f"{ours.name}: pin {name} on {layer} differs from its shapes by {d:.4f} um^2")
        if name in antenna_pins:
            for k in set(p.antenna) | set(r.antenna):
                a, b = p.antenna.get(k), r.antenna.get(k)
                if a is None or b is None or abs(a - b) > EPS_AREA:
                    bad.append(f"{ours.name}: pin {name} {k} {a} vs {b}")
    for layer in LEF_ROUTING_LAYERS:
        def cover(m):
            return [x for p in m.pins.values() for x in p.layers.get(layer, [])] + m.obs.get(layer, [])
        d = _differ(cover(ours), cover(ref))
        if d > EPS_AREA:
            bad.append(f"{ours.name}: pins + OBS on {layer} differ by {d:.4f} um^2")
    return bad
