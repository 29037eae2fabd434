"""Checks of a Liberty file read on its own (liberty-parser), sharing no code with the writer in
acscl/char/liberty.py: each timed cell's pin limits against its tables' axes, a CMOS cell's
cell_leakage_power against the rule the file's header states (the mean of its states), and each
arc's timing_sense against the output's function, evaluated here. The verdicts are
acscl/verify/verdicts.py's liberty_*."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..corners import CORNERS
from . import verdicts


def _s(v) -> str:
    return str(v).strip('"').strip()


def _nums(v) -> list[float]:
    text = v if isinstance(v, str) else ",".join(str(x) for x in (v if isinstance(v, (list, tuple)) else [v]))
    return [float(x) for x in re.split(r"[,\s\"\\]+", text) if x]


def _attr(group, name):
    for a in group.attributes:
        if a.name == name:
            return a.value
    return None


def _index(group, k: int) -> list[float] | None:
    for a in group.attributes:
        if a.name == f"index_{k}":
            return _nums(a.value)
    return None


def _eval(expr: str, values: dict[str, int]) -> int:
    """A Liberty function ('!', '&', '|', parentheses, 0 and 1) at the given pin values."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"v[{m.group()!r}]", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, {"v": values})))


def unateness(function: str, pin: str) -> str:
    """positive_unate, negative_unate or non_unate of `function` in `pin`, over every value of its
    other variables; a function that does not depend on the pin is neither (ValueError)."""
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", function)) | {pin})
    others = [n for n in names if n != pin]
    up = down = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        lo, hi = _eval(function, {**v, pin: 0}), _eval(function, {**v, pin: 1})
        up |= hi > lo
        down |= hi < lo
    if not (up or down):
        raise ValueError(f"{function!r} does not depend on {pin}")
    return "non_unate" if up and down else "positive_unate" if up else "negative_unate"


def _held(function: str, when: str) -> str:
    """The function with the pins a `when` condition ('A2&!B1') names replaced by their values."""
    vals = {}
    for term in when.split("&"):
        term = term.strip()
        vals[term.lstrip("!").strip()] = "0" if term.startswith("!") else "1"
    return re.sub(r"[A-Za-z_]\w*", lambda m: vals.get(m.group(), m.group()), function)


def cells(path: Path) -> dict[str, dict]:
    """Per timed cell of the file (a cell with a timing group): its corner, the items of each
    check (limits, senses, and for a CMOS file leakage), ready for the verdicts."""
    lib = parse_liberty(Path(path).read_text())
    corner = CORNERS.get(_s(lib.args[0]).split("__", 1)[-1]) if lib.args else None
    if corner is None:
        raise ValueError(f"{path}: the library's name names no corner of acscl/corners.py")
    out = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
        timing = [(pn, t) for pn, p in pins.items() for t in p.get_groups("timing")]
        if not timing:
            continue
        limits, senses, ends_in = [], {}, {}
        for pn, t in timing:
            rel = _s(_attr(t, "related_pin"))
            fn = _attr(pins[pn], "function")
            when = _attr(t, "when")
            # a state's own group (when): the function with the other inputs held at that state
            f = None if fn is None else _s(fn) if when is None else _held(_s(fn), _s(when))
            senses[f"{rel}->{pn}" + (f" when {_s(when)}" if when is not None else "")] = (
                _s(_attr(t, "timing_sense")), unateness(f, rel) if f is not None else None)
            for g in t.groups:
                i1, i2 = _index(g, 1), _index(g, 2)
                if i1:
                    ends_in.setdefault(rel, set()).add(i1[-1])
                if i2:
                    limits.append({"pin": pn, "attr": "max_capacitance",
                                   "value": _num_or_none(_attr(pins[pn], "max_capacitance")), "end": i2[-1]})
        for pn, p in pins.items():
            if _s(_attr(p, "direction")) != "input":
                continue
            # a pair's _N pin carries the limits of its positive pin, whose arcs the file times
            rel = pn[:-2] if pn.endswith("_N") and pn[:-2] in pins else pn
            for end in sorted(ends_in.get(rel, ())):
                limits.append({"pin": pn, "attr": "max_transition",
                               "value": _num_or_none(_attr(p, "max_transition")), "end": end})
        leak = None
        if corner.style == "cmos":
            leak = {"value": _num_or_none(_attr(c, "cell_leakage_power")),
                    "states": [_num_or_none(_attr(g, "value")) for g in c.get_groups("leakage_power")]}
        out[name] = {"corner": corner.name, "limits": _dedupe(limits), "leakage": leak, "senses": senses}
    return out


def _num_or_none(v):
    try:
        return float(_s(v)) if v is not None else None
    except ValueError:
        return _s(v)


def _dedupe(items: list[dict]) -> list[dict]:
    seen, out = set(), []
    for it in items:
        k = (it["pin"], it["attr"], it["end"])
        if k not in seen:
            seen.add(k)
            out.append(it)
    return out


def check(path: Path) -> dict[str, dict]:
    """Every verdict of every timed cell of the file: cell -> {'limits', 'sense', and for CMOS
    'leakage'}, each (pass, detail)."""
    res = {}
    for name, c in cells(path).items():
        lk = c["leakage"]
        res[name] = {"limits": verdicts.liberty_limits(name, c["corner"], c["limits"]),
                     "sense": verdicts.liberty_sense(name, c["corner"], c["senses"])}
        if lk is not None:
            res[name]["leakage"] = verdicts.liberty_leakage(name, c["corner"], lk["value"], lk["states"])
    return res
