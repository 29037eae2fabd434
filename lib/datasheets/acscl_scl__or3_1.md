# acscl_scl__or3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A | B | C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A | B | C; Z_N its complement

## Size

9.660 x 4.080 um = 39.413 um^2, 21 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6760 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8920 |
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
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | TAIL | VNB | 0.8 | 0.65 |
| MC_N | sky130_fd_pr__nfet_01v8 | n1 | C_N | TAIL | VNB | 0.8 | 0.65 |
| MB | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 0.8 | 0.65 |
| MB_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 0.8 | 0.65 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 0.8 | 0.65 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 246.0 | 289.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 341 | 253.5 | 285.2 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 349 | 59.9 | 63.2 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 58.4 | 63.1 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.54 fF, A_N 2.43 fF, B 2.5 fF, B_N 2.58 fF, C 2.41 fF, C_N 2.42 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 418 ns | 407 ns | 1.11 us | 1.26 us |
| B -> Z | positive_unate | 441 ns | 468 ns | 1.19 us | 1.28 us |
| C -> Z | positive_unate | 475 ns | 530 ns | 1.29 us | 1.31 us |
| A -> Z_N | negative_unate | 407 ns | 418 ns | 1.26 us | 1.11 us |
| B -> Z_N | negative_unate | 468 ns | 441 ns | 1.28 us | 1.19 us |
| C -> Z_N | negative_unate | 530 ns | 475 ns | 1.31 us | 1.29 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.55 fF, A_N 2.44 fF, B 2.51 fF, B_N 2.63 fF, C 2.41 fF, C_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 463 ns | 465 ns | 1.6 us | 2.15 us |
| B -> Z | positive_unate | 477 ns | 514 ns | 1.8 us | 2.05 us |
| C -> Z | positive_unate | 508 ns | 567 ns | 2 us | 1.96 us |
| A -> Z_N | negative_unate | 465 ns | 463 ns | 2.15 us | 1.6 us |
| B -> Z_N | negative_unate | 514 ns | 477 ns | 2.05 us | 1.8 us |
| C -> Z_N | negative_unate | 567 ns | 508 ns | 1.96 us | 2 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.71 fF, A_N 2.6 fF, B 2.68 fF, B_N 2.86 fF, C 2.59 fF, C_N 2.73 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 118 ns | 118 ns | 266 ns | 274 ns |
| B -> Z | positive_unate | 122 ns | 133 ns | 267 ns | 283 ns |
| C -> Z | positive_unate | 127 ns | 145 ns | 275 ns | 289 ns |
| A -> Z_N | negative_unate | 118 ns | 118 ns | 274 ns | 266 ns |
| B -> Z_N | negative_unate | 133 ns | 122 ns | 283 ns | 267 ns |
| C -> Z_N | negative_unate | 145 ns | 127 ns | 289 ns | 275 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.74 fF, A_N 2.63 fF, B 2.7 fF, B_N 2.94 fF, C 2.59 fF, C_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 100 ns | 101 ns | 237 ns | 253 ns |
| B -> Z | positive_unate | 105 ns | 115 ns | 245 ns | 258 ns |
| C -> Z | positive_unate | 112 ns | 129 ns | 260 ns | 264 ns |
| A -> Z_N | negative_unate | 101 ns | 100 ns | 253 ns | 237 ns |
| B -> Z_N | negative_unate | 115 ns | 105 ns | 258 ns | 245 ns |
| C -> Z_N | negative_unate | 129 ns | 112 ns | 264 ns | 260 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
