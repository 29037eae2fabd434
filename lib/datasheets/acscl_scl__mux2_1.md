# acscl_scl__mux2_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = S ? A1 : A0; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (S & A1) | (~S & A0); Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A0 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A0_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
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
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n1 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n1 | VNB | 0.8 | 0.65 |
| MA0 | sky130_fd_pr__nfet_01v8 | Z_N | A0 | n2 | VNB | 0.8 | 0.65 |
| MA0_N | sky130_fd_pr__nfet_01v8 | Z | A0_N | n2 | VNB | 0.8 | 0.65 |
| MS | sky130_fd_pr__nfet_01v8 | n1 | S | TAIL | VNB | 0.8 | 0.65 |
| MS_N | sky130_fd_pr__nfet_01v8 | n2 | S_N | TAIL | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 352 | 231.2 | 376.1 | 313.1 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 343 | 238.6 | 366.4 | 308.9 | 6.43 |
| tt_025C_0v65_50nA | 50 nA | 355 | 55.8 | 118.0 | 68.5 | 31.42 |
| ss_100C_0v65_50nA | 50 nA | 348 | 54.4 | 89.7 | 68.2 | 31.70 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A0 2.51 fF, A0_N 2.41 fF, A1 2.34 fF, A1_N 2.4 fF, S 2.38 fF, S_N 2.37 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 395 ns | 398 ns | 1.16 us | 1.13 us |
| A1 -> Z | positive_unate | 394 ns | 398 ns | 1.16 us | 1.13 us |
| S -> Z | non_unate | 492 ns | 496 ns | 1.24 us | 1.21 us |
| A0 -> Z_N | negative_unate | 398 ns | 395 ns | 1.13 us | 1.16 us |
| A1 -> Z_N | negative_unate | 398 ns | 394 ns | 1.13 us | 1.16 us |
| S -> Z_N | non_unate | 496 ns | 492 ns | 1.21 us | 1.24 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A0 2.53 fF, A0_N 2.43 fF, A1 2.36 fF, A1_N 2.42 fF, S 2.4 fF, S_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 447 ns | 453 ns | 1.96 us | 1.88 us |
| A1 -> Z | positive_unate | 445 ns | 454 ns | 1.96 us | 1.88 us |
| S -> Z | non_unate | 522 ns | 531 ns | 1.91 us | 1.83 us |
| A0 -> Z_N | negative_unate | 453 ns | 447 ns | 1.88 us | 1.96 us |
| A1 -> Z_N | negative_unate | 454 ns | 445 ns | 1.88 us | 1.96 us |
| S -> Z_N | non_unate | 531 ns | 522 ns | 1.83 us | 1.91 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A0 2.69 fF, A0_N 2.6 fF, A1 2.53 fF, A1_N 2.58 fF, S 2.66 fF, S_N 2.64 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 110 ns | 110 ns | 261 ns | 259 ns |
| A1 -> Z | positive_unate | 109 ns | 110 ns | 261 ns | 259 ns |
| S -> Z | non_unate | 132 ns | 132 ns | 273 ns | 272 ns |
| A0 -> Z_N | negative_unate | 110 ns | 110 ns | 259 ns | 261 ns |
| A1 -> Z_N | negative_unate | 110 ns | 109 ns | 259 ns | 261 ns |
| S -> Z_N | non_unate | 132 ns | 132 ns | 272 ns | 273 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A0 2.72 fF, A0_N 2.63 fF, A1 2.56 fF, A1_N 2.61 fF, S 2.71 fF, S_N 2.7 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 95.4 ns | 95.6 ns | 238 ns | 236 ns |
| A1 -> Z | positive_unate | 95.2 ns | 95.7 ns | 238 ns | 236 ns |
| S -> Z | non_unate | 116 ns | 116 ns | 248 ns | 246 ns |
| A0 -> Z_N | negative_unate | 95.6 ns | 95.4 ns | 236 ns | 238 ns |
| A1 -> Z_N | negative_unate | 95.7 ns | 95.2 ns | 236 ns | 238 ns |
| S -> Z_N | non_unate | 116 ns | 116 ns | 246 ns | 248 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
