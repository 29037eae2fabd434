# Verdict gates and their tested cases

Written by the test summary (tests/conftest.py) of a full run of tests/ at bd1c7de: every gate of acscl/verify/verdicts.py's GATES, its limit (tech.py) and where it lives, then each case the tests mark with @pytest.mark.gate and the outcome of its tests. Required: inside; past for each side and term; single (one item failing while the rest pass) for each side and term where the gate judges over items; garbled. A gate lacking one fails the run.

## drc

- limit: DRC_CONTEXTS = ('lone', 'taps', 'array'), DRC_DECKS = ('magic', 'klayout'), DRC_LONE_ALLOWED = ('nwell.4', 'LU.2', 'LU.3')
- where: acscl/verify/verdicts.py:drc
- sides: high; terms: tapped, lone; items: context, deck, rule
- fails when: error count above zero; in the lone context, above zero for a rule not allowed there
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:high:lone | yes | 2 | passed |
| past:high:tapped | yes | 5 | passed |
| single:high:lone | yes | 1 | passed |
| single:high:tapped | yes | 4 | passed |
| garbled:context missing | yes | 3 | passed |
| garbled:context missing in the flow | yes | 1 | passed |
| garbled:count | yes | 8 | passed |
| garbled:deck missing | yes | 6 | passed |
| garbled:deck missing in the flow | yes | 1 | passed |
| garbled:empty | yes | 1 | passed |
| garbled:empty context | yes | 1 | passed |
| garbled:none | yes | 1 | passed |
| garbled:not a table | yes | 1 | passed |
| physical:difftap.1:inside | no | 1 | passed |
| physical:difftap.1:past | no | 1 | passed |
| physical:difftap.3:inside | no | 1 | passed |
| physical:difftap.3:past | no | 1 | passed |
| physical:li.1:inside | no | 1 | passed |
| physical:li.1:past | no | 1 | passed |
| physical:li.3:inside | no | 1 | passed |
| physical:li.3:past | no | 1 | passed |
| physical:li.5:inside | no | 1 | passed |
| physical:li.5:past | no | 1 | passed |
| physical:licon.5a:inside | no | 1 | passed |
| physical:licon.5a:past | no | 1 | passed |
| physical:lone+li.3:inside | no | 1 | passed |
| physical:lone+li.3:past | no | 1 | passed |
| physical:lone:inside | no | 1 | passed |
| physical:m1.1:inside | no | 1 | passed |
| physical:m1.1:past | no | 1 | passed |
| physical:m1.2:inside | no | 1 | passed |
| physical:m1.2:past | no | 1 | passed |
| physical:m1.4:inside | no | 1 | passed |
| physical:m1.4:past | no | 1 | passed |
| physical:poly.1a:inside | no | 1 | passed |
| physical:poly.1a:past | no | 1 | passed |
| physical:poly.2:inside | no | 1 | passed |
| physical:poly.2:past | no | 1 | passed |

Physical cases (one sheet through Magic drc(full) and the kit's KLayout deck): fired at the rule value (inside) and one grid step past it (past); a deck without a rule of that name is named.

| case | Magic | KLayout | no such rule in |
|---|---|---|---|
| difftap.1:inside | - | - | - |
| difftap.1:past | fired | fired | - |
| difftap.3:inside | - | - | - |
| difftap.3:past | fired | fired | - |
| li.1:inside | - | - | - |
| li.1:past | fired | fired | - |
| li.3:inside | - | - | - |
| li.3:past | fired | fired | - |
| li.5:inside | - | - | - |
| li.5:past | fired | fired | - |
| licon.5a:inside | - | - | klayout |
| licon.5a:past | fired | - | klayout |
| m1.1:inside | - | - | - |
| m1.1:past | fired | fired | - |
| m1.2:inside | - | - | - |
| m1.2:past | fired | fired | - |
| m1.4:inside | - | - | - |
| m1.4:past | fired | fired | - |
| poly.1a:inside | - | - | - |
| poly.1a:past | fired | fired | - |
| poly.2:inside | - | - | - |
| poly.2:past | fired | fired | - |

## sim.cmos

- limit: SIM.cmos_levels = (0.1, 0.9)
- where: acscl/verify/verdicts.py:cmos
- sides: short; terms: 1, 0; items: corner, vector, output
- fails when: an output short of its level: a 1 below the high one, a 0 above the low one
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:short:0 | yes | 1 | passed |
| past:short:1 | yes | 1 | passed |
| single:short:0 | yes | 3 | passed |
| single:short:1 | yes | 3 | passed |
| garbled:empty | yes | 1 | passed |
| garbled:model bit | yes | 2 | passed |
| garbled:no vectors | yes | 1 | passed |
| garbled:output missing | yes | 2 | passed |
| garbled:outputs | yes | 1 | passed |
| garbled:truncated | yes | 1 | passed |
| garbled:value | yes | 5 | passed |
| garbled:vdd | yes | 2 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## sim.stscl

- limit: SIM.stscl_min_swing = 0.8, SIM.cmos_levels = (0.1, 0.9)
- where: acscl/verify/verdicts.py:stscl
- sides: short; terms: diff1, diff0, single1, single0; items: corner, vector, output
- fails when: a differential output short of the least swing of the model's sign; a single-ended one short of its level of VDD
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:short:diff0 | yes | 2 | passed |
| past:short:diff1 | yes | 2 | passed |
| past:short:single0 | yes | 1 | passed |
| past:short:single1 | yes | 1 | passed |
| single:short:diff0 | yes | 3 | passed |
| single:short:diff1 | yes | 3 | passed |
| single:short:single0 | yes | 3 | passed |
| single:short:single1 | yes | 3 | passed |
| garbled:output missing | yes | 1 | passed |
| garbled:truncated | yes | 1 | passed |
| garbled:value | yes | 5 | passed |
| garbled:vdd | yes | 1 | passed |
| garbled:vsw | yes | 2 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## conb

- limit: SIM.conb_margin = 0.01
- where: acscl/verify/verdicts.py:conb
- sides: low, high; terms: HI, LO; items: corner
- fails when: HI farther than the margin from VPWR, LO farther from VGND
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 4 | passed |
| past:high:HI | yes | 1 | passed |
| past:high:LO | yes | 1 | passed |
| past:low:HI | yes | 1 | passed |
| past:low:LO | yes | 1 | passed |
| single:high:HI | yes | 1 | passed |
| single:high:LO | yes | 1 | passed |
| single:low:HI | yes | 1 | passed |
| single:low:LO | yes | 1 | passed |
| garbled:HI | yes | 5 | passed |
| garbled:LO | yes | 5 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## supply

- limit: SIM.supply_max_current = 1e-12
- where: acscl/verify/verdicts.py:supply
- sides: high; terms: positive, negative; items: corner
- fails when: |I_VDD| at or above the limit
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:high:negative | yes | 2 | passed |
| past:high:positive | yes | 2 | passed |
| single:high:negative | yes | 1 | passed |
| single:high:positive | yes | 1 | passed |
| garbled:I_VDD | yes | 5 | passed |

## bias

- limit: SIM.bias_current_tol = 0.05, SIM.bias_swing_tol = 0.1
- where: acscl/verify/verdicts.py:bias
- sides: low, high; terms: current, swing; items: corner
- fails when: tail current off I_SS, or swing off V_SW, by more than its tolerance
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 4 | passed |
| past:high:current | yes | 1 | passed |
| past:high:swing | yes | 1 | passed |
| past:low:current | yes | 1 | passed |
| past:low:swing | yes | 1 | passed |
| single:high:current | yes | 1 | passed |
| single:high:swing | yes | 1 | passed |
| single:low:current | yes | 1 | passed |
| single:low:swing | yes | 1 | passed |
| garbled:I_SS | yes | 1 | passed |
| garbled:I_tail | yes | 5 | passed |
| garbled:V_SW | yes | 1 | passed |
| garbled:swing | yes | 5 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## well_ties

- limit: -
- where: acscl/verify/verdicts.py:well_ties
- sides: apart; terms: VPWR, VGND; items: pin
- fails when: a rail and its well two nodes of the extraction
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 3 | passed |
| past:apart:VGND | yes | 1 | passed |
| past:apart:VPWR | yes | 1 | passed |
| single:apart:VGND | yes | 1 | passed |
| single:apart:VPWR | yes | 1 | passed |
| garbled:empty | yes | 2 | passed |
| garbled:none | yes | 1 | passed |
| garbled:rail missing | yes | 1 | passed |

## sim

- limit: -
- where: acscl/verify/verdicts.py:sim
- sides: fail; terms: -; items: corner
- fails when: a corner (or a tap's well ties) failing or missing
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:fail | yes | 2 | passed |
| single:fail | yes | 2 | passed |
| garbled:corner missing | yes | 1 | passed |
| garbled:empty | yes | 2 | passed |
| garbled:margin | yes | 5 | passed |
| garbled:pass | yes | 3 | passed |
| garbled:required | yes | 1 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## stscl.swing

- limit: SIM.stscl_floor_nut = 4.0, SIM.stscl_min_swing = 0.8
- where: acscl/verify/verdicts.py:stscl_swing
- sides: low; terms: floor, v_sw; items: edge
- fails when: the lesser settled swing at or below the floor (n U_T times its factor), or below the least swing
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 3 | passed |
| past:low:floor | yes | 2 | passed |
| past:low:v_sw | yes | 1 | passed |
| single:low:floor | yes | 1 | passed |
| single:low:v_sw | yes | 1 | passed |
| garbled:V_SW | yes | 1 | passed |
| garbled:n U_T | yes | 1 | passed |
| garbled:swing | yes | 2 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## stscl.gain

- limit: SIM.stscl_min_gain = 1.0
- where: acscl/verify/verdicts.py:stscl_gain
- sides: low; terms: -; items: -
- fails when: gain at or below the limit
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:low | yes | 2 | passed |
| garbled:gain | yes | 5 | passed |

## stscl.chain

- limit: SIM.stscl_min_swing = 0.8
- where: acscl/verify/verdicts.py:stscl_chain
- sides: low; terms: level, alternation; items: edge
- fails when: the chain's lesser level below the least swing, or its two levels of one sign
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:low:alternation | yes | 2 | passed |
| past:low:level | yes | 1 | passed |
| single:low:alternation | yes | 2 | passed |
| single:low:level | yes | 2 | passed |
| garbled:level | yes | 3 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## stscl.cap_split

- limit: SIM.cap_split_tol = 0.01, SIM.cap_freq_tol = 0.01, SIM.cap_parts = ('fanout', 'island', 'drains', 'wiring')
- where: acscl/verify/verdicts.py:stscl_cap_split
- sides: high, low; terms: sum, frequency; items: state
- fails when: the parts plus the rest off the total by more than the split tolerance of it, or the total at the higher frequency off it by more than the frequency tolerance, in either output state
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 5 | passed |
| past:high:frequency | yes | 1 | passed |
| past:high:sum | yes | 1 | passed |
| past:low:frequency | yes | 1 | passed |
| past:low:sum | yes | 5 | passed |
| single:high:frequency | yes | 3 | passed |
| single:high:sum | yes | 3 | passed |
| single:low:frequency | yes | 3 | passed |
| single:low:sum | yes | 3 | passed |
| garbled:part missing | yes | 4 | passed |
| garbled:part unknown | yes | 1 | passed |
| garbled:parts | yes | 1 | passed |
| garbled:rest missing | yes | 1 | passed |
| garbled:result | yes | 1 | passed |
| garbled:state missing | yes | 1 | passed |
| garbled:total missing | yes | 1 | passed |
| garbled:total zero | yes | 1 | passed |
| garbled:value | yes | 10 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |
| physical:buf_1 tt 10 nA adds up | no | 1 | passed |
| physical:buf_1 tt 10 nA with a part dropped | no | 4 | passed |

## stscl.load_wiring

- limit: SIM.load_wiring_tol = 0.3
- where: acscl/verify/verdicts.py:stscl_load_wiring
- sides: high, low; terms: -; items: -
- fails when: the delay the extracted loads add over the schematic loads off fanout x C_wire x V_SW / I_SS by more than the tolerance of it, either way
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:high | yes | 2 | passed |
| past:low | yes | 2 | passed |
| garbled | yes | 7 | passed |
| physical:buf_1 tt 10 nA extracted loads | no | 1 | passed |
| physical:buf_1 tt 10 nA loads without their wiring | no | 1 | passed |

## unit.yield

- limit: SIM.stscl_floor_nut = 4.0, sigmas = 3, samples below the floor = 0
- where: acscl/verify/verdicts.py:unit_yield
- sides: short; terms: three_sigma, below_floor; items: gate@corner
- fails when: a gate's mean - 3 sigma of the swing, less one standard error of that figure, at or below 4 n U_T at a corner (not met, or not decided by the samples), or any of its Monte Carlo samples' swing below 4 n U_T at a corner
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 3 | passed |
| past:short:below_floor | yes | 2 | passed |
| past:short:three_sigma | yes | 4 | passed |
| single:short:below_floor | yes | 4 | passed |
| single:short:three_sigma | yes | 4 | passed |
| garbled | yes | 11 | passed |
| garbled:count | yes | 9 | passed |
| garbled:count missing | yes | 1 | passed |
| garbled:entry | yes | 1 | passed |
| garbled:figure | yes | 5 | passed |
| garbled:figure missing | yes | 1 | passed |
| garbled:floor | yes | 1 | passed |
| garbled:result | yes | 1 | passed |
| garbled:samples | yes | 4 | passed |
| garbled:sigma | yes | 1 | passed |
| worst:least margin | no | 2 | passed |
| worst:least margin ascending | no | 1 | passed |
| worst:least margin descending | no | 1 | passed |
| worst:most below ascending | no | 1 | passed |
| worst:most below descending | no | 1 | passed |

## mismatch.chain

- limit: SIM.stscl_floor_nut = 4.0, SIM.mc_chain_stages = 4, samples below the floor = 0
- where: acscl/verify/verdicts.py:mismatch_chain
- sides: low; terms: floor, sign; items: sample, stage
- fails when: a stage of a chain's sample below 4 n U_T, or of a sign other than the one the gate's function gives: that sample fails, and the chain with it
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:low:floor | yes | 1 | passed |
| past:low:sign | yes | 3 | passed |
| single:low:floor | yes | 5 | passed |
| single:low:sign | yes | 4 | passed |
| garbled:floor | yes | 7 | passed |
| garbled:sample | yes | 2 | passed |
| garbled:samples | yes | 2 | passed |
| garbled:stage | yes | 5 | passed |
| garbled:stage count | yes | 2 | passed |
| worst:least stage ascending | no | 1 | passed |
| worst:least stage descending | no | 1 | passed |

## cell

- limit: -
- where: acscl/verify/verdicts.py:cell
- sides: fail; terms: drc, lvs, sim; items: -
- fails when: DRC not clean, LVS not "match", or a sim corner failing
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 1 | passed |
| past:fail:drc | yes | 1 | passed |
| past:fail:lvs | yes | 2 | passed |
| past:fail:sim | yes | 1 | passed |
| garbled:drc | yes | 1 | passed |
| garbled:lvs | yes | 1 | passed |
| garbled:sim | yes | 1 | passed |

## liberty.driven

- limit: LIBERTY.driven_max_error = 0.1
- where: acscl/verify/verdicts.py:liberty_driven
- sides: slow, fast; terms: cell_rise, cell_fall; items: arc, case
- fails when: a delay table's interpolation off the driven simulation by more than the limit, above (too slow) or below (too fast), or a table missing
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 12 | passed |
| past:fast:cell_fall | yes | 3 | passed |
| past:fast:cell_rise | yes | 3 | passed |
| past:slow:cell_fall | yes | 3 | passed |
| past:slow:cell_rise | yes | 3 | passed |
| single:fast:cell_fall | yes | 3 | passed |
| single:fast:cell_rise | yes | 3 | passed |
| single:slow:cell_fall | yes | 3 | passed |
| single:slow:cell_rise | yes | 3 | passed |
| garbled | yes | 7 | passed |
| garbled:a table missing | yes | 2 | passed |
| garbled:an arc not measured | yes | 1 | passed |
| garbled:no table is a failure | yes | 1 | passed |

## liberty.regen

- limit: LIBERTY.regen_rel = 0.01, LIBERTY.regen_abs = 0.001
- where: acscl/char/liberty.py:compare_text
- sides: high, low; terms: rel, abs; items: statement
- fails when: a committed number off the regenerated one by more than rel x the larger plus abs x the statement's largest, or a statement's words differing
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:high:abs | yes | 1 | passed |
| past:high:rel | yes | 1 | passed |
| past:low:abs | yes | 1 | passed |
| past:low:rel | yes | 1 | passed |
| single:high:abs | yes | 1 | passed |
| single:high:rel | yes | 1 | passed |
| single:low:abs | yes | 1 | passed |
| single:low:rel | yes | 1 | passed |
| garbled:empty | yes | 1 | passed |
| garbled:statement missing | yes | 1 | passed |
| garbled:words differ | yes | 1 | passed |

## liberty.limits

- limit: LIBERTY.digits = 6
- where: acscl/verify/verdicts.py:liberty_limits
- sides: above, below; terms: max_transition, max_capacitance; items: pin
- fails when: a pin's max_transition or max_capacitance off the last index of its tables
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 9 | passed |
| past:above:max_capacitance | yes | 1 | passed |
| past:above:max_transition | yes | 1 | passed |
| past:below:max_capacitance | yes | 1 | passed |
| past:below:max_transition | yes | 1 | passed |
| single:above:max_capacitance | yes | 1 | passed |
| single:above:max_transition | yes | 1 | passed |
| single:below:max_capacitance | yes | 1 | passed |
| single:below:max_transition | yes | 1 | passed |
| garbled | yes | 5 | passed |

## liberty.leakage

- limit: LIBERTY.digits = 6
- where: acscl/verify/verdicts.py:liberty_leakage
- sides: high, low; terms: -; items: -
- fails when: a CMOS cell_leakage_power off the mean of its input states' leakage_power
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 7 | passed |
| past:high | yes | 1 | passed |
| past:low | yes | 1 | passed |
| garbled | yes | 4 | passed |
| worst:ascending | no | 1 | passed |
| worst:descending | no | 1 | passed |

## liberty.sense

- limit: -
- where: acscl/verify/verdicts.py:liberty_sense
- sides: wrong; terms: -; items: arc
- fails when: an arc's timing_sense other than the one its output's function gives
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 7 | passed |
| past:wrong | yes | 1 | passed |
| single:wrong | yes | 1 | passed |
| garbled | yes | 4 | passed |

## width.floor

- limit: FLOOR_SLACK_SITES = 1
- where: acscl/verify/verdicts.py:width_floor
- sides: wide; terms: -; items: cell
- fails when: a cell (CMOS logic or tie, STSCL logic or bias) more than the slack over its width floor from the rule table
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 2 | passed |
| past:wide | yes | 2 | passed |
| single:wide | yes | 2 | passed |
| garbled | yes | 4 | passed |
| garbled:no floor | yes | 2 | passed |

## lvs

- limit: the MOS W and L tolerance of the kit's netgen setup = read from it at run time (lvs.kit_tolerance), ports = the spec's order (CellSpec.ports)
- where: acscl/verify/lvs.py:verdict
- sides: layout, schematic; terms: W+, W-, L+, L-, ports; items: finger, port
- fails when: netgen finds no unique match or property errors (each MOS finger on its own), a .subckt line out of the spec's order, or a layout without devices for a schematic with them
- required cases: all present

| case | required | tests | outcome |
|---|---|---|---|
| inside | yes | 11 | passed |
| past:layout:L+ | yes | 1 | passed |
| past:layout:L- | yes | 1 | passed |
| past:layout:W+ | yes | 1 | passed |
| past:layout:W- | yes | 1 | passed |
| past:layout:device in a cell without | no | 1 | passed |
| past:layout:empty | no | 1 | passed |
| past:layout:ports | yes | 1 | passed |
| past:layout:short | no | 1 | passed |
| past:schematic:L+ | yes | 1 | passed |
| past:schematic:L- | yes | 1 | passed |
| past:schematic:W+ | yes | 1 | passed |
| past:schematic:W- | yes | 1 | passed |
| past:schematic:ports | yes | 1 | passed |
| single:layout:L+ | yes | 1 | passed |
| single:layout:L- | yes | 1 | passed |
| single:layout:W+ | yes | 1 | passed |
| single:layout:W- | yes | 1 | passed |
| single:layout:open | no | 1 | passed |
| single:layout:ports | yes | 1 | passed |
| single:schematic:L+ | yes | 1 | passed |
| single:schematic:L- | yes | 1 | passed |
| single:schematic:W+ | yes | 1 | passed |
| single:schematic:W- | yes | 1 | passed |
| single:schematic:ports | yes | 1 | passed |
| garbled:netlist | yes | 1 | passed |
| garbled:no report | yes | 1 | passed |
| garbled:report | yes | 2 | passed |

