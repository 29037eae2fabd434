"""The sizes the sizing loop chose, one small data file (acscl/cells/sizes.json, keyed by cell
name) that the cell builders read. A cell with no entry keeps its builder's constants, which are
also the loop's start point; the STSCL unit's entry is required. The file is checked when it is
read (and an entry before it is written): a file that does not parse, an unknown entry or field,
a value off the manufacturing grid or out of its range is a SizesError naming the file, the entry
and the field. Imports only the rule table (tech.py, which imports nothing of the library); the corners
(corners.py) read the unit's V_SW from here."""
from __future__ import annotations

import json
from contextlib import contextmanager
from pathlib import Path

from .. import tech

PATH = Path(__file__).resolve().parent.parent / "cells" / "sizes.json"
NAME = "acscl/cells/sizes.json"
_override: dict[str, dict] = {}
_cache: dict[str, dict] | None = None


class SizesError(ValueError):
    def __init__(self, entry: str | None, field: str | None, why: str, name: str = NAME):
        where = name + (f": entry {entry!r}" if entry else "") + (f": field {field!r}" if field else "")
        super().__init__(f"{where}: {why}")


def load(path: Path, name: str = NAME) -> dict[str, dict]:
    """The table in `path`, every entry checked (see check)."""
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise SizesError(None, None, f"does not parse as JSON ({e.msg} at line {e.lineno}, column {e.colno})", name)
    if not isinstance(data, dict):
        raise SizesError(None, None, f"holds a {type(data).__name__}, not an object of entries", name)
    for entry, values in data.items():
        check(entry, values, name)
    return data


def table() -> dict[str, dict]:
    global _cache
    if _cache is None:
        if not PATH.exists():
            raise SizesError(None, None, "is missing (the STSCL unit's entry is required)")
        _cache = load(PATH)
    return _cache


# The STSCL unit: the load (model, W, L) and its finger count ("load_fingers": each finger the
# load's W, the fingers in parallel in one island) and the tail finger (W, L) every gate and the
# replica-bias cell share, the swing V_SW the replica sets, the input pair (W, L) of every STSCL
# cell without a pair of its own (the converters and the replica's pair copy always), the
# replica-bias cell's number of replica loads in parallel ("replicas", each on two tail fingers of
# its own) and of amplifier mirror fingers per side ("mirror_fingers"); optionally the replica-bias
# cell's amplifier mirror finger (W, L) ("mirror"; without it the builder keeps cells/stscl.py's
# MIRROR). One VBN / VBP
# pair serves a row, so these are chosen once for the library (`make size-unit`), not per cell.
UNIT = "stscl_unit"
UNIT_FIELDS = ("load", "load_fingers", "mirror_fingers", "pair", "replicas", "tail", "vsw")
LOAD_MODELS = ("pfet_01v8", "pfet_01v8_hvt")


def unit() -> dict:
    """The library's STSCL unit: the table's entry (an error when there is none, or when an
    override lacks a required field: no field has a default)."""
    u = sizes(UNIT)
    if not u:
        raise SizesError(UNIT, None, "missing: the library's STSCL unit is required (`make size-unit "
                         "SIZE_ARGS=--write` chooses it)")
    _required(u)
    return u


def _required(values: dict, name: str = NAME) -> None:
    for f in UNIT_FIELDS:
        if f not in values:
            raise SizesError(UNIT, f, f"missing: the STSCL unit requires {', '.join(UNIT_FIELDS)}", name)


def check(entry: str, values, name: str = NAME) -> None:
    """One entry against its kind's fields: the unit {load: [model, W, L], load_fingers, tail: [W, L],
    vsw, pair: [W, L], replicas, mirror_fingers} (a missing one named) and optionally mirror: [W, L],
    a CMOS cell {fingers, wn, wp} (any of them), an STSCL cell {pair: [W, L]}. Every W at least
    difftap.2 and every L at least poly.1a, both on the manufacturing grid; NMOS W (tail, pair, wn)
    at most the template's nfet_w_max, wp at most its pfet_w_max, the bias cell's mirror W at most
    its island_pfet_w_max (the generator draws that PMOS in an island across the row); fingers,
    load_fingers, replicas and mirror_fingers whole numbers from 1; vsw above 0 and below the STSCL
    supply."""
    def fail(field, why):
        raise SizesError(entry, field, why, name)

    def number(field, v):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            fail(field, f"{v!r} is not a number")
        return float(v)

    def size(field, v, kind, w_max=None):
        v = number(field, v)
        if abs(v / tech.GRID - round(v / tech.GRID)) > 1e-6:
            fail(field, f"{kind} {v} is off the {tech.GRID} um manufacturing grid")
        lo = tech.rule("difftap.2" if kind == "W" else "poly.1a")
        if v < lo - 1e-9:
            fail(field, f"{kind} {v} below {'difftap.2' if kind == 'W' else 'poly.1a'} {lo}")
        if w_max is not None and v > w_max + 1e-9:
            fail(field, f"{kind} {v} above what the row holds ({w_max})")

    def pair(field, v, n, w_max=None):
        if not isinstance(v, list) or len(v) != n:
            fail(field, f"{v!r} is not a list of {n}")
        size(field, v[-2], "W", w_max)
        size(field, v[-1], "L")

    def whole(field, v):
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            fail(field, f"{v!r} is not a whole number from 1")

    if not isinstance(values, dict):
        fail(None, f"{values!r} is not an object of fields")
    if entry == UNIT:
        fields, optional = set(UNIT_FIELDS), {"mirror"}
        _required(values, name)
        if not set(values) <= fields | optional:
            fail(None, f"fields {sorted(values)}, expected {sorted(fields)} and optionally {sorted(optional)}")
        for f in ("load_fingers", "replicas", "mirror_fingers"):
            whole(f, values[f])
        pair("load", values["load"], 3)
        if values["load"][0] not in LOAD_MODELS:
            fail("load", f"model {values['load'][0]!r} is not one of {', '.join(LOAD_MODELS)}")
        pair("tail", values["tail"], 2, tech.TEMPLATE.nfet_w_max)
        pair("pair", values["pair"], 2, tech.TEMPLATE.nfet_w_max)
        if "mirror" in values:
            pair("mirror", values["mirror"], 2, tech.TEMPLATE.island_pfet_w_max)
        vsw = number("vsw", values["vsw"])
        if not 0 < vsw < tech.STSCL_VDD:
            fail("vsw", f"V_SW {vsw} V outside (0, {tech.STSCL_VDD}) V, the STSCL supply")
    elif entry.startswith("acscl_cmos__"):
        extra = set(values) - {"fingers", "wn", "wp"}
        if extra:
            fail(sorted(extra)[0], "not a field of a CMOS cell (fingers, wn, wp)")
        if "fingers" in values:
            whole("fingers", values["fingers"])
        if "wn" in values:
            size("wn", values["wn"], "W", tech.TEMPLATE.nfet_w_max)
        if "wp" in values:
            size("wp", values["wp"], "W", tech.TEMPLATE.pfet_w_max)
    elif entry.startswith("acscl_scl__"):
        if set(values) != {"pair"}:
            fail(None, f"fields {sorted(values)}, expected ['pair']")
        pair("pair", values["pair"], 2, tech.TEMPLATE.nfet_w_max)
    else:
        fail(None, f"not a cell of the library (acscl_cmos__..., acscl_scl__...) nor {UNIT!r}")


def sizes(name: str) -> dict:
    """The chosen sizes of one cell ({} when the loop has not sized it)."""
    if name in _override:
        return dict(_override[name])
    return dict(table().get(name, {}))


@contextmanager
def override(name: str, values: dict):
    """Build specs as if `name` had these sizes (a candidate); the file is not touched."""
    old = _override.get(name)
    _override[name] = dict(values)
    try:
        yield
    finally:
        if old is None:
            _override.pop(name, None)
        else:
            _override[name] = old


def write(name: str, values: dict | None) -> Path:
    """Record the chosen sizes of one cell (the committed library then is what the loop chose);
    None removes its entry."""
    global _cache
    t = dict(table())
    if values is None:
        t.pop(name, None)
    else:
        check(name, values)
        t[name] = dict(sorted(values.items()))
    tmp = PATH.with_suffix(".tmp")
    tmp.write_text("{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in sorted(t.items())) + "\n}\n")
    tmp.replace(PATH)
    _cache = None
    return PATH
