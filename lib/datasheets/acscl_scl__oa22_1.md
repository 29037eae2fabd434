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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 227.9 | 379.0 | 315.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 237.7 | 386.3 | 311.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 56.3 | 118.2 | 68.6 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 54.9 | 91.3 | 68.4 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.38 fF, A1_N 2.37 fF, A2 2.45 fF, A2_N 2.42 fF, B1 2.52 fF, B1_N 2.44 fF, B2 2.42 fF, B2_N 2.31 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 401 ns | 404 ns | 1.09 us | 1.07 us |
| A2 -> Z | positive_unate | 413 ns | 461 ns | 1.25 us | 1.14 us |
| B1 -> Z | positive_unate | 526 ns | 434 ns | 1.2 us | 1.27 us |
| B2 -> Z | positive_unate | 560 ns | 516 ns | 1.26 us | 1.27 us |
| A1 -> Z_N | negative_unate | 404 ns | 401 ns | 1.07 us | 1.09 us |
| A2 -> Z_N | negative_unate | 461 ns | 413 ns | 1.14 us | 1.25 us |
| B1 -> Z_N | negative_unate | 434 ns | 526 ns | 1.27 us | 1.2 us |
| B2 -> Z_N | negative_unate | 516 ns | 560 ns | 1.27 us | 1.26 us |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.39 fF, A2 2.46 fF, A2_N 2.46 fF, B1 2.56 fF, B1_N 2.45 fF, B2 2.46 fF, B2_N 2.34 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 463 ns | 469 ns | 1.83 us | 1.72 us |
| A2 -> Z | positive_unate | 474 ns | 521 ns | 2.18 us | 1.64 us |
| B1 -> Z | positive_unate | 565 ns | 481 ns | 1.73 us | 2.12 us |
| B2 -> Z | positive_unate | 592 ns | 548 ns | 1.9 us | 2.02 us |
| A1 -> Z_N | negative_unate | 469 ns | 463 ns | 1.72 us | 1.83 us |
| A2 -> Z_N | negative_unate | 521 ns | 474 ns | 1.64 us | 2.18 us |
| B1 -> Z_N | negative_unate | 481 ns | 565 ns | 2.12 us | 1.73 us |
| B2 -> Z_N | negative_unate | 548 ns | 592 ns | 2.02 us | 1.9 us |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.56 fF, A1_N 2.55 fF, A2 2.63 fF, A2_N 2.7 fF, B1 2.82 fF, B1_N 2.62 fF, B2 2.73 fF, B2_N 2.59 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 112 ns | 112 ns | 263 ns | 262 ns |
| A2 -> Z | positive_unate | 116 ns | 127 ns | 268 ns | 276 ns |
| B1 -> Z | positive_unate | 146 ns | 122 ns | 289 ns | 276 ns |
| B2 -> Z | positive_unate | 150 ns | 138 ns | 286 ns | 278 ns |
| A1 -> Z_N | negative_unate | 112 ns | 112 ns | 262 ns | 263 ns |
| A2 -> Z_N | negative_unate | 127 ns | 116 ns | 276 ns | 268 ns |
| B1 -> Z_N | negative_unate | 122 ns | 146 ns | 276 ns | 289 ns |
| B2 -> Z_N | negative_unate | 138 ns | 150 ns | 278 ns | 286 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.59 fF, A1_N 2.58 fF, A2 2.65 fF, A2_N 2.78 fF, B1 2.91 fF, B1_N 2.64 fF, B2 2.8 fF, B2_N 2.65 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 97.7 ns | 98 ns | 234 ns | 232 ns |
| A2 -> Z | positive_unate | 101 ns | 112 ns | 247 ns | 243 ns |
| B1 -> Z | positive_unate | 127 ns | 107 ns | 259 ns | 259 ns |
| B2 -> Z | positive_unate | 132 ns | 122 ns | 259 ns | 258 ns |
| A1 -> Z_N | negative_unate | 98 ns | 97.7 ns | 232 ns | 234 ns |
| A2 -> Z_N | negative_unate | 112 ns | 101 ns | 243 ns | 247 ns |
| B1 -> Z_N | negative_unate | 107 ns | 127 ns | 259 ns | 259 ns |
| B2 -> Z_N | negative_unate | 122 ns | 132 ns | 258 ns | 259 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
