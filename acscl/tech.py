"""The one rule table: SKY130 rules (with their rule names), the 12-track template, layers, corners.

Generators, the LEF writer, the checks and the tests read values from here only. Lengths are um.
The template values are derived from the rules below; each derivation names the rules it uses.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property, lru_cache


@dataclass(frozen=True)
class Rule:
    name: str   # SKY130 rule name as the decks print it
    value: float
    what: str


_RULES = [
    Rule("nwell.1", 0.84, "nwell width"),
    Rule("nwell.2a", 1.27, "nwell spacing (same or different potential)"),
    Rule("difftap.1", 0.15, "diff/tap width"),
    Rule("difftap.2", 0.42, "minimum FET width"),
    Rule("difftap.3", 0.27, "diff/tap spacing"),
    Rule("difftap.4", 0.29, "butting tap length"),
    Rule("difftap.8", 0.18, "nwell enclosure of pdiff"),
    Rule("difftap.9", 0.34, "ndiff spacing to nwell"),
    Rule("difftap.10", 0.18, "nwell enclosure of ntap"),
    Rule("difftap.11", 0.13, "ptap spacing to nwell"),
    Rule("tap.area", 0.07011, "minimum tap area (Magic diff/tap area check)"),
    Rule("poly.1a", 0.15, "poly width (minimum L)"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diff"),
    Rule("poly.6", 0.30, "gate to a butting tap"),
    Rule("poly.7", 0.25, "diff extension past gate"),
    Rule("poly.8", 0.13, "poly endcap past diff"),
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.4", 0.09, "diff licon to npc"),
    Rule("licon.5a", 0.04, "diff enclosure of licon"),
    Rule("licon.5b", 0.06, "tap licon to a butting diffusion of the other type"),
    Rule("licon.5c", 0.06, "diff enclosure of licon, one direction"),
    Rule("licon.7", 0.12, "tap enclosure of licon, one direction"),
    Rule("licon.8", 0.05, "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "poly enclosure of licon, one direction"),
    Rule("licon.9", 0.235, "poly licon to pdiff (licon.9 + psdm.5a, as Magic checks it)"),
    Rule("licon.11", 0.05, "diff licon to standard-cell gate"),
    Rule("licon.14", 0.19, "poly licon to diff"),
    Rule("licon.15", 0.10, "npc enclosure of poly licon"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("npc.2", 0.27, "npc spacing"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon, one direction"),
    Rule("li.6", 0.0561, "li1 area"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon, one direction"),
    Rule("m1.6", 0.083, "met1 area"),
    Rule("nsd.1", 0.38, "nsdm/psdm spacing"),
    Rule("nsd.2", 0.38, "nsdm/psdm width"),
    Rule("nsd.5a", 0.125, "nsdm/psdm enclosure of diff (0 on a butting edge)"),
    Rule("hvtp.1", 0.38, "hvtp width"),
    Rule("hvtp.2", 0.38, "hvtp spacing"),
    Rule("hvtp.4", 0.18, "hvtp enclosure of / spacing to a pfet"),
    Rule("LU.2", 15.0, "ndiff to nearest ptap"),
    Rule("LU.3", 15.0, "pdiff to nearest ntap in the same well"),
]
RULES: dict[str, Rule] = {r.name: r for r in _RULES}


def rule(name: str) -> float:
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"rule table: no rule named {name!r}") from None


GRID = 0.005  # manufacturing grid (offgrid checks)
# Layouts checked together on one DRC sheet lie this far apart (um, a whole number, so every
# shape stays on GRID): beyond the reach of every rule of either deck (the largest distance in
# the kit's KLayout deck is 4 um, Magic's latch-up rules LU.2/LU.3 reach 15 um).
DRC_SHEET_GAP = 20.0
# The DRC verdict: every cell is checked alone, between two taps and in an array, by both decks;
# each context must be clean in both, except that the lone cell (no tap) may show the rules that
# fire there by construction.
DRC_CONTEXTS = ("lone", "taps", "array")
DRC_DECKS = ("magic", "klayout")
DRC_LONE_ALLOWED = ("nwell.4", "LU.2", "LU.3")
# Where the layout search looks (steps of the search, not rules): a poly contact under the NMOS
# diffusion is tried at its gate's x and shifted by k steps either way; a placement is tried with
# this much room added around its gates (um, each a multiple of GRID).
BELOW_SHIFT_STEP, BELOW_SHIFT_STEPS = 0.035, 7
GATE_SLACKS = (0.0, 0.05, 0.105)
# Magic reads pwell from a GDS as every diffusion and tap outside nwell grown by this much, merged
# with the pwell pin (sky130A.tech, cifinput, layer pwell): a pin drawn on pwell must cover it.
MAGIC_PWELL_GROW = 0.13


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


# GDS layer/datatype pairs, kit names.
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}


@dataclass(frozen=True)
class Template:
    """The 12-track row. y grows from the VGND rail (y=0) to the VPWR rail (y=height).
    Derived values are computed once (the rule table and the template are constants)."""
    site_name: str = "acscl_site"
    site: float = 0.46
    tracks: int = 12
    track_pitch: float = 0.34
    rail_width: float = 0.48           # met1 rails centred on the cell edges
    li_rail_width: float = 0.17        # li1 rails centred on the cell edges (li.1)
    vbn_track: int = 1                 # STSCL tail bias, met1
    vbp_track: int = 10                # STSCL load bias, met1
    pc_tracks: tuple = (5, 6)          # the two poly-contact rows in the middle channel
    stscl_island_margin: float = 0.635  # half of nwell.2a: islands of abutting/mirrored cells stay 1.27 apart
    cmos_stscl_spacing: float = 1.27   # nwell.2a between CMOS nwell bands and STSCL islands

    @cached_property
    def height(self) -> float:
        return snap(self.tracks * self.track_pitch)

    @lru_cache(maxsize=None)
    def track_y(self, k: int) -> float:
        return snap(self.track_pitch / 2 + k * self.track_pitch)

    @lru_cache(maxsize=None)
    def site_x(self, i: int) -> float:
        return snap(self.site / 2 + i * self.site)

    # --- vertical bands, derived from the rules ---
    @cached_property
    def edge_diff(self) -> float:       # diff kept this far inside every cell edge (difftap.3 / 2)
        return snap(rule("difftap.3") / 2)

    @cached_property
    def edge_poly(self) -> float:       # poly.2 / 2
        return snap(rule("poly.2") / 2)

    @cached_property
    def edge_li(self) -> float:         # li.3 / 2
        return snap(rule("li.3") / 2)

    @cached_property
    def ndiff_top(self) -> float:       # licon.14 below the lower poly-contact row
        return snap(self.pc_y[0] - rule("licon.1") / 2 - rule("licon.14"))

    @cached_property
    def pdiff_bot(self) -> float:       # licon.9 above the upper poly-contact row
        return snap(self.pc_y[1] + rule("licon.1") / 2 + rule("licon.9"))

    @cached_property
    def ndiff_bot(self) -> float:
        return self.edge_diff

    @cached_property
    def pdiff_top(self) -> float:
        return snap(self.height - self.edge_diff)

    @cached_property
    def nfet_w_max(self) -> float:
        """Widest NMOS finger: its gate's poly.8 endcap below the diffusion stays poly.2 / 2 from
        the VGND cell edge, where a mirrored row's endcap faces it."""
        return snap(self.ndiff_top - rule("poly.8") - self.edge_poly)

    @cached_property
    def pfet_w_max(self) -> float:
        """Widest PMOS finger of a CMOS row: poly.8 above it stays poly.2 / 2 from the VPWR edge."""
        return snap(self.height - self.edge_poly - rule("poly.8") - self.pdiff_bot)

    @cached_property
    def nwell_bot(self) -> float:       # difftap.9 above the highest ndiff
        return snap(self.ndiff_top + rule("difftap.9"))

    @cached_property
    def nwell_overhang(self) -> float:  # nwell.1 / 2 - site / 2: a one-site cell's well is nwell.1 wide
        return snap(rule("nwell.1") / 2 - self.site / 2)

    @cached_property
    def implant_split(self) -> float:   # nsdm below, psdm above; midway between the poly-contact rows
        return snap((self.pc_y[0] + self.pc_y[1]) / 2)

    @cached_property
    def pc_y(self) -> tuple:
        """Two poly-contact rows, one poly pad height (licon.1 + 2 licon.8) plus poly.2 apart,
        centred between the two middle tracks so pads of both rows can overlap in x."""
        mid = (self.track_y(self.pc_tracks[0]) + self.track_y(self.pc_tracks[1])) / 2
        half = (rule("licon.1") + 2 * rule("licon.8") + rule("poly.2")) / 2
        return (snap(mid - half), snap(mid + half))

    @cached_property
    def channel_li(self) -> tuple:
        """li1 of the channel rows: each row's pad grows to cover its track's mcon (ct.1),
        the two stay li.3 apart. Returns ((lo_bot, lo_top), (hi_bot, hi_top))."""
        lo_top = snap(self.track_y(self.pc_tracks[0]) + rule("ct.1") / 2)
        hi_bot = snap(self.track_y(self.pc_tracks[1]) - rule("ct.1") / 2)
        lo_bot = snap(self.pc_y[0] - rule("licon.1") / 2)
        hi_top = snap(self.pc_y[1] + rule("licon.1") / 2)
        assert hi_bot - lo_top >= rule("li.3") - 1e-9
        return ((lo_bot, lo_top), (hi_bot, hi_top))

    @cached_property
    def ndiff_li_top(self) -> float:    # li1 over n-diffusion contacts stays li.3 below the channel
        return snap(self.channel_li[0][0] - rule("li.3"))

    @cached_property
    def pdiff_li_bot(self) -> float:
        return snap(self.channel_li[1][1] + rule("li.3"))

    @cached_property
    def island_top(self) -> float:
        return snap(self.height - self.stscl_island_margin)

    @cached_property
    def island_pfet_w_max(self) -> float:
        """Widest PMOS in an island of its own drawn across an STSCL row (the bias cell's mirror):
        its pdiff from pdiff_bot up to difftap.8 below the island top. layout/generate.py's
        _plain_island refuses a wider one (the bias cell's mirror at W 0.67: "does not fit the
        island")."""
        return snap(self.island_top - rule("difftap.8") - self.pdiff_bot)

    @cached_property
    def bias_width(self) -> float:
        """A one-site piece of a bias track meets m1.6 on its own; even in grid steps so its
        edges stay on grid."""
        w = math.ceil(rule("m1.6") / self.site / (2 * GRID)) * 2 * GRID
        return snap(max(w, rule("m1.1")))

    @lru_cache(maxsize=None)
    def bias_y(self, net: str) -> float:
        """VBN sits just below track 2 (VBP mirrored under track 9), m1.2 from a router's
        landing on that track, so the signal tracks next to it stay usable."""
        landing_h = rule("ct.1") + 2 * rule("m1.4")
        y = self.track_y(self.vbn_track + 1) - landing_h / 2 - rule("m1.2") - self.bias_width / 2
        y = snap(math.floor(round(y / GRID, 6)) * GRID)
        return y if net == "VBN" else snap(self.height - y)

    @cached_property
    def spacer_sites(self) -> int:
        """Sites between a CMOS cell (its nwell overhangs its edge) and an STSCL cell (its islands
        stay island_margin inside) so the two wells are nwell.2a apart. STSCL and CMOS rows meet
        only on a shared VGND rail, where neither has a well."""
        return self.width_sites(self.cmos_stscl_spacing - self.nwell_overhang - self.stscl_island_margin)

    def width_sites(self, min_width: float) -> int:
        return max(1, math.ceil(round(min_width / self.site, 6)))


TEMPLATE = Template()


STSCL_VDD = 0.65   # supply of the STSCL rows: 4-level stacks keep their swing at 50 nA, ss 100 C


# Simulation pass marks, stated once.
@dataclass(frozen=True)
class SimRules:
    cmos_slew: dict = field(default_factory=lambda: {"tt_025C_1v80": 100e-12, "ss_100C_1v60": 150e-12,
                                                     "tt_025C_0v40": 2e-6})
    cmos_settle: dict = field(default_factory=lambda: {"tt_025C_1v80": 1.0e-9, "ss_100C_1v60": 2.0e-9,
                                                       "tt_025C_0v40": 1.0e-3})
    cmos_levels: tuple = (0.1, 0.9)    # output must pass 10% / 90% of the rail
    fanout: int = 4                    # load: FO4 of the library inverter of the same style
    stscl_min_swing: float = 0.8       # |dV| >= 0.8 V_SW
    stscl_settle_taus: float = 20.0    # each vector held 20 x (V_SW / I_SS) x 10 fF
    conb_margin: float = 0.010         # conb: HI within 10 mV of VPWR, LO within 10 mV of VGND
    supply_max_current: float = 1e-12  # tap, fill, spacer, decap: |I_VDD| below 1 pA (no rail-to-rail path)
    # A tap's rail-to-well resistance has no pass mark: this flow cannot measure it. Magic 8.3.629
    # extracts the tap to its two rails and a capacitor; with the wells labelled, its LVS
    # extraction joins each well and its rail into one node (.ext: equiv "VPB" "VPWR"), and its
    # resistance extraction (extresist) of that layout ends on signal 11. The tap's check is
    # that join (flow.well_ties). Magic does give a well resistance from a well pin to a device's
    # body (inv_1's R+C netlist: 667 Ohm on VPB), a path with no tap in it.
    bias_current_tol: float = 0.05     # replica bias: a gate's tail within 5% of I_REF
    bias_swing_tol: float = 0.10       # and its swing within 10% of V_SW (DC, the bias cell extracted)
    stscl_floor_nut: float = 4.0       # STSCL report: a stage's swing above 4 n U_T of its pair
    stscl_min_gain: float = 1.0        # and its small-signal gain above 1
    # mismatch report, chain mode: stages of one gate in series, each its own draw; every stage of
    # every sample at or above the swing floor, of the sign the gate's function gives
    mc_chain_stages: int = 4
    threads: int = 1                   # per ngspice run: the pool runs one ngspice per core, and a
                                       # result must not depend on how many threads shared a run
    # STSCL report, output capacitance split (char/stscl_cap.py): C(Z) = Im(Y) / omega, Y the
    # current drawn from a source that holds Z at its DC level and carries 1 V of AC, in the states
    # below, each part on a copy of the circuit without it.
    cap_parts: tuple = ("fanout", "island", "drains", "wiring")   # fanout pair gates, load's island
                                       # junction, own pair drains, C elements on Z
    # the states C(Z) is measured in: the switching pin high, at the crossing (both its inputs at
    # VDD - V_SW / 2), low; C_L is their mean over the swing by Simpson's rule (weights 1, 4, 1):
    # at the crossing the fanout loads have gain and their pair's gate-drain capacitance counts
    # with it (Miller), which the two ends alone leave out (buf_1 tt 10 nA: fanout part 4.2 / 9.1
    # / 5.3 fF at high / crossing / low; the old C_L column's load charge / V_SW was 7.1 fF)
    cap_states: tuple = ("hi", "mid", "lo")
    cap_weights: tuple = (1.0, 4.0, 1.0)
    # 1 kHz: far below the output node's pole at these nA currents (buf_1's C moved 1.3% from
    # 100 kHz to 1 MHz at ss 100 C 10 nA) and above nothing slower once VBN/VBP are ideal
    # (buf_1: within 0.02% from 100 Hz to 10 kHz at tt 10 nA, tt 50 nA, ss 100 C 10 nA)
    cap_freq: float = 1e3
    cap_freq_ratio: float = 10.0       # the same analysis also at 10 x cap_freq: C must not move
    # parts + rest against the total, either way, in each state: below the smallest part any
    # gate has (its own pair drains, 2.4% of the total at tt 50 nA), so a part left out of the
    # sum always fails; with Z held the parts of every gate add up within 0.001% at every corner
    # (make stscl-report), so the margin is for the models, not for the measurement
    cap_split_tol: float = 0.01
    # the total at cap_freq_ratio x cap_freq against it: a slower node adding more than the
    # split's tolerance would make the split a property of the frequency, not of the node
    cap_freq_tol: float = 0.01
    # the FO4 bench with extracted loads against schematic loads (char/stscl_report.py load_wiring):
    # the delay they add over the specification's prediction, 4 C_wire x V_SW / I_SS (C_wire the C
    # elements on a load's input pin), within this fraction of 1 either way: a bench without the
    # loads' wiring (ratio 0) or with it counted twice (ratio 2) fails. The tolerance was stated
    # with a one-pole model, ln 2 x 4 C_wire x V_SW / I_SS, which buf_1 at tt 10 nA measured at
    # 1.39 (part of C_wire couples the input to the load's own inverted output); the prediction
    # the specification states measured 0.96
    load_wiring_tol: float = 0.3


SIM = SimRules()


# Liberty gates, stated once.
@dataclass(frozen=True)
class LibertyRules:
    # driven check: every arc's delay, driven by a library cell at off-grid slews and loads, within
    # this fraction of the table's interpolation, either way
    driven_max_error: float = 0.10
    # committed Liberty against regenerated Liberty: |a - b| <= regen_rel x max(|a|, |b|) + regen_abs
    # x (the largest |value| of the same statement). Stated before any comparison was run. Both
    # sides come from the same netlists and decks, so only the simulator's arithmetic can differ
    # (another CPU or libm moves the adaptive time steps); with reltol 1e-3 and the time step held
    # to window / 400, a measured crossing moves by well under 1%; regen_abs covers entries near
    # zero (a falling edge's internal energy, leakage of a nearly off state).
    regen_rel: float = 0.01
    regen_abs: float = 0.001
    digits: int = 6                 # significant digits of every number a Liberty file writes


LIBERTY = LibertyRules()


# A cell's width against its floor from the rule table (layout/floor.py): at most this many
# sites over it.
FLOOR_SLACK_SITES = 1


# Views (LEF, Verilog, datasheets).
LEF_ROUTING_LAYERS = ("li1", "met1")   # layers a macro's pins and OBS are written on
BIAS_PIN_USE = "POWER"                 # LEF USE of the STSCL bias pins VBN / VBP (special nets; see views/lef.py)
# The Liberty corner whose delays go into the Verilog specify blocks, per style.
TYPICAL = {"cmos": "tt_025C_1v80", "stscl": "tt_025C_0v65_10nA"}
