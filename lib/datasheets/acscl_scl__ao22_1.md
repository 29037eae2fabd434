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

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 394 ns | 391 ns | 1.08 us | 1.1 us |
| A2 -> Z | positive_unate | 461 ns | 409 ns | 1.12 us | 1.23 us |
| B1 -> Z | positive_unate | 428 ns | 506 ns | 1.25 us | 1.18 us |
| B2 -> Z | positive_unate | 510 ns | 538 ns | 1.25 us | 1.24 us |
| A1 -> Z_N | negative_unate | 391 ns | 394 ns | 1.1 us | 1.08 us |
| A2 -> Z_N | negative_unate | 409 ns | 461 ns | 1.23 us | 1.12 us |
| B1 -> Z_N | negative_unate | 506 ns | 428 ns | 1.18 us | 1.25 us |
| B2 -> Z_N | negative_unate | 538 ns | 510 ns | 1.24 us | 1.25 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.39 fF, A1_N 2.4 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.45 fF, B1_N 2.56 fF, B2 2.34 fF, B2_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 459 ns | 454 ns | 1.67 us | 1.79 us |
| A2 -> Z | positive_unate | 508 ns | 464 ns | 1.61 us | 2.14 us |
| B1 -> Z | positive_unate | 471 ns | 550 ns | 2.1 us | 1.7 us |
| B2 -> Z | positive_unate | 537 ns | 579 ns | 1.99 us | 1.87 us |
| A1 -> Z_N | negative_unate | 454 ns | 459 ns | 1.79 us | 1.67 us |
| A2 -> Z_N | negative_unate | 464 ns | 508 ns | 2.14 us | 1.61 us |
| B1 -> Z_N | negative_unate | 550 ns | 471 ns | 1.7 us | 2.1 us |
| B2 -> Z_N | negative_unate | 579 ns | 537 ns | 1.87 us | 1.99 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.55 fF, A1_N 2.56 fF, A2 2.71 fF, A2_N 2.63 fF, B1 2.62 fF, B1_N 2.81 fF, B2 2.59 fF, B2_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 110 ns | 110 ns | 252 ns | 254 ns |
| A2 -> Z | positive_unate | 127 ns | 115 ns | 267 ns | 259 ns |
| B1 -> Z | positive_unate | 120 ns | 140 ns | 267 ns | 278 ns |
| B2 -> Z | positive_unate | 136 ns | 144 ns | 268 ns | 276 ns |
| A1 -> Z_N | negative_unate | 110 ns | 110 ns | 254 ns | 252 ns |
| A2 -> Z_N | negative_unate | 115 ns | 127 ns | 259 ns | 267 ns |
| B1 -> Z_N | negative_unate | 140 ns | 120 ns | 278 ns | 267 ns |
| B2 -> Z_N | negative_unate | 144 ns | 136 ns | 276 ns | 268 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.59 fF, A2 2.78 fF, A2_N 2.65 fF, B1 2.64 fF, B1_N 2.91 fF, B2 2.64 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 95.7 ns | 95.8 ns | 228 ns | 229 ns |
| A2 -> Z | positive_unate | 110 ns | 99.8 ns | 239 ns | 248 ns |
| B1 -> Z | positive_unate | 105 ns | 124 ns | 254 ns | 253 ns |
| B2 -> Z | positive_unate | 120 ns | 130 ns | 252 ns | 253 ns |
| A1 -> Z_N | negative_unate | 95.8 ns | 95.7 ns | 229 ns | 228 ns |
| A2 -> Z_N | negative_unate | 99.8 ns | 110 ns | 248 ns | 239 ns |
| B1 -> Z_N | negative_unate | 124 ns | 105 ns | 253 ns | 254 ns |
| B2 -> Z_N | negative_unate | 130 ns | 120 ns | 253 ns | 252 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
