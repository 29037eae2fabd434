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

Input capacitance: A1 2.37 fF, A1_N 2.38 fF, A2 2.43 fF, A2_N 2.45 fF, B1 2.44 fF, B1_N 2.41 fF, B2 2.31 fF, B2_N 2.32 fF

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 392 ns | 390 ns | 1.05 us | 1.07 us |
| A2 -> Z | positive_unate | 452 ns | 400 ns | 1.11 us | 1.16 us |
| B1 -> Z | positive_unate | 413 ns | 451 ns | 1.2 us | 1.15 us |
| B2 -> Z | positive_unate | 498 ns | 484 ns | 1.2 us | 1.23 us |
| A1 -> Z_N | negative_unate | 390 ns | 392 ns | 1.07 us | 1.05 us |
| A2 -> Z_N | negative_unate | 400 ns | 452 ns | 1.16 us | 1.11 us |
| B1 -> Z_N | negative_unate | 451 ns | 413 ns | 1.15 us | 1.2 us |
| B2 -> Z_N | negative_unate | 484 ns | 498 ns | 1.23 us | 1.2 us |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.39 fF, A1_N 2.4 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.45 fF, B1_N 2.45 fF, B2 2.34 fF, B2_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 457 ns | 451 ns | 1.67 us | 1.75 us |
| A2 -> Z | positive_unate | 499 ns | 452 ns | 1.6 us | 1.95 us |
| B1 -> Z | positive_unate | 464 ns | 485 ns | 2.03 us | 1.72 us |
| B2 -> Z | positive_unate | 534 ns | 513 ns | 1.92 us | 1.93 us |
| A1 -> Z_N | negative_unate | 451 ns | 457 ns | 1.75 us | 1.67 us |
| A2 -> Z_N | negative_unate | 452 ns | 499 ns | 1.95 us | 1.6 us |
| B1 -> Z_N | negative_unate | 485 ns | 464 ns | 1.72 us | 2.03 us |
| B2 -> Z_N | negative_unate | 513 ns | 534 ns | 1.93 us | 1.92 us |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.55 fF, A1_N 2.56 fF, A2 2.71 fF, A2_N 2.63 fF, B1 2.62 fF, B1_N 2.69 fF, B2 2.59 fF, B2_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 108 ns | 108 ns | 248 ns | 249 ns |
| A2 -> Z | positive_unate | 124 ns | 112 ns | 262 ns | 253 ns |
| B1 -> Z | positive_unate | 114 ns | 125 ns | 258 ns | 264 ns |
| B2 -> Z | positive_unate | 131 ns | 130 ns | 264 ns | 265 ns |
| A1 -> Z_N | negative_unate | 108 ns | 108 ns | 249 ns | 248 ns |
| A2 -> Z_N | negative_unate | 112 ns | 124 ns | 253 ns | 262 ns |
| B1 -> Z_N | negative_unate | 125 ns | 114 ns | 264 ns | 258 ns |
| B2 -> Z_N | negative_unate | 130 ns | 131 ns | 265 ns | 264 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.59 fF, A2 2.78 fF, A2_N 2.65 fF, B1 2.64 fF, B1_N 2.76 fF, B2 2.64 fF, B2_N 2.66 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 94.2 ns | 94.1 ns | 224 ns | 225 ns |
| A2 -> Z | positive_unate | 107 ns | 97.2 ns | 236 ns | 234 ns |
| B1 -> Z | positive_unate | 101 ns | 108 ns | 244 ns | 239 ns |
| B2 -> Z | positive_unate | 116 ns | 115 ns | 245 ns | 246 ns |
| A1 -> Z_N | negative_unate | 94.1 ns | 94.2 ns | 225 ns | 224 ns |
| A2 -> Z_N | negative_unate | 97.2 ns | 107 ns | 234 ns | 236 ns |
| B1 -> Z_N | negative_unate | 108 ns | 101 ns | 239 ns | 244 ns |
| B2 -> Z_N | negative_unate | 115 ns | 116 ns | 246 ns | 245 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
