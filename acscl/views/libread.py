"""Reading the library's Liberty files for the views (specify delays, datasheet tables).
Nothing here makes a number: every value comes from a .lib file, in that file's units."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _scale(text: str) -> float:
    """'1ns' -> 1e-9, '1nW' -> 1e-9, '1pf' -> 1e-12 (the SI factor of a Liberty unit string)."""
    m = re.match(r"\s*([\d.eE+-]+)\s*([fpnum]?)", str(text).strip('"'))
    if not m:
        raise ValueError(f"Liberty unit {text!r} not understood")
    return float(m.group(1)) * _UNIT[m.group(2)]


@dataclass
class Table:
    slew: np.ndarray      # input transition, s
    load: np.ndarray      # output load, F
    values: np.ndarray    # [slew, load], s or J

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation, extrapolated linearly past the edges (as a timer does)."""
        def weights(axis, v):
            if len(axis) == 1:
                return 0, 0, 0.0
            i = int(np.clip(np.searchsorted(axis, v) - 1, 0, len(axis) - 2))
            return i, i + 1, (v - axis[i]) / (axis[i + 1] - axis[i])
        i0, i1, a = weights(self.slew, slew)
        j0, j1, b = weights(self.load, load)
        v = self.values
        return float((1 - a) * (1 - b) * v[i0, j0] + a * (1 - b) * v[i1, j0]
                     + (1 - a) * b * v[i0, j1] + a * b * v[i1, j1])


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    tables: dict = field(default_factory=dict)   # cell_rise, cell_fall, rise_transition, ...


@dataclass
class LibCell:
    name: str
    area: float | None
    pin_cap: dict                 # input pin -> F
    arcs: list                    # [Arc]
    energy: list                  # [(pin, related, {"rise_power": Table, ...})], J
    leakage: float | None         # W (cell_leakage_power)
    leakage_states: list          # [(when, W)]
    attrs: dict                   # other simple attributes of the cell, as text


@dataclass
class Library:
    path: Path
    name: str
    attrs: dict
    cells: dict


def _num_list(v) -> list[float]:
    s = v if isinstance(v, str) else ",".join(str(x) for x in (v if isinstance(v, (list, tuple)) else [v]))
    return [float(x) for x in re.split(r"[,\s\"\\]+", s) if x]


def _attr(group, name, default=None):
    try:
        v = group[name]
    except (KeyError, IndexError):
        return default
    return default if v is None else v


def _index(group, k):
    for a in group.attributes:
        if a.name == f"index_{k}":
            return _num_list(a.value)
    return None


def _table(g, templates, tscale, cscale, vscale) -> Table:
    tmpl = templates.get(str(g.args[0]).strip('"'), {}) if g.args else {}
    vars_ = tmpl.get("vars", ["input_net_transition", "total_output_net_capacitance"])
    i1 = _index(g, 1) or tmpl.get("index_1") or [0.0]
    i2 = _index(g, 2) or tmpl.get("index_2") or [0.0]
    vals = np.array(g.get_array("values"), dtype=float) * vscale
    vals = vals.reshape(len(i1), len(i2)) if vals.size == len(i1) * len(i2) else vals.reshape(len(i1), -1)
    idx = {vars_[0]: np.array(i1)}
    if len(vars_) > 1:
        idx[vars_[1]] = np.array(i2)
    slew_key = next((k for k in idx if "transition" in k), None)
    load_key = next((k for k in idx if "capacitance" in k), None)
    slew = idx.get(slew_key, np.array([0.0])) * tscale
    load = idx.get(load_key, np.array([0.0])) * cscale
    if vars_[0] == load_key:   # stored [load, slew]
        vals = vals.T
    return Table(slew, load, vals)


def read(path: Path) -> Library:
    lib = parse_liberty(Path(path).read_text())
    tscale = _scale(_attr(lib, "time_unit", "1ns"))
    cap = lib["capacitive_load_unit"] if "capacitive_load_unit" in [a.name for a in lib.attributes] else None
    cscale = float(cap[0]) * _UNIT[str(cap[1]).strip('"')[0].lower()] if cap else 1e-12
    pscale = _scale(_attr(lib, "leakage_power_unit", "1nW"))
    vscale = _scale(_attr(lib, "voltage_unit", "1V"))
    escale = cscale * vscale * vscale     # internal power tables are in cap unit x voltage unit^2
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            vars_ = [str(_attr(t, f"variable_{k}")).strip('"') for k in (1, 2, 3) if _attr(t, f"variable_{k}")]
            templates[str(t.args[0]).strip('"')] = {"vars": vars_, "index_1": _index(t, 1), "index_2": _index(t, 2)}
    cells = {}
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        caps, arcs, energy = {}, [], []
        for p in c.get_groups("pin"):
            pname = str(p.args[0]).strip('"')
            if str(_attr(p, "direction", "")).strip('"') == "input" and _attr(p, "capacitance") is not None:
                caps[pname] = float(_attr(p, "capacitance")) * cscale
            for t in p.get_groups("timing"):
                if _attr(t, "when") is not None:
                    continue   # a sensitizing state's own group: the unconditional one is the arc
                arc = Arc(str(_attr(t, "related_pin", "")).strip('"'), pname,
                          str(_attr(t, "timing_sense", "non_unate")).strip('"'))
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    gs = t.get_groups(k)
                    if gs:
                        arc.tables[k] = _table(gs[0], templates, tscale, cscale, tscale)
                if arc.tables:
                    arcs.append(arc)
            for ip in p.get_groups("internal_power"):
                tabs = {k: _table(ip.get_groups(k)[0], templates, tscale, cscale, escale)
                        for k in ("rise_power", "fall_power") if ip.get_groups(k)}
                if tabs:
                    energy.append((pname, str(_attr(ip, "related_pin", "")).strip('"'), tabs))
        lk = _attr(c, "cell_leakage_power")
        states = [(str(_attr(g, "when", "")).strip('"'), float(_attr(g, "value")) * pscale)
                  for g in c.get_groups("leakage_power") if _attr(g, "value") is not None]
        attrs = {a.name: str(a.value).strip('"') for a in c.attributes}
        cells[name] = LibCell(name, float(_attr(c, "area")) if _attr(c, "area") is not None else None,
                              caps, arcs, energy, float(lk) * pscale if lk is not None else None, states, attrs)
    return Library(Path(path), str(lib.args[0]).strip('"') if lib.args else "",
                   {a.name: str(a.value).strip('"') for a in lib.attributes}, cells)


def files(lib_dir: Path) -> list[Path]:
    return sorted(Path(lib_dir).rglob("*.lib"))


def for_corner(lib_dir: Path, corner: str, cell: str | None = None) -> list[Path]:
    """The .lib files under lib_dir whose name carries the corner name (and, if given, that hold
    the cell: a cheap text search, so not every file is parsed)."""
    out = []
    for p in files(lib_dir):
        if corner in p.stem and (cell is None or f"{cell}" in p.read_text()):
            out.append(p)
    return out


_CACHE: dict = {}


def load(path: Path) -> Library:
    key = (str(path), Path(path).stat().st_mtime)
    if key not in _CACHE:
        _CACHE[key] = read(path)
    return _CACHE[key]


def fo4_point(lib: Library, unit_cell: str, fanout: int) -> tuple[float, float] | None:
    """(slew s, load F) where a library's unit cell drives `fanout` copies of itself: the load is
    fanout x its input capacitance, the slew the unit's own output transition there (fixed point,
    starting from the table's smallest slew)."""
    u = lib.cells.get(unit_cell)
    if u is None or not u.pin_cap or not u.arcs:
        return None
    load = fanout * next(iter(u.pin_cap.values()))
    arc = u.arcs[0]
    tr = [arc.tables[k] for k in ("rise_transition", "fall_transition") if k in arc.tables]
    if not tr:
        return None
    slew = float(tr[0].slew[0])
    for _ in range(20):
        new = sum(t.at(slew, load) for t in tr) / len(tr)
        if abs(new - slew) <= 1e-6 * max(new, 1e-30):
            break
        slew = new
    return slew, load
