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
| tt_025C_0v65_10nA | 10 nA | 237 | 169.1 | 217.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 232 | 175.1 | 213.0 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 40.3 | 47.2 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 225 | 40.2 | 45.9 | 31.05 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.59 fF, A2_N 2.53 fF, B1 2.41 fF, B1_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 211 ns | 288 ns | 795 ns | 522 ns |
| A2 -> Z | positive_unate | 215 ns | 279 ns | 788 ns | 561 ns |
| B1 -> Z | positive_unate | 292 ns | 374 ns | 817 ns | 623 ns |
| A1 -> Z_N | negative_unate | 278 ns | 223 ns | 886 ns | 499 ns |
| A2 -> Z_N | negative_unate | 339 ns | 282 ns | 906 ns | 565 ns |
| B1 -> Z_N | negative_unate | 314 ns | 224 ns | 822 ns | 604 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.62 fF, A2_N 2.51 fF, B1 2.4 fF, B1_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 719 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 227 ns | 301 ns | 837 ns | 574 ns |
| A2 -> Z | positive_unate | 224 ns | 289 ns | 819 ns | 606 ns |
| B1 -> Z | positive_unate | 314 ns | 386 ns | 867 ns | 668 ns |
| A1 -> Z_N | negative_unate | 303 ns | 234 ns | 944 ns | 540 ns |
| A2 -> Z_N | negative_unate | 373 ns | 294 ns | 964 ns | 601 ns |
| B1 -> Z_N | negative_unate | 331 ns | 227 ns | 863 ns | 631 ns |

Leakage (static power): 6.43 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.65 fF, A1_N 2.68 fF, A2 2.95 fF, A2_N 2.74 fF, B1 2.63 fF, B1_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 151 ns, load 11 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 48.5 ns | 73.6 ns | 162 ns | 139 ns |
| A2 -> Z | positive_unate | 48.9 ns | 69.1 ns | 161 ns | 141 ns |
| B1 -> Z | positive_unate | 66.7 ns | 91.8 ns | 172 ns | 149 ns |
| A1 -> Z_N | negative_unate | 49.8 ns | 66.7 ns | 179 ns | 129 ns |
| A2 -> Z_N | negative_unate | 64 ns | 83.1 ns | 186 ns | 141 ns |
| B1 -> Z_N | negative_unate | 56.2 ns | 63.9 ns | 173 ns | 138 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.69 fF, A2 3.01 fF, A2_N 2.73 fF, B1 2.62 fF, B1_N 2.88 fF

At FO4 of acscl_scl__buf_1 (input slew 153 ns, load 10.9 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 48.5 ns | 67.4 ns | 163 ns | 139 ns |
| A2 -> Z | positive_unate | 48 ns | 62.8 ns | 160 ns | 142 ns |
| B1 -> Z | positive_unate | 68.5 ns | 88.4 ns | 169 ns | 162 ns |
| A1 -> Z_N | negative_unate | 52.3 ns | 64 ns | 174 ns | 137 ns |
| A2 -> Z_N | negative_unate | 68.8 ns | 80.9 ns | 179 ns | 154 ns |
| B1 -> Z_N | negative_unate | 58.6 ns | 61.5 ns | 165 ns | 152 ns |

Leakage (static power): 31.7 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
