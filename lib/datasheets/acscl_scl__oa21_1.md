# acscl_scl__oa21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & B1; Z_N its complement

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
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n2 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 288.7 | 450.6 | 402.6 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 292.3 | 445.2 | 395.9 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 69.7 | 140.0 | 86.0 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 67.1 | 106.9 | 85.5 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.4 fF, A2 2.36 fF, A2_N 2.47 fF, B1 2.64 fF, B1_N 2.69 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 384 ns | 388 ns | 1.11 us | 1.08 us |
| A2 -> Z | positive_unate | 401 ns | 445 ns | 1.2 us | 1.12 us |
| B1 -> Z | positive_unate | 526 ns | 437 ns | 1.18 us | 1.27 us |
| A1 -> Z_N | negative_unate | 388 ns | 384 ns | 1.08 us | 1.11 us |
| A2 -> Z_N | negative_unate | 445 ns | 401 ns | 1.12 us | 1.2 us |
| B1 -> Z_N | negative_unate | 437 ns | 526 ns | 1.27 us | 1.18 us |

Leakage (static power): 6.49 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.41 fF, A1_N 2.42 fF, A2 2.37 fF, A2_N 2.51 fF, B1 2.68 fF, B1_N 2.7 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 436 ns | 443 ns | 1.78 us | 1.7 us |
| A2 -> Z | positive_unate | 449 ns | 488 ns | 1.96 us | 1.61 us |
| B1 -> Z | positive_unate | 561 ns | 468 ns | 1.68 us | 2.01 us |
| A1 -> Z_N | negative_unate | 443 ns | 436 ns | 1.7 us | 1.78 us |
| A2 -> Z_N | negative_unate | 488 ns | 449 ns | 1.61 us | 1.96 us |
| B1 -> Z_N | negative_unate | 468 ns | 561 ns | 2.01 us | 1.68 us |

Leakage (static power): 6.5 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.57 fF, A1_N 2.58 fF, A2 2.54 fF, A2_N 2.74 fF, B1 2.95 fF, B1_N 2.88 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 109 ns | 109 ns | 259 ns | 258 ns |
| A2 -> Z | positive_unate | 112 ns | 124 ns | 264 ns | 267 ns |
| B1 -> Z | positive_unate | 142 ns | 119 ns | 278 ns | 271 ns |
| A1 -> Z_N | negative_unate | 109 ns | 109 ns | 258 ns | 259 ns |
| A2 -> Z_N | negative_unate | 124 ns | 112 ns | 267 ns | 264 ns |
| B1 -> Z_N | negative_unate | 119 ns | 142 ns | 271 ns | 278 ns |

Leakage (static power): 32.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.6 fF, A1_N 2.61 fF, A2 2.56 fF, A2_N 2.82 fF, B1 3.04 fF, B1_N 2.89 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 93.8 ns | 94.1 ns | 232 ns | 230 ns |
| A2 -> Z | positive_unate | 97.8 ns | 107 ns | 244 ns | 238 ns |
| B1 -> Z | positive_unate | 125 ns | 104 ns | 250 ns | 255 ns |
| A1 -> Z_N | negative_unate | 94.1 ns | 93.8 ns | 230 ns | 232 ns |
| A2 -> Z_N | negative_unate | 107 ns | 97.8 ns | 238 ns | 244 ns |
| B1 -> Z_N | negative_unate | 104 ns | 125 ns | 255 ns | 250 ns |

Leakage (static power): 32.5 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
