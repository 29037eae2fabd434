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

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 350 | 222.5 | 290.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 343 | 232.5 | 286.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 349 | 54.8 | 63.4 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 54.0 | 63.3 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.37 fF, A1_N 2.38 fF, A2 2.43 fF, A2_N 2.45 fF, B1 2.44 fF, B1_N 2.5 fF, B2 2.31 fF, B2_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 388 ns | 384 ns | 1.07 us | 1.1 us |
| A2 -> Z | positive_unate | 456 ns | 404 ns | 1.13 us | 1.24 us |
| B1 -> Z | positive_unate | 424 ns | 498 ns | 1.28 us | 1.18 us |
| B2 -> Z | positive_unate | 505 ns | 532 ns | 1.27 us | 1.25 us |
| A1 -> Z_N | negative_unate | 384 ns | 388 ns | 1.1 us | 1.07 us |
| A2 -> Z_N | negative_unate | 404 ns | 456 ns | 1.24 us | 1.13 us |
| B1 -> Z_N | negative_unate | 498 ns | 424 ns | 1.18 us | 1.28 us |
| B2 -> Z_N | negative_unate | 532 ns | 505 ns | 1.25 us | 1.27 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.39 fF, A1_N 2.4 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.45 fF, B1_N 2.56 fF, B2 2.34 fF, B2_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 1.63 us, load 9.84 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 459 ns | 453 ns | 1.7 us | 1.95 us |
| A2 -> Z | positive_unate | 516 ns | 472 ns | 1.63 us | 2.23 us |
| B1 -> Z | positive_unate | 480 ns | 557 ns | 2.11 us | 1.71 us |
| B2 -> Z | positive_unate | 547 ns | 588 ns | 2 us | 1.89 us |
| A1 -> Z_N | negative_unate | 453 ns | 459 ns | 1.95 us | 1.7 us |
| A2 -> Z_N | negative_unate | 472 ns | 516 ns | 2.23 us | 1.63 us |
| B1 -> Z_N | negative_unate | 557 ns | 480 ns | 1.71 us | 2.11 us |
| B2 -> Z_N | negative_unate | 588 ns | 547 ns | 1.89 us | 2 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.55 fF, A1_N 2.56 fF, A2 2.71 fF, A2_N 2.63 fF, B1 2.62 fF, B1_N 2.81 fF, B2 2.59 fF, B2_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 231 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 99.3 ns | 99 ns | 244 ns | 247 ns |
| A2 -> Z | positive_unate | 115 ns | 103 ns | 255 ns | 257 ns |
| B1 -> Z | positive_unate | 107 ns | 127 ns | 268 ns | 266 ns |
| B2 -> Z | positive_unate | 123 ns | 131 ns | 264 ns | 267 ns |
| A1 -> Z_N | negative_unate | 99 ns | 99.3 ns | 247 ns | 244 ns |
| A2 -> Z_N | negative_unate | 103 ns | 115 ns | 257 ns | 255 ns |
| B1 -> Z_N | negative_unate | 127 ns | 107 ns | 266 ns | 268 ns |
| B2 -> Z_N | negative_unate | 131 ns | 123 ns | 267 ns | 264 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.59 fF, A2 2.78 fF, A2_N 2.65 fF, B1 2.64 fF, B1_N 2.91 fF, B2 2.65 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 217 ns, load 10.7 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 92 ns | 91.8 ns | 226 ns | 228 ns |
| A2 -> Z | positive_unate | 106 ns | 95.8 ns | 236 ns | 248 ns |
| B1 -> Z | positive_unate | 101 ns | 120 ns | 258 ns | 250 ns |
| B2 -> Z | positive_unate | 116 ns | 126 ns | 254 ns | 252 ns |
| A1 -> Z_N | negative_unate | 91.8 ns | 92 ns | 228 ns | 226 ns |
| A2 -> Z_N | negative_unate | 95.8 ns | 106 ns | 248 ns | 236 ns |
| B1 -> Z_N | negative_unate | 120 ns | 101 ns | 250 ns | 258 ns |
| B2 -> Z_N | negative_unate | 126 ns | 116 ns | 252 ns | 254 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
