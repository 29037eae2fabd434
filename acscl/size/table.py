"""The sizes the sizing loop chose, one small data file (acscl/cells/sizes.json, keyed by cell
name) that the cell builders read. A cell with no entry keeps its builder's constants, which are
also the loop's start point. Imports nothing of the library, so the builders can read it."""
from __future__ import annotations

import json
from contextlib import contextmanager
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "cells" / "sizes.json"
_override: dict[str, dict] = {}
_cache: dict[str, dict] | None = None


def table() -> dict[str, dict]:
    global _cache
    if _cache is None:
        _cache = json.loads(PATH.read_text()) if PATH.exists() else {}
    return _cache


# The STSCL unit: the load (model, W, L) and tail finger (W, L) every gate and the replica-bias
# cell share, and the swing V_SW the replica sets. One VBN / VBP pair serves a row, so these are
# chosen once for the library (`make size-unit`), not per cell. Below: the unit before any choice.
UNIT = "stscl_unit"
UNIT_START = {"load": ["pfet_01v8", 0.65, 0.15], "tail": [1.0, 1.0], "vsw": 0.25}


def unit() -> dict:
    """The library's STSCL unit: the table's entry, else UNIT_START."""
    return {**UNIT_START, **sizes(UNIT)}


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
        t[name] = dict(sorted(values.items()))
    tmp = PATH.with_suffix(".tmp")
    tmp.write_text("{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in sorted(t.items())) + "\n}\n")
    tmp.replace(PATH)
    _cache = None
    return PATH
