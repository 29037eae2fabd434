# acscl_scl__maj3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A & B) | (A & C) | (B & C); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A & B) | (A & C) | (B & C); Z_N its complement

## Size

8.740 x 4.080 um = 35.659 um^2, 19 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| B_N | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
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
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | n2 | VNB | 1 | 0.5 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | n2 | VNB | 1 | 0.5 |
| MB0 | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 1 | 0.5 |
| MB0_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 1 | 0.5 |
| MB1 | sky130_fd_pr__nfet_01v8 | n2 | B | n3 | VNB | 1 | 0.5 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n3 | VNB | 1 | 0.5 |
| MA | sky130_fd_pr__nfet_01v8 | n1 | A | TAIL | VNB | 1 | 0.5 |
| MA_N | sky130_fd_pr__nfet_01v8 | n3 | A_N | TAIL | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 350 | 490.5 | 634.4 | 393.2 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 342 | 502.9 | 608.3 | 386.1 | 6.45 |
| tt_025C_0v65_50nA | 50 nA | 350 | 113.4 | 183.5 | 84.7 | 31.48 |
| ss_100C_0v65_50nA | 50 nA | 345 | 113.3 | 145.3 | 83.9 | 31.83 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.81 fF, A_N 2.75 fF, B 6.9 fF, B_N 5.1 fF, C 2.63 fF, C_N 2.56 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 615 ns | 593 ns | 1.28 us | 1.28 us |
| B -> Z | positive_unate | 512 ns | 474 ns | 1.19 us | 1.19 us |
| C -> Z | positive_unate | 404 ns | 402 ns | 1.13 us | 1.14 us |
| A -> Z_N | negative_unate | 593 ns | 615 ns | 1.28 us | 1.28 us |
| B -> Z_N | negative_unate | 474 ns | 512 ns | 1.19 us | 1.19 us |
| C -> Z_N | negative_unate | 402 ns | 404 ns | 1.14 us | 1.13 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.83 fF, A_N 2.77 fF, B 7.02 fF, B_N 5.24 fF, C 2.63 fF, C_N 2.56 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 645 ns | 642 ns | 1.9 us | 1.91 us |
| B -> Z | positive_unate | 554 ns | 531 ns | 1.71 us | 1.77 us |
| C -> Z | positive_unate | 476 ns | 474 ns | 1.93 us | 2.03 us |
| A -> Z_N | negative_unate | 642 ns | 645 ns | 1.91 us | 1.9 us |
| B -> Z_N | negative_unate | 531 ns | 554 ns | 1.77 us | 1.71 us |
| C -> Z_N | negative_unate | 474 ns | 476 ns | 2.03 us | 1.93 us |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 3.08 fF, A_N 3.02 fF, B 7.09 fF, B_N 5.3 fF, C 2.79 fF, C_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 163 ns | 158 ns | 294 ns | 291 ns |
| B -> Z | positive_unate | 143 ns | 129 ns | 288 ns | 276 ns |
| C -> Z | positive_unate | 112 ns | 111 ns | 261 ns | 261 ns |
| A -> Z_N | negative_unate | 158 ns | 163 ns | 291 ns | 294 ns |
| B -> Z_N | negative_unate | 129 ns | 143 ns | 276 ns | 288 ns |
| C -> Z_N | negative_unate | 111 ns | 112 ns | 261 ns | 261 ns |

Leakage (static power): 30.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 3.13 fF, A_N 3.08 fF, B 7.24 fF, B_N 5.46 fF, C 2.8 fF, C_N 2.73 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 142 ns | 141 ns | 266 ns | 265 ns |
| B -> Z | positive_unate | 120 ns | 113 ns | 253 ns | 248 ns |
| C -> Z | positive_unate | 96.5 ns | 96.2 ns | 237 ns | 237 ns |
| A -> Z_N | negative_unate | 141 ns | 142 ns | 265 ns | 266 ns |
| B -> Z_N | negative_unate | 113 ns | 120 ns | 248 ns | 253 ns |
| C -> Z_N | negative_unate | 96.2 ns | 96.5 ns | 237 ns | 237 ns |

Leakage (static power): 31.3 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
