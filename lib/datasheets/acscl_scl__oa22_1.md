# acscl_scl__oa22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & (B1 | B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & (B1 | B2); Z_N its complement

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
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8840 |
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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 292.4 | 452.6 | 383.1 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 301.7 | 462.6 | 376.4 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 350 | 70.1 | 138.7 | 82.1 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 68.2 | 108.1 | 81.6 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.65 fF, A1_N 2.46 fF, A2 2.63 fF, A2_N 2.64 fF, B1 2.56 fF, B1_N 2.46 fF, B2 2.55 fF, B2_N 2.43 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 401 ns | 397 ns | 1.04 us | 1.05 us |
| A2 -> Z | positive_unate | 418 ns | 457 ns | 1.2 us | 1.13 us |
| B1 -> Z | positive_unate | 521 ns | 433 ns | 1.16 us | 1.27 us |
| B2 -> Z | positive_unate | 551 ns | 500 ns | 1.21 us | 1.27 us |
| A1 -> Z_N | negative_unate | 397 ns | 401 ns | 1.05 us | 1.04 us |
| A2 -> Z_N | negative_unate | 457 ns | 418 ns | 1.13 us | 1.2 us |
| B1 -> Z_N | negative_unate | 433 ns | 521 ns | 1.27 us | 1.16 us |
| B2 -> Z_N | negative_unate | 500 ns | 551 ns | 1.27 us | 1.21 us |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.48 fF, A2 2.64 fF, A2_N 2.68 fF, B1 2.6 fF, B1_N 2.47 fF, B2 2.59 fF, B2_N 2.46 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 465 ns | 460 ns | 1.8 us | 1.74 us |
| A2 -> Z | positive_unate | 476 ns | 505 ns | 2.14 us | 1.67 us |
| B1 -> Z | positive_unate | 553 ns | 471 ns | 1.66 us | 2.14 us |
| B2 -> Z | positive_unate | 580 ns | 524 ns | 1.8 us | 2.04 us |
| A1 -> Z_N | negative_unate | 460 ns | 465 ns | 1.74 us | 1.8 us |
| A2 -> Z_N | negative_unate | 505 ns | 476 ns | 1.67 us | 2.14 us |
| B1 -> Z_N | negative_unate | 471 ns | 553 ns | 2.14 us | 1.66 us |
| B2 -> Z_N | negative_unate | 524 ns | 580 ns | 2.04 us | 1.8 us |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.83 fF, A1_N 2.64 fF, A2 2.81 fF, A2_N 2.92 fF, B1 2.86 fF, B1_N 2.64 fF, B2 2.86 fF, B2_N 2.71 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 114 ns | 113 ns | 256 ns | 255 ns |
| A2 -> Z | positive_unate | 118 ns | 129 ns | 259 ns | 269 ns |
| B1 -> Z | positive_unate | 144 ns | 123 ns | 282 ns | 270 ns |
| B2 -> Z | positive_unate | 148 ns | 137 ns | 278 ns | 271 ns |
| A1 -> Z_N | negative_unate | 113 ns | 114 ns | 255 ns | 256 ns |
| A2 -> Z_N | negative_unate | 129 ns | 118 ns | 269 ns | 259 ns |
| B1 -> Z_N | negative_unate | 123 ns | 144 ns | 270 ns | 282 ns |
| B2 -> Z_N | negative_unate | 137 ns | 148 ns | 271 ns | 278 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.86 fF, A1_N 2.67 fF, A2 2.83 fF, A2_N 3 fF, B1 2.95 fF, B1_N 2.66 fF, B2 2.94 fF, B2_N 2.77 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 99.1 ns | 98.4 ns | 226 ns | 226 ns |
| A2 -> Z | positive_unate | 103 ns | 112 ns | 245 ns | 239 ns |
| B1 -> Z | positive_unate | 126 ns | 108 ns | 253 ns | 255 ns |
| B2 -> Z | positive_unate | 131 ns | 120 ns | 252 ns | 254 ns |
| A1 -> Z_N | negative_unate | 98.4 ns | 99.1 ns | 226 ns | 226 ns |
| A2 -> Z_N | negative_unate | 112 ns | 103 ns | 239 ns | 245 ns |
| B1 -> Z_N | negative_unate | 108 ns | 126 ns | 255 ns | 253 ns |
| B2 -> Z_N | negative_unate | 120 ns | 131 ns | 254 ns | 252 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
