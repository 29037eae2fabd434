"""Physical DRC cases through both decks (issue #34): spacing, width and enclosure drawn one
manufacturing-grid step past each rule and at the rule, and the lone-cell allowance of
acscl.verify.verdicts.drc. Every layout goes through the project's own entry point
(acscl.verify.drc.check) on one sheet, so Magic drc(full) and the kit's KLayout deck each run once.

Rule values come from acscl.tech; each deck prints a rule under its own name (Magic "diff/tap.3",
"met1.2"; KLayout "difftap.1_a", "791_m1.4"), written in CASES beside the acscl.tech name. Whether a
deck has a rule of that name is read at run time from the deck's source (the Magic tech file the
kit's magicrc loads, the KLayout deck acscl.verify.klayout_drc runs): a deck without it is recorded
in `missing_in`, and the case must then fire in the other deck."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from acscl import cells as library
from acscl import flow
from acscl.layout.contexts import array, between_taps
from acscl.layout.generate import build
from acscl.layout.geom import Layout
from acscl.tech import DRC_LONE_ALLOWED, GRID, rule, snap
from acscl.verify import drc, klayout_drc, magic, tools, verdicts

DECKS = ("magic", "klayout")
SIDES = ("inside", "past")
INV = "acscl_cmos__inv_1"

# Shapes that are not the rule under test are drawn several times the largest width or spacing rule
# of the layers drawn here (difftap.3), so no width, spacing or area rule of either deck fires on them.
ROOM = snap(4 * rule("difftap.3"))


@dataclass(frozen=True)
class Case:
    rule: str          # acscl.tech name: the value drawn
    kind: str          # spacing | width | enclosure
    layer: str         # the layer whose spacing or width is drawn; for enclosures, the enclosing layer
    magic: str         # the name Magic drc(full) prints in parentheses at the end of its message
    klayout: str       # the category the kit's KLayout deck outputs


CASES = [
    Case("poly.2", "spacing", "poly", "poly.2", "poly.2"),
    Case("li.3", "spacing", "li1", "li.3", "li.3"),
    Case("m1.2", "spacing", "met1", "met1.2", "m1.2"),
    Case("difftap.3", "spacing", "diff", "diff/tap.3", "difftap.3"),
    Case("poly.1a", "width", "poly", "poly.1a", "poly.1a"),
    Case("li.1", "width", "li1", "li.1", "li.1"),
    Case("m1.1", "width", "met1", "met1.1", "m1.1"),
    # the deck's difftap.1 is diff crossing areaid:ce (SRAM core); diff elsewhere is difftap.1_a
    Case("difftap.1", "width", "diff", "diff/tap.1", "difftap.1_a"),
    # met1 over mcon, 0.03 on every side: KLayout's m1.4 is an mcon with no met1 at all
    Case("m1.4", "enclosure", "met1", "met1.4", "791_m1.4"),
    # li1 over a poly licon, 0.08 in one direction (Magic) / on two adjacent edges (KLayout)
    Case("li.5", "enclosure", "li1", "li.5", "li.5"),
    # diff over a diffusion licon, 0.04 on every side
    Case("licon.5a", "enclosure", "diff", "licon.5a", "licon.5a"),
]
WIDTH = {"poly": "poly.1a", "li1": "li.1", "met1": "m1.1", "diff": "difftap.1"}


def case_id(c: Case, side: str) -> str:
    return f"{c.rule}:{side}"


def cell_name(c: Case, side: str) -> str:
    return "drc_case__" + re.sub(r"[^A-Za-z0-9]", "_", c.rule) + "__" + side


# ------------------------------------------------------------------ the decks' sources
def magic_tech() -> Path:
    """The tech file the kit's magicrc (the one acscl.verify.magic runs Magic with) loads."""
    rc = tools.pdk_file(magic.RC)
    m = re.search(r"^\s*tech\s+load\s+(\S+)", rc.read_text(), re.M)
    assert m, f"{rc}: no 'tech load' line"
    kit_root = rc.parents[3]       # $PDK_ROOT: <root>/sky130A/libs.tech/magic/<rc>
    path = Path(m.group(1).replace("$PDK_ROOT", str(kit_root)))
    assert path.exists(), f"{rc} loads {path}, which is not there"
    return path


def deck_rules() -> dict[str, set[str]]:
    """Every rule name each deck can print: Magic's names in parentheses at the end of a DRC
    message, KLayout's first argument of .output(...)."""
    tech = magic_tech().read_text()
    deck = tools.pdk_file(klayout_drc.DECK).read_text()
    return {"magic": set(re.findall(r'"[^"\n]*\(([^()"\n]+)\)"', tech)),
            "klayout": set(re.findall(r'\.output\(\s*["\']([^"\']+)["\']', deck))}


# ------------------------------------------------------------------ the layouts
def ptap(lay: Layout, x0: float, yc: float) -> None:
    """A contacted p-tap whose psdm starts at x0: Magic's LU.2 wants every n-diffusion within
    reach of one (without it, difftap.3 at the rule showed LU.2 x2 in Magic), so the diff cases
    carry their own."""
    c = rule("licon.1") / 2
    t = c + rule("licon.7")
    e = t + rule("nsd.5a")
    xc = x0 + e
    lay.add("psdm", xc - e, yc - e, xc + e, yc + e)
    lay.add("tap", xc - t, yc - t, xc + t, yc + t)
    lay.add("licon1", xc - c, yc - c, xc + c, yc + c)
    lay.add("li1", xc - c - rule("li.5"), yc - c - rule("li.5"), xc + c + rule("li.5"), yc + c + rule("li.5"))


def ndiff_frame(lay: Layout) -> None:
    """nsdm over every diff rect drawn so far (nsd.5a), and a contacted p-tap beside it."""
    diffs = lay.on("diff")
    x0, y0 = min(r.x0 for r in diffs), min(r.y0 for r in diffs)
    x1, y1 = max(r.x1 for r in diffs), max(r.y1 for r in diffs)
    e = rule("nsd.5a")
    lay.add("nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
    ptap(lay, x1 + e + 2 * rule("nsd.1"), (y0 + y1) / 2)


def layout(c: Case, side: str) -> Layout:
    """One case: `past` is one GRID step short of the rule, `inside` is at the rule."""
    v = rule(c.rule) if side == "inside" else snap(rule(c.rule) - GRID)
    lay = Layout(cell_name(c, side), ROOM, ROOM)
    if c.kind == "spacing":
        w = snap(ROOM / 2)
        lay.add(c.layer, 0, 0, w, ROOM)
        lay.add(c.layer, w + v, 0, 2 * w + v, ROOM)
    elif c.kind == "width":
        lay.add(c.layer, 0, 0, v, ROOM)
    elif c.rule == "m1.4":
        # met1 short by v left and right of the mcon, ROOM / 2 above and below (m1.5 and m1.6 met)
        h = rule("ct.1") / 2
        lay.add("li1", -ROOM / 2, -ROOM / 2, ROOM / 2, ROOM / 2)
        lay.add("mcon", -h, -h, h, h)
        lay.add("met1", -h - v, -h - ROOM / 2, h + v, h + ROOM / 2)
    elif c.rule == "li.5":
        # li1 enclosing a poly licon by v on all four sides: no direction has li.5
        h = rule("licon.1") / 2
        lay.add("poly", -ROOM / 2, -ROOM / 2, ROOM / 2, ROOM / 2)
        lay.add("licon1", -h, -h, h, h)
        lay.add("li1", -h - v, -h - v, h + v, h + v)
    elif c.rule == "licon.5a":
        # diff enclosing a licon by v left and right, ROOM / 2 above and below (licon.5c met)
        h = rule("licon.1") / 2
        lay.add("diff", -h - v, -h - ROOM / 2, h + v, h + ROOM / 2)
        lay.add("licon1", -h, -h, h, h)
        lay.add("li1", -h - rule("li.5"), -h - rule("li.5"), h + rule("li.5"), h + rule("li.5"))
    else:
        raise AssertionError(f"no layout for {c.rule}")
    if lay.on("diff"):
        ndiff_frame(lay)
    return lay


# ------------------------------------------------------------------ the lone-cell allowance
def li3_neighbour(lay: Layout, gap: float) -> Layout:
    """An li1 rect `gap` below the cell's lowest li1 shape (the VGND rail), as wide as it: outside
    the cell, it touches nothing and carries no net."""
    rail = min(lay.on("li1"), key=lambda r: r.y0)
    lay.add("li1", rail.x0, rail.y0 - gap - ROOM / 2, rail.x1, rail.y0 - gap)
    return lay


def lone_layouts() -> dict[str, Layout]:
    inv = library.get(INV)
    out = {"clean": build(inv)}
    for side, gap in (("inside", rule("li.3")), ("past", snap(rule("li.3") - GRID))):
        lay = li3_neighbour(build(inv), gap)
        lay.name = f"{INV}__li3_{side}"
        out[side] = lay
    return out


def context_cells() -> dict[str, object]:
    """The clean inverter between two taps, and in an array of its own three rows and a mixed row
    of itself (acscl.layout.contexts; flow.contexts' mixed row needs every CMOS layout of the
    library, which takes minutes to generate)."""
    inv, tap = build(library.get(INV)), build(library.get(flow.tap_of("cmos")))
    cells = {INV: (inv.to_gds_cell(), inv.width), tap.name: (tap.to_gds_cell(), tap.width)}
    return {"taps": between_taps(INV, cells, tap.name), "array": array(INV, cells, tap.name, [INV])}


# ------------------------------------------------------------------ one run of each deck
@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    wd = tmp_path_factory.mktemp("drc_cases")
    cases = {(c.rule, s): layout(c, s).to_gds_cell() for c in CASES for s in SIDES}
    lone = {k: v.to_gds_cell() for k, v in lone_layouts().items()}
    ctx = context_cells()
    res = drc.check([*cases.values(), *lone.values(), *ctx.values()], wd, wd / "tools.log")
    return {"cases": {k: res[c.name] for k, c in cases.items()},
            "lone": {k: res[c.name] for k, c in lone.items()},
            "ctx": {k: res[c.name] for k, c in ctx.items()},
            "wd": wd, "rules": deck_rules()}


def fired(c: Case, deck: str, res: dict) -> bool:
    if deck == "magic":
        return any(f"({c.magic})" in why for why in res["magic"])
    return c.klayout in res["klayout"]


def missing_in(c: Case, rules: dict[str, set[str]]) -> list[str]:
    return [d for d in DECKS if getattr(c, d) not in rules[d]]


def others(c: Case, res: dict) -> dict[str, list[str]]:
    """What fired in a deck besides the case's own rule."""
    return {"magic": sorted(w for w in res["magic"] if f"({c.magic})" not in w),
            "klayout": sorted(k for k in res["klayout"] if k != c.klayout)}


_TABLE: dict[str, dict] = {}


def _record(measure, c: Case, side: str, res: dict, rules: dict) -> None:
    _TABLE[case_id(c, side)] = {"magic": fired(c, "magic", res), "klayout": fired(c, "klayout", res),
                                "missing_in": missing_in(c, rules),
                                "names": {"magic": c.magic, "klayout": c.klayout}}
    measure("drc.physical", dict(sorted(_TABLE.items())))


def test_a_sheet_runs_each_deck_once(sheet):
    runs = [e.tool for e in tools.logged(sheet["wd"] / "tools.log")]
    assert sorted(runs) == ["klayout", "magic"]


def test_the_cases_draw_the_rule_values():
    """The gap, width or enclosure drawn is the rule at `inside` and one GRID step less at `past`."""
    for c in CASES:
        for side in SIDES:
            lay = layout(c, side)
            if c.kind == "spacing":
                a, b = lay.on(c.layer)
                got = snap(b.x0 - a.x1)
            elif c.kind == "width":
                [a] = lay.on(c.layer)
                got = snap(a.w)
            else:
                cut = lay.on("mcon" if c.rule == "m1.4" else "licon1")[0]
                outer = next(r for r in lay.on(c.layer) if r.contains(cut))
                got = snap(min(cut.x0 - outer.x0, outer.x1 - cut.x1, cut.y0 - outer.y0, outer.y1 - cut.y1))
            want = rule(c.rule) if side == "inside" else snap(rule(c.rule) - GRID)
            assert got == want, (c.rule, side, got, want)


@pytest.mark.parametrize("c", [pytest.param(c, id=c.rule, marks=pytest.mark.gate("drc", f"physical:{c.rule}:past"))
                               for c in CASES])
def test_one_step_past_the_rule_fires_it(sheet, measure, c):
    """Past fires the rule in every deck that has it (at least one deck has it), and nothing else
    that the same layout at the rule does not show."""
    res, at, rules = sheet["cases"][(c.rule, "past")], sheet["cases"][(c.rule, "inside")], sheet["rules"]
    _record(measure, c, "past", res, rules)
    gone = missing_in(c, rules)
    assert len(gone) < len(DECKS), f"{c.rule}: neither deck has a rule named {c.magic!r} / {c.klayout!r}"
    for deck in DECKS:
        if deck in gone:
            assert not fired(c, deck, res)
        else:
            assert fired(c, deck, res), (c.rule, deck, res)
    # the rule is the only difference from the same layout at the rule (which is clean: below)
    assert others(c, res) == others(c, at), (c.rule, res, at)


@pytest.mark.parametrize("c", [pytest.param(c, id=c.rule, marks=pytest.mark.gate("drc", f"physical:{c.rule}:inside"))
                               for c in CASES])
def test_at_the_rule_both_decks_are_clean(sheet, measure, c):
    res = sheet["cases"][(c.rule, "inside")]
    _record(measure, c, "inside", res, sheet["rules"])
    assert res == {"magic": {}, "klayout": {}}, (c.rule, res)


def test_the_deck_names_are_read_from_the_decks(sheet):
    """A case's name is missing from a deck only where that deck's source has no such rule: every
    name the cases use is there but KLayout's licon.5a (the kit deck checks no diff enclosure of
    licon; its licon.5 is a licon over both poly and diff)."""
    rules = sheet["rules"]
    assert {c.rule: missing_in(c, rules) for c in CASES if missing_in(c, rules)} == {"licon.5a": ["klayout"]}
    assert "licon.5" in rules["klayout"] and not any(n.startswith("licon.5a") for n in rules["klayout"])


# ------------------------------------------------------------------ the lone-cell allowance
def _verdict(sheet, lone: str):
    return verdicts.drc(INV, {"lone": sheet["lone"][lone], **sheet["ctx"]})


def test_the_contexts_are_clean(sheet):
    assert sheet["ctx"] == {k: {"magic": {}, "klayout": {}} for k in ("taps", "array")}


@pytest.mark.gate("drc", "physical:lone:inside")
def test_the_clean_lone_cell_passes_under_the_allowance(sheet):
    """It shows rules of DRC_LONE_ALLOWED (it has no tap) and nothing else, and the verdict passes it."""
    res = sheet["lone"]["clean"]
    shown = set(res["magic"]) | set(res["klayout"])
    assert shown and all(any(f"({r})" in w or w == r for r in DRC_LONE_ALLOWED) for w in shown), res
    assert _verdict(sheet, "clean") == (True, [])


@pytest.mark.gate("drc", "physical:lone+li.3:inside")
def test_a_lone_cell_with_an_li1_rect_at_li3_passes(sheet):
    assert sheet["lone"]["inside"] == sheet["lone"]["clean"]
    assert _verdict(sheet, "inside") == (True, [])


@pytest.mark.gate("drc", "physical:lone+li.3:past")
def test_a_lone_cell_with_an_li3_violation_fails_despite_the_allowance(sheet, measure):
    ok, bad = _verdict(sheet, "past")
    res = sheet["lone"]["past"]
    measure("drc.lone_allowance", {"clean": list(_verdict(sheet, "clean")[1]), "li3_past": bad,
                                   "li3_past_magic": res["magic"], "li3_past_klayout": res["klayout"]})
    assert not ok
    assert bad and all("li.3" in b and b.startswith("lone/") for b in bad), bad
    assert {b.split(":")[0] for b in bad} == {"lone/magic", "lone/klayout"}, bad
