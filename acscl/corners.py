"""The corners every stage characterizes and checks at: the CMOS supply corners and the STSCL
corners, whose swing is the unit's V_SW (acscl/cells/sizes.json, read through size/table.py).
Kept apart from the rule table (tech.py), which imports nothing of the library: the unit is the
sizing loop's output, not a rule."""
from __future__ import annotations

from dataclasses import dataclass

from .size.table import unit
from .tech import STSCL_VDD


@dataclass(frozen=True)
class Corner:
    name: str
    style: str          # cmos | stscl
    process: str        # section of sky130.lib.spice
    vdd: float
    temp: float
    iss: float | None = None   # STSCL tail current, A
    vsw: float | None = None   # STSCL target swing, V


STSCL_VSW = unit()["vsw"]   # target swing: part of the STSCL unit the sizing loop chooses


def _stscl(process: str, temp: int, iss_na: int) -> Corner:
    v = f"{STSCL_VDD:.2f}".replace(".", "v").lstrip("0")
    return Corner(f"{process}_{temp:03d}C_{v if v.startswith('0') else '0' + v}_{iss_na}nA", "stscl", process,
                  STSCL_VDD, temp, iss_na * 1e-9, STSCL_VSW)


CORNERS = {
    c.name: c for c in [
        Corner("tt_025C_1v80", "cmos", "tt", 1.80, 25),
        Corner("ss_100C_1v60", "cmos", "ss", 1.60, 100),
        _stscl("tt", 25, 10), _stscl("ss", 100, 10),
        _stscl("tt", 25, 50), _stscl("ss", 100, 50),
    ]
}


# Where we set our CMOS cells beside the kit's: its two corners and the slow, low supply our users run.
COMPARE_CORNERS = [CORNERS["tt_025C_1v80"], CORNERS["ss_100C_1v60"], Corner("tt_025C_0v40", "cmos", "tt", 0.40, 25)]


def corners(style: str) -> list[Corner]:
    return [c for c in CORNERS.values() if c.style == style]
