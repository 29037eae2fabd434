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
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B2 | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B2_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MB2 | sky130_fd_pr__nfet_01v8 | n1 | B2 | TAIL | VNB | 1 | 0.5 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n2 | B2_N | TAIL | VNB | 1 | 0.5 |
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | n2 | VNB | 1 | 0.5 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | n2 | VNB | 1 | 0.5 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 1 | 0.5 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n3 | A2_N | n1 | VNB | 1 | 0.5 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 1 | 0.5 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 236 | 172.8 | 226.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 229 | 182.7 | 223.2 | 6.41 |
| tt_025C_0v65_50nA | 50 nA | 233 | 41.3 | 49.5 | 30.53 |
| ss_100C_0v65_50nA | 50 nA | 223 | 41.8 | 48.6 | 31.28 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.51 fF, A1_N 2.48 fF, A2 2.53 fF, A2_N 2.57 fF, B1 2.55 fF, B1_N 2.52 fF, B2 2.47 fF, B2_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 218 ns | 307 ns | 835 ns | 532 ns |
| A2 -> Z | positive_unate | 295 ns | 384 ns | 902 ns | 585 ns |
| B1 -> Z | positive_unate | 231 ns | 288 ns | 824 ns | 571 ns |
| B2 -> Z | positive_unate | 318 ns | 376 ns | 870 ns | 648 ns |
| A1 -> Z_N | negative_unate | 262 ns | 226 ns | 862 ns | 463 ns |
| A2 -> Z_N | negative_unate | 276 ns | 216 ns | 851 ns | 502 ns |
| B1 -> Z_N | negative_unate | 340 ns | 292 ns | 912 ns | 535 ns |
| B2 -> Z_N | negative_unate | 360 ns | 299 ns | 875 ns | 598 ns |

Leakage (static power): 6.4 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.49 fF, A1_N 2.46 fF, A2 2.49 fF, A2_N 2.58 fF, B1 2.55 fF, B1_N 2.49 fF, B2 2.46 fF, B2_N 2.47 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 242 ns | 324 ns | 919 ns | 579 ns |
| A2 -> Z | positive_unate | 337 ns | 402 ns | 998 ns | 625 ns |
| B1 -> Z | positive_unate | 246 ns | 299 ns | 862 ns | 619 ns |
| B2 -> Z | positive_unate | 343 ns | 382 ns | 921 ns | 690 ns |
| A1 -> Z_N | negative_unate | 286 ns | 242 ns | 920 ns | 521 ns |
| A2 -> Z_N | negative_unate | 290 ns | 230 ns | 896 ns | 553 ns |
| B1 -> Z_N | negative_unate | 377 ns | 305 ns | 975 ns | 580 ns |
| B2 -> Z_N | negative_unate | 388 ns | 309 ns | 930 ns | 637 ns |

Leakage (static power): 6.43 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.7 fF, A1_N 2.68 fF, A2 2.71 fF, A2_N 2.88 fF, B1 2.85 fF, B1_N 2.71 fF, B2 2.77 fF, B2_N 2.78 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 51.7 ns | 74.7 ns | 172 ns | 140 ns |
| A2 -> Z | positive_unate | 69.1 ns | 95 ns | 187 ns | 151 ns |
| B1 -> Z | positive_unate | 53.3 ns | 69.5 ns | 170 ns | 144 ns |
| B2 -> Z | positive_unate | 72 ns | 89.9 ns | 182 ns | 156 ns |
| A1 -> Z_N | negative_unate | 48 ns | 65.1 ns | 176 ns | 122 ns |
| A2 -> Z_N | negative_unate | 49.8 ns | 62.4 ns | 175 ns | 126 ns |
| B1 -> Z_N | negative_unate | 64.8 ns | 83.8 ns | 188 ns | 136 ns |
| B2 -> Z_N | negative_unate | 67.6 ns | 82.9 ns | 184 ns | 141 ns |

Leakage (static power): 31 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.69 fF, A1_N 2.67 fF, A2 2.69 fF, A2_N 2.92 fF, B1 2.89 fF, B1_N 2.68 fF, B2 2.79 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 52.4 ns | 69.8 ns | 178 ns | 141 ns |
| A2 -> Z | positive_unate | 73.6 ns | 91.2 ns | 192 ns | 159 ns |
| B1 -> Z | positive_unate | 53.2 ns | 63.6 ns | 167 ns | 147 ns |
| B2 -> Z | positive_unate | 74.3 ns | 85.2 ns | 178 ns | 166 ns |
| A1 -> Z_N | negative_unate | 50 ns | 64.4 ns | 171 ns | 135 ns |
| A2 -> Z_N | negative_unate | 50.7 ns | 61.3 ns | 169 ns | 139 ns |
| B1 -> Z_N | negative_unate | 69.9 ns | 82.1 ns | 182 ns | 151 ns |
| B2 -> Z_N | negative_unate | 72.1 ns | 81.8 ns | 178 ns | 159 ns |

Leakage (static power): 31.6 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
