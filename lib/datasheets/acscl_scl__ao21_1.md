# acscl_scl__ao21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | B1; Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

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
| tt_025C_0v65_10nA | 10 nA | 351 | 222.0 | 290.6 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 230.1 | 286.7 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 350 | 55.0 | 63.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 53.6 | 63.4 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.36 fF, A1_N 2.4 fF, A2 2.43 fF, A2_N 2.47 fF, B1 2.35 fF, B1_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 385 ns | 384 ns | 1.08 us | 1.09 us |
| A2 -> Z | positive_unate | 450 ns | 404 ns | 1.11 us | 1.19 us |
| B1 -> Z | positive_unate | 437 ns | 520 ns | 1.3 us | 1.16 us |
| A1 -> Z_N | negative_unate | 384 ns | 385 ns | 1.09 us | 1.08 us |
| A2 -> Z_N | negative_unate | 404 ns | 450 ns | 1.19 us | 1.11 us |
| B1 -> Z_N | negative_unate | 520 ns | 437 ns | 1.16 us | 1.3 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.37 fF, A1_N 2.41 fF, A2 2.46 fF, A2_N 2.48 fF, B1 2.36 fF, B1_N 2.42 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 436 ns | 433 ns | 1.71 us | 1.76 us |
| A2 -> Z | positive_unate | 482 ns | 445 ns | 1.62 us | 1.95 us |
| B1 -> Z | positive_unate | 460 ns | 568 ns | 2.07 us | 1.66 us |
| A1 -> Z_N | negative_unate | 433 ns | 436 ns | 1.76 us | 1.71 us |
| A2 -> Z_N | negative_unate | 445 ns | 482 ns | 1.95 us | 1.62 us |
| B1 -> Z_N | negative_unate | 568 ns | 460 ns | 1.66 us | 2.07 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.53 fF, A1_N 2.57 fF, A2 2.71 fF, A2_N 2.65 fF, B1 2.54 fF, B1_N 2.67 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 108 ns | 108 ns | 250 ns | 251 ns |
| A2 -> Z | positive_unate | 124 ns | 113 ns | 261 ns | 257 ns |
| B1 -> Z | positive_unate | 118 ns | 139 ns | 269 ns | 271 ns |
| A1 -> Z_N | negative_unate | 108 ns | 108 ns | 251 ns | 250 ns |
| A2 -> Z_N | negative_unate | 113 ns | 124 ns | 257 ns | 261 ns |
| B1 -> Z_N | negative_unate | 139 ns | 118 ns | 271 ns | 269 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.56 fF, A1_N 2.6 fF, A2 2.78 fF, A2_N 2.66 fF, B1 2.55 fF, B1_N 2.77 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 93.3 ns | 93.5 ns | 227 ns | 228 ns |
| A2 -> Z | positive_unate | 107 ns | 98.1 ns | 235 ns | 240 ns |
| B1 -> Z | positive_unate | 104 ns | 126 ns | 258 ns | 248 ns |
| A1 -> Z_N | negative_unate | 93.5 ns | 93.3 ns | 228 ns | 227 ns |
| A2 -> Z_N | negative_unate | 98.1 ns | 107 ns | 240 ns | 235 ns |
| B1 -> Z_N | negative_unate | 126 ns | 104 ns | 248 ns | 258 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
