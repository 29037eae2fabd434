# acscl_scl__ao21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | B1; Z_N its complement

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
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n2 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 162.8 | 207.1 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 232 | 170.4 | 204.4 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 39.4 | 45.6 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 225 | 39.5 | 44.7 | 31.05 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.59 fF, A2_N 2.53 fF, B1 2.41 fF, B1_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 206 ns | 280 ns | 775 ns | 505 ns |
| A2 -> Z | positive_unate | 210 ns | 270 ns | 769 ns | 543 ns |
| B1 -> Z | positive_unate | 287 ns | 365 ns | 800 ns | 607 ns |
| A1 -> Z_N | negative_unate | 269 ns | 218 ns | 862 ns | 486 ns |
| A2 -> Z_N | negative_unate | 331 ns | 277 ns | 885 ns | 551 ns |
| B1 -> Z_N | negative_unate | 306 ns | 218 ns | 803 ns | 589 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.62 fF, A2_N 2.51 fF, B1 2.4 fF, B1_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 224 ns | 294 ns | 819 ns | 558 ns |
| A2 -> Z | positive_unate | 220 ns | 281 ns | 802 ns | 589 ns |
| B1 -> Z | positive_unate | 310 ns | 379 ns | 852 ns | 654 ns |
| A1 -> Z_N | negative_unate | 295 ns | 230 ns | 922 ns | 528 ns |
| A2 -> Z_N | negative_unate | 366 ns | 291 ns | 944 ns | 589 ns |
| B1 -> Z_N | negative_unate | 323 ns | 222 ns | 845 ns | 617 ns |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.65 fF, A1_N 2.68 fF, A2 2.95 fF, A2_N 2.74 fF, B1 2.63 fF, B1_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 48.2 ns | 71.5 ns | 160 ns | 136 ns |
| A2 -> Z | positive_unate | 48.6 ns | 67 ns | 158 ns | 138 ns |
| B1 -> Z | positive_unate | 66.4 ns | 89.9 ns | 169 ns | 146 ns |
| A1 -> Z_N | negative_unate | 49 ns | 65.5 ns | 176 ns | 126 ns |
| A2 -> Z_N | negative_unate | 63.2 ns | 82.1 ns | 183 ns | 139 ns |
| B1 -> Z_N | negative_unate | 55.3 ns | 62.8 ns | 170 ns | 136 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.7 fF, A2 3.01 fF, A2_N 2.73 fF, B1 2.62 fF, B1_N 2.88 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 48.4 ns | 66 ns | 160 ns | 137 ns |
| A2 -> Z | positive_unate | 48 ns | 61.2 ns | 157 ns | 140 ns |
| B1 -> Z | positive_unate | 68.4 ns | 87.2 ns | 167 ns | 160 ns |
| A1 -> Z_N | negative_unate | 51.7 ns | 63.3 ns | 172 ns | 136 ns |
| A2 -> Z_N | negative_unate | 68.1 ns | 80.5 ns | 177 ns | 153 ns |
| B1 -> Z_N | negative_unate | 57.8 ns | 60.8 ns | 163 ns | 150 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
