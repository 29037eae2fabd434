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
| tt_025C_0v65_10nA | 10 nA | 238 | 164.4 | 206.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 234 | 172.5 | 204.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 39.7 | 45.5 | 30.37 |
| ss_100C_0v65_50nA | 50 nA | 227 | 39.9 | 44.8 | 31.03 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.59 fF, A2_N 2.51 fF, B1 2.5 fF, B1_N 2.57 fF, B2 2.45 fF, B2_N 2.46 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 193 ns | 286 ns | 772 ns | 462 ns |
| A2 -> Z | positive_unate | 191 ns | 268 ns | 773 ns | 477 ns |
| B1 -> Z | positive_unate | 273 ns | 339 ns | 821 ns | 551 ns |
| B2 -> Z | positive_unate | 287 ns | 342 ns | 797 ns | 611 ns |
| A1 -> Z_N | negative_unate | 254 ns | 231 ns | 877 ns | 454 ns |
| A2 -> Z_N | negative_unate | 317 ns | 290 ns | 916 ns | 510 ns |
| B1 -> Z_N | negative_unate | 288 ns | 215 ns | 855 ns | 533 ns |
| B2 -> Z_N | negative_unate | 360 ns | 297 ns | 872 ns | 618 ns |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.62 fF, A2_N 2.5 fF, B1 2.49 fF, B1_N 2.6 fF, B2 2.46 fF, B2_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 210 ns | 301 ns | 818 ns | 516 ns |
| A2 -> Z | positive_unate | 201 ns | 281 ns | 808 ns | 522 ns |
| B1 -> Z | positive_unate | 305 ns | 351 ns | 879 ns | 604 ns |
| B2 -> Z | positive_unate | 311 ns | 351 ns | 847 ns | 660 ns |
| A1 -> Z_N | negative_unate | 280 ns | 244 ns | 936 ns | 499 ns |
| A2 -> Z_N | negative_unate | 354 ns | 307 ns | 975 ns | 552 ns |
| B1 -> Z_N | negative_unate | 305 ns | 225 ns | 896 ns | 572 ns |
| B2 -> Z_N | negative_unate | 385 ns | 304 ns | 920 ns | 652 ns |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.67 fF, A2 2.95 fF, A2_N 2.72 fF, B1 2.71 fF, B1_N 2.93 fF, B2 2.8 fF, B2_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 46.4 ns | 71.6 ns | 159 ns | 126 ns |
| A2 -> Z | positive_unate | 45.7 ns | 65.7 ns | 159 ns | 123 ns |
| B1 -> Z | positive_unate | 64.7 ns | 87.8 ns | 171 ns | 145 ns |
| B2 -> Z | positive_unate | 66.6 ns | 84.1 ns | 168 ns | 148 ns |
| A1 -> Z_N | negative_unate | 46.9 ns | 67.2 ns | 178 ns | 119 ns |
| A2 -> Z_N | negative_unate | 61.5 ns | 83.7 ns | 188 ns | 132 ns |
| B1 -> Z_N | negative_unate | 52.2 ns | 64 ns | 176 ns | 131 ns |
| B2 -> Z_N | negative_unate | 67.8 ns | 82.9 ns | 183 ns | 144 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.69 fF, A2 3.02 fF, A2_N 2.71 fF, B1 2.7 fF, B1_N 2.99 fF, B2 2.84 fF, B2_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 46.2 ns | 66.7 ns | 160 ns | 126 ns |
| A2 -> Z | positive_unate | 44.3 ns | 59.9 ns | 158 ns | 122 ns |
| B1 -> Z | positive_unate | 67.9 ns | 82.8 ns | 171 ns | 154 ns |
| B2 -> Z | positive_unate | 69.1 ns | 80.3 ns | 166 ns | 161 ns |
| A1 -> Z_N | negative_unate | 49 ns | 65.7 ns | 173 ns | 128 ns |
| A2 -> Z_N | negative_unate | 66 ns | 83.2 ns | 182 ns | 145 ns |
| B1 -> Z_N | negative_unate | 53.7 ns | 61.9 ns | 169 ns | 143 ns |
| B2 -> Z_N | negative_unate | 71.6 ns | 81.4 ns | 175 ns | 162 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
