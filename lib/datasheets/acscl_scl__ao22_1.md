# acscl_scl__ao22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | (B1 & B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | (B1 & B2); Z_N its complement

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
| MB2 | sky130_fd_pr__nfet_01v8 | n2 | B2 | TAIL | VNB | 0.8 | 0.65 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n1 | B2_N | TAIL | VNB | 0.8 | 0.65 |
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | n2 | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | n2 | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n3 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 350 | 223.5 | 385.9 | 290.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 343 | 233.2 | 399.2 | 286.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 349 | 55.0 | 116.2 | 63.4 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 54.2 | 91.1 | 63.3 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.37 fF, A1_N 2.38 fF, A2 2.43 fF, A2_N 2.45 fF, B1 2.44 fF, B1_N 2.5 fF, B2 2.31 fF, B2_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 402 ns | 399 ns | 1.09 us | 1.09 us |
| A2 -> Z | positive_unate | 471 ns | 417 ns | 1.14 us | 1.24 us |
| B1 -> Z | positive_unate | 437 ns | 515 ns | 1.27 us | 1.19 us |
| B2 -> Z | positive_unate | 520 ns | 548 ns | 1.27 us | 1.26 us |
| A1 -> Z_N | negative_unate | 399 ns | 402 ns | 1.09 us | 1.09 us |
| A2 -> Z_N | negative_unate | 417 ns | 471 ns | 1.24 us | 1.14 us |
| B1 -> Z_N | negative_unate | 515 ns | 437 ns | 1.19 us | 1.27 us |
| B2 -> Z_N | negative_unate | 548 ns | 520 ns | 1.26 us | 1.27 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.39 fF, A1_N 2.4 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.45 fF, B1_N 2.56 fF, B2 2.34 fF, B2_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 471 ns | 465 ns | 1.69 us | 1.82 us |
| A2 -> Z | positive_unate | 518 ns | 474 ns | 1.63 us | 2.18 us |
| B1 -> Z | positive_unate | 481 ns | 560 ns | 2.12 us | 1.73 us |
| B2 -> Z | positive_unate | 547 ns | 588 ns | 2.02 us | 1.9 us |
| A1 -> Z_N | negative_unate | 465 ns | 471 ns | 1.82 us | 1.69 us |
| A2 -> Z_N | negative_unate | 474 ns | 518 ns | 2.18 us | 1.63 us |
| B1 -> Z_N | negative_unate | 560 ns | 481 ns | 1.73 us | 2.12 us |
| B2 -> Z_N | negative_unate | 588 ns | 547 ns | 1.9 us | 2.02 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.55 fF, A1_N 2.56 fF, A2 2.71 fF, A2_N 2.63 fF, B1 2.62 fF, B1_N 2.81 fF, B2 2.59 fF, B2_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 114 ns | 114 ns | 259 ns | 259 ns |
| A2 -> Z | positive_unate | 131 ns | 119 ns | 273 ns | 264 ns |
| B1 -> Z | positive_unate | 124 ns | 145 ns | 271 ns | 284 ns |
| B2 -> Z | positive_unate | 141 ns | 149 ns | 274 ns | 282 ns |
| A1 -> Z_N | negative_unate | 114 ns | 114 ns | 259 ns | 259 ns |
| A2 -> Z_N | negative_unate | 119 ns | 131 ns | 264 ns | 273 ns |
| B1 -> Z_N | negative_unate | 145 ns | 124 ns | 284 ns | 271 ns |
| B2 -> Z_N | negative_unate | 149 ns | 141 ns | 282 ns | 274 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.59 fF, A2 2.78 fF, A2_N 2.65 fF, B1 2.64 fF, B1_N 2.91 fF, B2 2.64 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 98.3 ns | 98.1 ns | 231 ns | 232 ns |
| A2 -> Z | positive_unate | 112 ns | 102 ns | 243 ns | 251 ns |
| B1 -> Z | positive_unate | 108 ns | 127 ns | 257 ns | 257 ns |
| B2 -> Z | positive_unate | 123 ns | 133 ns | 256 ns | 257 ns |
| A1 -> Z_N | negative_unate | 98.1 ns | 98.3 ns | 232 ns | 231 ns |
| A2 -> Z_N | negative_unate | 102 ns | 112 ns | 251 ns | 243 ns |
| B1 -> Z_N | negative_unate | 127 ns | 108 ns | 257 ns | 257 ns |
| B2 -> Z_N | negative_unate | 133 ns | 123 ns | 257 ns | 256 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
