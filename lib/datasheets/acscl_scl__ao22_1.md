# acscl_scl__ao22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | (B1 & B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | (B1 & B2); Z_N its complement

## Size

8.280 x 4.080 um = 33.782 um^2, 18 sites of 0.46 um on SITE acscl_site.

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
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8840 |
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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 286.9 | 454.6 | 397.7 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 343 | 293.6 | 463.6 | 391.4 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 69.0 | 138.9 | 85.0 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 67.1 | 107.4 | 84.5 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.46 fF, A1_N 2.65 fF, A2 2.65 fF, A2_N 2.63 fF, B1 2.46 fF, B1_N 2.55 fF, B2 2.44 fF, B2_N 2.54 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 394 ns | 398 ns | 1.09 us | 1.09 us |
| A2 -> Z | positive_unate | 462 ns | 413 ns | 1.14 us | 1.2 us |
| B1 -> Z | positive_unate | 426 ns | 507 ns | 1.29 us | 1.17 us |
| B2 -> Z | positive_unate | 498 ns | 537 ns | 1.28 us | 1.21 us |
| A1 -> Z_N | negative_unate | 398 ns | 394 ns | 1.09 us | 1.09 us |
| A2 -> Z_N | negative_unate | 413 ns | 462 ns | 1.2 us | 1.14 us |
| B1 -> Z_N | negative_unate | 507 ns | 426 ns | 1.17 us | 1.29 us |
| B2 -> Z_N | negative_unate | 537 ns | 498 ns | 1.21 us | 1.28 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.48 fF, A1_N 2.67 fF, A2 2.69 fF, A2_N 2.64 fF, B1 2.47 fF, B1_N 2.6 fF, B2 2.46 fF, B2_N 2.59 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 458 ns | 463 ns | 1.73 us | 1.82 us |
| A2 -> Z | positive_unate | 511 ns | 477 ns | 1.67 us | 2.15 us |
| B1 -> Z | positive_unate | 473 ns | 557 ns | 2.14 us | 1.66 us |
| B2 -> Z | positive_unate | 527 ns | 582 ns | 2.04 us | 1.81 us |
| A1 -> Z_N | negative_unate | 463 ns | 458 ns | 1.82 us | 1.73 us |
| A2 -> Z_N | negative_unate | 477 ns | 511 ns | 2.15 us | 1.67 us |
| B1 -> Z_N | negative_unate | 557 ns | 473 ns | 1.66 us | 2.14 us |
| B2 -> Z_N | negative_unate | 582 ns | 527 ns | 1.81 us | 2.04 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.64 fF, A1_N 2.83 fF, A2 2.93 fF, A2_N 2.81 fF, B1 2.64 fF, B1_N 2.86 fF, B2 2.72 fF, B2_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 111 ns | 112 ns | 261 ns | 262 ns |
| A2 -> Z | positive_unate | 129 ns | 116 ns | 274 ns | 265 ns |
| B1 -> Z | positive_unate | 121 ns | 141 ns | 276 ns | 283 ns |
| B2 -> Z | positive_unate | 136 ns | 145 ns | 275 ns | 279 ns |
| A1 -> Z_N | negative_unate | 112 ns | 111 ns | 262 ns | 261 ns |
| A2 -> Z_N | negative_unate | 116 ns | 129 ns | 265 ns | 274 ns |
| B1 -> Z_N | negative_unate | 141 ns | 121 ns | 283 ns | 276 ns |
| B2 -> Z_N | negative_unate | 145 ns | 136 ns | 279 ns | 275 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.86 fF, A2 3 fF, A2_N 2.83 fF, B1 2.66 fF, B1_N 2.95 fF, B2 2.77 fF, B2_N 2.94 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 96.3 ns | 97 ns | 233 ns | 233 ns |
| A2 -> Z | positive_unate | 111 ns | 101 ns | 242 ns | 248 ns |
| B1 -> Z | positive_unate | 105 ns | 124 ns | 261 ns | 256 ns |
| B2 -> Z | positive_unate | 119 ns | 130 ns | 257 ns | 253 ns |
| A1 -> Z_N | negative_unate | 97 ns | 96.3 ns | 233 ns | 233 ns |
| A2 -> Z_N | negative_unate | 101 ns | 111 ns | 248 ns | 242 ns |
| B1 -> Z_N | negative_unate | 124 ns | 105 ns | 256 ns | 261 ns |
| B2 -> Z_N | negative_unate | 130 ns | 119 ns | 253 ns | 257 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
