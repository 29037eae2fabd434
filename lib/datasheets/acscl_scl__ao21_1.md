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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 349 | 286.1 | 442.6 | 379.3 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 291.8 | 443.2 | 373.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 348 | 68.9 | 135.9 | 81.3 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 343 | 66.7 | 105.4 | 80.8 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.4 fF, A1_N 2.4 fF, A2 2.47 fF, A2_N 2.36 fF, B1 2.69 fF, B1_N 2.62 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 392 ns | 389 ns | 1.05 us | 1.07 us |
| A2 -> Z | positive_unate | 453 ns | 408 ns | 1.1 us | 1.18 us |
| B1 -> Z | positive_unate | 443 ns | 505 ns | 1.25 us | 1.16 us |
| A1 -> Z_N | negative_unate | 389 ns | 392 ns | 1.07 us | 1.05 us |
| A2 -> Z_N | negative_unate | 408 ns | 453 ns | 1.18 us | 1.1 us |
| B1 -> Z_N | negative_unate | 505 ns | 443 ns | 1.16 us | 1.25 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.42 fF, A1_N 2.41 fF, A2 2.51 fF, A2_N 2.37 fF, B1 2.7 fF, B1_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 442 ns | 436 ns | 1.71 us | 1.79 us |
| A2 -> Z | positive_unate | 484 ns | 447 ns | 1.62 us | 1.97 us |
| B1 -> Z | positive_unate | 466 ns | 549 ns | 2.01 us | 1.68 us |
| A1 -> Z_N | negative_unate | 436 ns | 442 ns | 1.79 us | 1.71 us |
| A2 -> Z_N | negative_unate | 447 ns | 484 ns | 1.97 us | 1.62 us |
| B1 -> Z_N | negative_unate | 549 ns | 466 ns | 1.68 us | 2.01 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.58 fF, A1_N 2.57 fF, A2 2.75 fF, A2_N 2.54 fF, B1 2.88 fF, B1_N 2.93 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 110 ns | 110 ns | 253 ns | 254 ns |
| A2 -> Z | positive_unate | 126 ns | 114 ns | 265 ns | 260 ns |
| B1 -> Z | positive_unate | 120 ns | 137 ns | 267 ns | 274 ns |
| A1 -> Z_N | negative_unate | 110 ns | 110 ns | 254 ns | 253 ns |
| A2 -> Z_N | negative_unate | 114 ns | 126 ns | 260 ns | 265 ns |
| B1 -> Z_N | negative_unate | 137 ns | 120 ns | 274 ns | 267 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.61 fF, A1_N 2.6 fF, A2 2.82 fF, A2_N 2.56 fF, B1 2.89 fF, B1_N 3.03 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 95.6 ns | 95.3 ns | 226 ns | 227 ns |
| A2 -> Z | positive_unate | 108 ns | 99.6 ns | 235 ns | 239 ns |
| B1 -> Z | positive_unate | 106 ns | 123 ns | 251 ns | 247 ns |
| A1 -> Z_N | negative_unate | 95.3 ns | 95.6 ns | 227 ns | 226 ns |
| A2 -> Z_N | negative_unate | 99.6 ns | 108 ns | 239 ns | 235 ns |
| B1 -> Z_N | negative_unate | 123 ns | 106 ns | 247 ns | 251 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
