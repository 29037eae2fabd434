# acscl_scl__oa22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & (B1 | B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & (B1 | B2); Z_N its complement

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
| MB2 | sky130_fd_pr__nfet_01v8 | n1 | B2 | TAIL | VNB | 0.8 | 0.65 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n2 | B2_N | TAIL | VNB | 0.8 | 0.65 |
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | n2 | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | n2 | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n3 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 165.2 | 225.1 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 230 | 173.4 | 222.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 232 | 39.9 | 49.2 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 223 | 40.2 | 48.4 | 31.06 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.45 fF, A1_N 2.44 fF, A2 2.51 fF, A2_N 2.59 fF, B1 2.57 fF, B1_N 2.5 fF, B2 2.46 fF, B2_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 211 ns | 298 ns | 810 ns | 524 ns |
| A2 -> Z | positive_unate | 280 ns | 363 ns | 859 ns | 576 ns |
| B1 -> Z | positive_unate | 223 ns | 282 ns | 799 ns | 562 ns |
| B2 -> Z | positive_unate | 302 ns | 357 ns | 832 ns | 635 ns |
| A1 -> Z_N | negative_unate | 256 ns | 217 ns | 836 ns | 457 ns |
| A2 -> Z_N | negative_unate | 270 ns | 209 ns | 822 ns | 496 ns |
| B1 -> Z_N | negative_unate | 323 ns | 270 ns | 868 ns | 522 ns |
| B2 -> Z_N | negative_unate | 342 ns | 278 ns | 832 ns | 583 ns |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.45 fF, A1_N 2.44 fF, A2 2.5 fF, A2_N 2.62 fF, B1 2.6 fF, B1_N 2.49 fF, B2 2.48 fF, B2_N 2.47 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 233 ns | 313 ns | 887 ns | 568 ns |
| A2 -> Z | positive_unate | 317 ns | 379 ns | 944 ns | 612 ns |
| B1 -> Z | positive_unate | 236 ns | 291 ns | 832 ns | 607 ns |
| B2 -> Z | positive_unate | 324 ns | 362 ns | 874 ns | 674 ns |
| A1 -> Z_N | negative_unate | 279 ns | 232 ns | 889 ns | 511 ns |
| A2 -> Z_N | negative_unate | 283 ns | 223 ns | 864 ns | 544 ns |
| B1 -> Z_N | negative_unate | 357 ns | 281 ns | 923 ns | 564 ns |
| B2 -> Z_N | negative_unate | 366 ns | 287 ns | 881 ns | 619 ns |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.66 fF, A2 2.72 fF, A2_N 2.95 fF, B1 2.93 fF, B1_N 2.71 fF, B2 2.81 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 50 ns | 74.5 ns | 167 ns | 140 ns |
| A2 -> Z | positive_unate | 66.4 ns | 92.1 ns | 179 ns | 151 ns |
| B1 -> Z | positive_unate | 51.5 ns | 68.9 ns | 165 ns | 143 ns |
| B2 -> Z | positive_unate | 69.3 ns | 86.4 ns | 175 ns | 154 ns |
| A1 -> Z_N | negative_unate | 46.5 ns | 64.6 ns | 171 ns | 123 ns |
| A2 -> Z_N | negative_unate | 48.3 ns | 62 ns | 170 ns | 125 ns |
| B1 -> Z_N | negative_unate | 61.6 ns | 80.3 ns | 180 ns | 135 ns |
| B2 -> Z_N | negative_unate | 64.2 ns | 79.2 ns | 176 ns | 138 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.68 fF, A1_N 2.67 fF, A2 2.71 fF, A2_N 3.01 fF, B1 2.99 fF, B1_N 2.7 fF, B2 2.85 fF, B2_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 50.4 ns | 69 ns | 172 ns | 140 ns |
| A2 -> Z | positive_unate | 70.2 ns | 87.8 ns | 183 ns | 157 ns |
| B1 -> Z | positive_unate | 51 ns | 62.9 ns | 162 ns | 146 ns |
| B2 -> Z | positive_unate | 71 ns | 82 ns | 170 ns | 164 ns |
| A1 -> Z_N | negative_unate | 48.3 ns | 63.4 ns | 166 ns | 134 ns |
| A2 -> Z_N | negative_unate | 49 ns | 60.7 ns | 164 ns | 138 ns |
| B1 -> Z_N | negative_unate | 66.1 ns | 78.3 ns | 174 ns | 149 ns |
| B2 -> Z_N | negative_unate | 68.1 ns | 78 ns | 169 ns | 156 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
