"""The tap pitch (acscl/layout/taps.py) against Magic drc(full)'s latch-up rules, through the
project's Magic wrapper (acscl.verify.magic, one run for every layout). Each layout is three
mirrored rows (R0 / MX / R0) of the library's tap cell and a strip cell whose n- and p-diffusion
run from tap to tap, so a diffusion covers the spot midway between two taps: at the derived pitch
Magic is clean, one site further apart it shows LU.2 (and LU.3 where the tap has an ntap) at that
spot in every row, the middle row with its two neighbours too. (A garbled or cut report of the
same run is an error: tests/test_00_parsers.py.)"""
from __future__ import annotations

import pytest

from acscl import cells as library
from acscl.layout.contexts import tapped_rows
from acscl.layout.frame import frame
from acscl.layout.generate import build
from acscl.layout.geom import write_gds
from acscl.layout.taps import licons, pitch_sites
from acscl.tech import TEMPLATE as T, rule
from acscl.verify import magic

TAPS = {"cmos": "acscl_cmos__tap_1", "stscl": "acscl_scl__tap_1"}
LU = {"cmos": ("LU.2", "LU.3"), "stscl": ("LU.2",)}   # the rules each style's tap cell serves
ROWS, GAPS = 3, 2


def strip(style: str, sites: int):
    """A cell of `sites` sites whose diffusion runs its whole width (difftap.3 / 2 from each edge),
    as wide as the narrowest FET (difftap.2): n-diffusion, and p-diffusion in the CMOS nwell."""
    w = sites * T.site
    lay = frame(f"lu_strip_{style}_{sites}", style, w, "fill")
    lay.add("diff", T.edge_diff, T.ndiff_top - rule("difftap.2"), w - T.edge_diff, T.ndiff_top)
    if style == "cmos":
        lay.add("diff", T.edge_diff, T.pdiff_bot, w - T.edge_diff, T.pdiff_bot + rule("difftap.2"))
    return lay.to_gds_cell(), w


def tap(style: str):
    lay = build(library.get(TAPS[style]))
    return lay.to_gds_cell(), lay.width


def rows_at(style: str, pitch: int):
    """ROWS rows of GAPS strips, each pitch - 1 sites wide: the taps stand `pitch` sites apart."""
    s = strip(style, pitch - 1)
    return tapped_rows(f"lu_{style}_{pitch}", [[(*s, False)] * GAPS] * ROWS, tap(style), pitch)


def one_column_out(style: str, bare: set[int]):
    """Taps every pitch, but rows `bare` lack the middle column (one strip runs across it)."""
    p = pitch_sites()
    s, t, long = strip(style, p - 1), tap(style), strip(style, 2 * p - 1)
    rows = [[(*long, False)] if i in bare else [(*s, False), (*t, False), (*s, False)] for i in range(ROWS)]
    name = "lu_{}_bare_{}".format(style, "".join(map(str, sorted(bare))))
    return tapped_rows(name, rows, t, 2 * p)


@pytest.fixture(scope="module")
def magic_drc(tmp_path_factory):
    wd = tmp_path_factory.mktemp("taps")
    p = pitch_sites()
    layouts = {(style, side): rows_at(style, p + (side == "past")) for style in TAPS for side in ("inside", "past")}
    layouts.update({("cmos", "middle bare"): one_column_out("cmos", {1}),
                    ("cmos", "all bare"): one_column_out("cmos", {0, 1, 2})})
    write_gds(wd / "taps.gds", list(layouts.values()))
    res = magic.drc_many(wd / "taps.gds", [c.name for c in layouts.values()], wd / "magic", wd / "tools.log")
    return {k: magic.by_rule(res[c.name]) for k, c in layouts.items()}


def test_the_pitch_is_the_most_sites_within_twice_the_reach():
    """The tap cells' licons sit at their site's centre, so the pitch is the most whole sites whose
    half stays within LU.2 and LU.3 (15.0 um): 65 sites (29.9 um); 66 (30.36 um) is past it."""
    p = pitch_sites()
    for style, cell in TAPS.items():
        xs = licons(cell)
        assert sorted(xs) == sorted(LU[style]), (cell, xs)
        assert all(x == [pytest.approx(T.site / 2)] for x in xs.values()), (cell, xs)
    reach = min(rule("LU.2"), rule("LU.3"))
    assert p * T.site / 2 <= reach < (p + 1) * T.site / 2


@pytest.mark.parametrize("style", TAPS)
def test_at_the_pitch_magic_is_clean(magic_drc, style):
    assert magic_drc[(style, "inside")] == {}


@pytest.mark.parametrize("style", TAPS)
def test_one_site_past_the_pitch_fires_lu_midway_in_every_row(magic_drc, style):
    """One error box per row and gap for each rule: the middle row, whose neighbours' taps share
    its wells in the same columns, fails as the outer rows do."""
    assert magic_drc[(style, "past")] == {r: ROWS * GAPS for r in LU[style]}


def test_a_neighbour_rows_tap_counts(magic_drc):
    """The middle row without its middle tap is clean while both neighbours keep theirs (the one
    below shares its nwell, the one above its pwell); without them, every row fails at that spot."""
    assert magic_drc[("cmos", "middle bare")] == {}
    assert magic_drc[("cmos", "all bare")] == {r: ROWS for r in LU["cmos"]}
