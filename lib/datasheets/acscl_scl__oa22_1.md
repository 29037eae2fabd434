# acscl_scl__oa22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & (B1 | B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & (B1 | B2); Z_N its complement

## Size

11.040 x 4.080 um = 45.043 um^2, 24 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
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
| VPWR | INOUT | POWER | met1 | - |
| VGND | INOUT | GROUND | met1 | - |
| VNB | INOUT | GROUND | pwell | - |
| VBN | INOUT | POWER | met1 | - |
| VBP | INOUT | POWER | met1 | - |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1.29 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1.29 | 1 |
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

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 226.7 | 315.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 237.0 | 311.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 56.0 | 68.6 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 54.7 | 68.4 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.38 fF, A1_N 2.37 fF, A2 2.45 fF, A2_N 2.42 fF, B1 2.51 fF, B1_N 2.44 fF, B2 2.42 fF, B2_N 2.31 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 385 ns | 389 ns | 1.09 us | 1.07 us |
| A2 -> Z | positive_unate | 403 ns | 449 ns | 1.26 us | 1.13 us |
| B1 -> Z | positive_unate | 513 ns | 424 ns | 1.19 us | 1.27 us |
| B2 -> Z | positive_unate | 547 ns | 503 ns | 1.26 us | 1.27 us |
| A1 -> Z_N | negative_unate | 389 ns | 385 ns | 1.07 us | 1.09 us |
| A2 -> Z_N | negative_unate | 449 ns | 403 ns | 1.13 us | 1.26 us |
| B1 -> Z_N | negative_unate | 424 ns | 513 ns | 1.27 us | 1.19 us |
| B2 -> Z_N | negative_unate | 503 ns | 547 ns | 1.27 us | 1.26 us |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.39 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.56 fF, B1_N 2.45 fF, B2 2.45 fF, B2_N 2.34 fF

At FO4 of acscl_scl__buf_1 (input slew 1.63 us, load 9.84 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 451 ns | 457 ns | 1.81 us | 1.71 us |
| A2 -> Z | positive_unate | 470 ns | 514 ns | 2.23 us | 1.63 us |
| B1 -> Z | positive_unate | 559 ns | 478 ns | 1.71 us | 2.11 us |
| B2 -> Z | positive_unate | 590 ns | 547 ns | 1.89 us | 2 us |
| A1 -> Z_N | negative_unate | 457 ns | 451 ns | 1.71 us | 1.81 us |
| A2 -> Z_N | negative_unate | 514 ns | 470 ns | 1.63 us | 2.23 us |
| B1 -> Z_N | negative_unate | 478 ns | 559 ns | 2.11 us | 1.71 us |
| B2 -> Z_N | negative_unate | 547 ns | 590 ns | 2 us | 1.89 us |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.56 fF, A1_N 2.55 fF, A2 2.63 fF, A2_N 2.7 fF, B1 2.82 fF, B1_N 2.62 fF, B2 2.73 fF, B2_N 2.59 fF

At FO4 of acscl_scl__buf_1 (input slew 231 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 98.6 ns | 98.9 ns | 247 ns | 245 ns |
| A2 -> Z | positive_unate | 102 ns | 114 ns | 258 ns | 255 ns |
| B1 -> Z | positive_unate | 131 ns | 107 ns | 268 ns | 268 ns |
| B2 -> Z | positive_unate | 134 ns | 122 ns | 268 ns | 264 ns |
| A1 -> Z_N | negative_unate | 98.9 ns | 98.6 ns | 245 ns | 247 ns |
| A2 -> Z_N | negative_unate | 114 ns | 102 ns | 255 ns | 258 ns |
| B1 -> Z_N | negative_unate | 107 ns | 131 ns | 268 ns | 268 ns |
| B2 -> Z_N | negative_unate | 122 ns | 134 ns | 264 ns | 268 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.59 fF, A1_N 2.58 fF, A2 2.65 fF, A2_N 2.78 fF, B1 2.91 fF, B1_N 2.64 fF, B2 2.8 fF, B2_N 2.65 fF

At FO4 of acscl_scl__buf_1 (input slew 217 ns, load 10.7 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 91.5 ns | 91.8 ns | 229 ns | 227 ns |
| A2 -> Z | positive_unate | 95.6 ns | 105 ns | 244 ns | 236 ns |
| B1 -> Z | positive_unate | 120 ns | 101 ns | 251 ns | 258 ns |
| B2 -> Z | positive_unate | 126 ns | 116 ns | 252 ns | 255 ns |
| A1 -> Z_N | negative_unate | 91.8 ns | 91.5 ns | 227 ns | 229 ns |
| A2 -> Z_N | negative_unate | 105 ns | 95.6 ns | 236 ns | 244 ns |
| B1 -> Z_N | negative_unate | 101 ns | 120 ns | 258 ns | 251 ns |
| B2 -> Z_N | negative_unate | 116 ns | 126 ns | 255 ns | 252 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
