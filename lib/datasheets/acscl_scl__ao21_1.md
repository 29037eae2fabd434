# acscl_scl__ao21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | B1; Z_N its complement

## Size

7.360 x 4.080 um = 30.029 um^2, 16 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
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
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n2 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 348 | 215.8 | 280.8 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 224.8 | 277.1 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 344 | 53.5 | 61.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 343 | 52.4 | 61.5 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.4 fF, A2 2.47 fF, A2_N 2.36 fF, B1 2.69 fF, B1_N 2.62 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 377 ns | 374 ns | 1.05 us | 1.08 us |
| A2 -> Z | positive_unate | 439 ns | 394 ns | 1.09 us | 1.19 us |
| B1 -> Z | positive_unate | 429 ns | 492 ns | 1.26 us | 1.15 us |
| A1 -> Z_N | negative_unate | 374 ns | 377 ns | 1.08 us | 1.05 us |
| A2 -> Z_N | negative_unate | 394 ns | 439 ns | 1.19 us | 1.09 us |
| B1 -> Z_N | negative_unate | 492 ns | 429 ns | 1.15 us | 1.26 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.41 fF, A1_N 2.41 fF, A2 2.5 fF, A2_N 2.37 fF, B1 2.7 fF, B1_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.63 us, load 9.84 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 436 ns | 430 ns | 1.68 us | 1.77 us |
| A2 -> Z | positive_unate | 481 ns | 448 ns | 1.59 us | 1.95 us |
| B1 -> Z | positive_unate | 465 ns | 550 ns | 2 us | 1.66 us |
| A1 -> Z_N | negative_unate | 430 ns | 436 ns | 1.77 us | 1.68 us |
| A2 -> Z_N | negative_unate | 448 ns | 481 ns | 1.95 us | 1.59 us |
| B1 -> Z_N | negative_unate | 550 ns | 465 ns | 1.66 us | 2 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.57 fF, A2 2.75 fF, A2_N 2.54 fF, B1 2.88 fF, B1_N 2.93 fF

At FO4 of acscl_scl__buf_1 (input slew 231 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 96.4 ns | 96 ns | 238 ns | 241 ns |
| A2 -> Z | positive_unate | 111 ns | 99 ns | 246 ns | 252 ns |
| B1 -> Z | positive_unate | 105 ns | 122 ns | 262 ns | 255 ns |
| A1 -> Z_N | negative_unate | 96 ns | 96.4 ns | 241 ns | 238 ns |
| A2 -> Z_N | negative_unate | 99 ns | 111 ns | 252 ns | 246 ns |
| B1 -> Z_N | negative_unate | 122 ns | 105 ns | 255 ns | 262 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.61 fF, A1_N 2.6 fF, A2 2.82 fF, A2_N 2.56 fF, B1 2.89 fF, B1_N 3.04 fF

At FO4 of acscl_scl__buf_1 (input slew 217 ns, load 10.7 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 89.2 ns | 88.8 ns | 222 ns | 224 ns |
| A2 -> Z | positive_unate | 102 ns | 92.9 ns | 229 ns | 239 ns |
| B1 -> Z | positive_unate | 98.9 ns | 117 ns | 252 ns | 240 ns |
| A1 -> Z_N | negative_unate | 88.8 ns | 89.2 ns | 224 ns | 222 ns |
| A2 -> Z_N | negative_unate | 92.9 ns | 102 ns | 239 ns | 229 ns |
| B1 -> Z_N | negative_unate | 117 ns | 98.9 ns | 240 ns | 252 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
