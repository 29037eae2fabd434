# acscl_scl__oa21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & B1; Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| VGND | INOUT | GROUND | met1 | - |
| VPWR | INOUT | POWER | met1 | - |
| VNB | INOUT | GROUND | pwell | - |
| VBN | INOUT | POWER | met1 | - |
| VBP | INOUT | POWER | met1 | - |
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n2 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 162.7 | 218.5 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 232 | 170.4 | 215.9 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 39.4 | 47.9 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 225 | 39.5 | 47.1 | 31.04 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.53 fF, A2_N 2.59 fF, B1 2.45 fF, B1_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 212 ns | 285 ns | 796 ns | 518 ns |
| A2 -> Z | positive_unate | 277 ns | 344 ns | 834 ns | 565 ns |
| B1 -> Z | positive_unate | 240 ns | 282 ns | 764 ns | 624 ns |
| A1 -> Z_N | negative_unate | 258 ns | 213 ns | 839 ns | 465 ns |
| A2 -> Z_N | negative_unate | 271 ns | 205 ns | 826 ns | 498 ns |
| B1 -> Z_N | negative_unate | 339 ns | 299 ns | 836 ns | 586 ns |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.51 fF, A2_N 2.62 fF, B1 2.48 fF, B1_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 232 ns | 298 ns | 844 ns | 571 ns |
| A2 -> Z | positive_unate | 307 ns | 357 ns | 884 ns | 612 ns |
| B1 -> Z | positive_unate | 252 ns | 285 ns | 799 ns | 657 ns |
| A1 -> Z_N | negative_unate | 283 ns | 225 ns | 894 ns | 511 ns |
| A2 -> Z_N | negative_unate | 287 ns | 215 ns | 869 ns | 539 ns |
| B1 -> Z_N | negative_unate | 363 ns | 308 ns | 884 ns | 620 ns |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.68 fF, A1_N 2.65 fF, A2 2.74 fF, A2_N 2.95 fF, B1 2.81 fF, B1_N 2.63 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 49.8 ns | 72 ns | 165 ns | 140 ns |
| A2 -> Z | positive_unate | 65.5 ns | 88.6 ns | 174 ns | 149 ns |
| B1 -> Z | positive_unate | 53.8 ns | 66.9 ns | 161 ns | 148 ns |
| A1 -> Z_N | negative_unate | 46.9 ns | 64 ns | 172 ns | 124 ns |
| A2 -> Z_N | negative_unate | 48.6 ns | 61.4 ns | 170 ns | 126 ns |
| B1 -> Z_N | negative_unate | 64.1 ns | 83.1 ns | 177 ns | 138 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.7 fF, A1_N 2.66 fF, A2 2.73 fF, A2_N 3.01 fF, B1 2.88 fF, B1_N 2.62 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 50.2 ns | 66.5 ns | 166 ns | 141 ns |
| A2 -> Z | positive_unate | 68.3 ns | 84 ns | 173 ns | 157 ns |
| B1 -> Z | positive_unate | 54.2 ns | 61.9 ns | 158 ns | 153 ns |
| A1 -> Z_N | negative_unate | 49.2 ns | 62 ns | 167 ns | 134 ns |
| A2 -> Z_N | negative_unate | 49.8 ns | 59.3 ns | 164 ns | 137 ns |
| B1 -> Z_N | negative_unate | 67.5 ns | 82.4 ns | 169 ns | 155 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
