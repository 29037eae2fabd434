# acscl_scl__ao22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | (B1 & B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | (B1 & B2); Z_N its complement

## Size

11.040 x 4.080 um = 45.043 um^2, 24 sites of 0.46 um on SITE acscl_site.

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
| B2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MB2 | sky130_fd_pr__nfet_01v8 | n2 | B2 | TAIL | VNB | 0.8 | 0.65 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n1 | B2_N | TAIL | VNB | 0.8 | 0.65 |
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | n2 | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | n2 | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n3 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 238 | 170.4 | 217.7 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 234 | 177.3 | 213.2 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 40.6 | 47.2 | 30.37 |
| ss_100C_0v65_50nA | 50 nA | 227 | 40.6 | 46.1 | 31.03 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.59 fF, A2_N 2.51 fF, B1 2.5 fF, B1_N 2.57 fF, B2 2.45 fF, B2_N 2.46 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 196 ns | 294 ns | 792 ns | 477 ns |
| A2 -> Z | positive_unate | 195 ns | 277 ns | 793 ns | 494 ns |
| B1 -> Z | positive_unate | 278 ns | 347 ns | 840 ns | 566 ns |
| B2 -> Z | positive_unate | 292 ns | 351 ns | 814 ns | 627 ns |
| A1 -> Z_N | negative_unate | 262 ns | 236 ns | 902 ns | 465 ns |
| A2 -> Z_N | negative_unate | 325 ns | 294 ns | 939 ns | 521 ns |
| B1 -> Z_N | negative_unate | 296 ns | 220 ns | 877 ns | 547 ns |
| B2 -> Z_N | negative_unate | 368 ns | 302 ns | 892 ns | 633 ns |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.62 fF, A2_N 2.5 fF, B1 2.49 fF, B1_N 2.6 fF, B2 2.46 fF, B2_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 719 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 213 ns | 308 ns | 837 ns | 531 ns |
| A2 -> Z | positive_unate | 204 ns | 289 ns | 826 ns | 538 ns |
| B1 -> Z | positive_unate | 309 ns | 359 ns | 895 ns | 617 ns |
| B2 -> Z | positive_unate | 315 ns | 358 ns | 862 ns | 675 ns |
| A1 -> Z_N | negative_unate | 287 ns | 248 ns | 959 ns | 509 ns |
| A2 -> Z_N | negative_unate | 361 ns | 310 ns | 996 ns | 561 ns |
| B1 -> Z_N | negative_unate | 312 ns | 230 ns | 916 ns | 585 ns |
| B2 -> Z_N | negative_unate | 392 ns | 308 ns | 938 ns | 664 ns |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.67 fF, A2 2.95 fF, A2_N 2.72 fF, B1 2.71 fF, B1_N 2.93 fF, B2 2.8 fF, B2_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 151 ns, load 11 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 46.6 ns | 73.6 ns | 162 ns | 129 ns |
| A2 -> Z | positive_unate | 45.8 ns | 67.7 ns | 162 ns | 126 ns |
| B1 -> Z | positive_unate | 65 ns | 89.7 ns | 173 ns | 147 ns |
| B2 -> Z | positive_unate | 67 ns | 86.1 ns | 170 ns | 151 ns |
| A1 -> Z_N | negative_unate | 47.6 ns | 68.3 ns | 182 ns | 121 ns |
| A2 -> Z_N | negative_unate | 62.3 ns | 84.6 ns | 191 ns | 133 ns |
| B1 -> Z_N | negative_unate | 53 ns | 65.2 ns | 179 ns | 133 ns |
| B2 -> Z_N | negative_unate | 68.7 ns | 83.9 ns | 186 ns | 147 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.68 fF, A2 3.01 fF, A2_N 2.71 fF, B1 2.7 fF, B1_N 2.99 fF, B2 2.84 fF, B2_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 153 ns, load 10.9 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 46 ns | 68.2 ns | 163 ns | 127 ns |
| A2 -> Z | positive_unate | 44.2 ns | 61.4 ns | 160 ns | 124 ns |
| B1 -> Z | positive_unate | 67.9 ns | 84 ns | 173 ns | 156 ns |
| B2 -> Z | positive_unate | 69.2 ns | 81.6 ns | 168 ns | 163 ns |
| A1 -> Z_N | negative_unate | 49.5 ns | 66.4 ns | 176 ns | 129 ns |
| A2 -> Z_N | negative_unate | 66.7 ns | 83.6 ns | 184 ns | 146 ns |
| B1 -> Z_N | negative_unate | 54.4 ns | 62.7 ns | 172 ns | 145 ns |
| B2 -> Z_N | negative_unate | 72.4 ns | 82 ns | 177 ns | 164 ns |

Leakage (static power): 31.3 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
