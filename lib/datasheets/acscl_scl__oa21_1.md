# acscl_scl__oa21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & B1; Z_N its complement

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
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n2 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 222.3 | 306.5 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 230.1 | 302.5 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 55.2 | 66.7 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 53.7 | 66.6 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.36 fF, A2 2.47 fF, A2_N 2.42 fF, B1 2.37 fF, B1_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 381 ns | 384 ns | 1.09 us | 1.08 us |
| A2 -> Z | positive_unate | 399 ns | 442 ns | 1.19 us | 1.11 us |
| B1 -> Z | positive_unate | 545 ns | 435 ns | 1.18 us | 1.3 us |
| A1 -> Z_N | negative_unate | 384 ns | 381 ns | 1.08 us | 1.09 us |
| A2 -> Z_N | negative_unate | 442 ns | 399 ns | 1.11 us | 1.19 us |
| B1 -> Z_N | negative_unate | 435 ns | 545 ns | 1.3 us | 1.18 us |

Leakage (static power): 6.49 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.41 fF, A1_N 2.37 fF, A2 2.48 fF, A2_N 2.46 fF, B1 2.42 fF, B1_N 2.36 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 432 ns | 437 ns | 1.76 us | 1.7 us |
| A2 -> Z | positive_unate | 446 ns | 486 ns | 1.95 us | 1.62 us |
| B1 -> Z | positive_unate | 579 ns | 462 ns | 1.66 us | 2.07 us |
| A1 -> Z_N | negative_unate | 437 ns | 432 ns | 1.7 us | 1.76 us |
| A2 -> Z_N | negative_unate | 486 ns | 446 ns | 1.62 us | 1.95 us |
| B1 -> Z_N | negative_unate | 462 ns | 579 ns | 2.07 us | 1.66 us |

Leakage (static power): 6.5 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.57 fF, A1_N 2.53 fF, A2 2.65 fF, A2_N 2.7 fF, B1 2.69 fF, B1_N 2.54 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 106 ns | 106 ns | 254 ns | 253 ns |
| A2 -> Z | positive_unate | 110 ns | 121 ns | 261 ns | 263 ns |
| B1 -> Z | positive_unate | 143 ns | 116 ns | 276 ns | 273 ns |
| A1 -> Z_N | negative_unate | 106 ns | 106 ns | 253 ns | 254 ns |
| A2 -> Z_N | negative_unate | 121 ns | 110 ns | 263 ns | 261 ns |
| B1 -> Z_N | negative_unate | 116 ns | 143 ns | 273 ns | 276 ns |

Leakage (static power): 32.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.6 fF, A1_N 2.56 fF, A2 2.66 fF, A2_N 2.78 fF, B1 2.78 fF, B1_N 2.55 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 92.4 ns | 92.6 ns | 230 ns | 229 ns |
| A2 -> Z | positive_unate | 96.8 ns | 106 ns | 242 ns | 237 ns |
| B1 -> Z | positive_unate | 127 ns | 103 ns | 251 ns | 260 ns |
| A1 -> Z_N | negative_unate | 92.6 ns | 92.4 ns | 229 ns | 230 ns |
| A2 -> Z_N | negative_unate | 106 ns | 96.8 ns | 237 ns | 242 ns |
| B1 -> Z_N | negative_unate | 103 ns | 127 ns | 260 ns | 251 ns |

Leakage (static power): 32.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
