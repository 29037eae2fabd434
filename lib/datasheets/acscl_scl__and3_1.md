# acscl_scl__and3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A & B & C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A & B & C; Z_N its complement

## Size

7.820 x 4.080 um = 31.906 um^2, 17 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8920 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6760 |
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
| MC | sky130_fd_pr__nfet_01v8 | n1 | C | TAIL | VNB | 0.8 | 0.65 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | TAIL | VNB | 0.8 | 0.65 |
| MB | sky130_fd_pr__nfet_01v8 | n2 | B | n1 | VNB | 0.8 | 0.65 |
| MB_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n1 | VNB | 0.8 | 0.65 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 0.8 | 0.65 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 352 | 288.1 | 447.1 | 400.1 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 293.1 | 444.6 | 393.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 352 | 69.5 | 138.2 | 85.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 67.1 | 106.4 | 85.0 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.36 fF, A_N 2.44 fF, B 2.42 fF, B_N 2.35 fF, C 2.49 fF, C_N 2.42 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 385 ns | 389 ns | 1.15 us | 1.07 us |
| B -> Z | positive_unate | 451 ns | 407 ns | 1.17 us | 1.14 us |
| C -> Z | positive_unate | 522 ns | 438 ns | 1.2 us | 1.24 us |
| A -> Z_N | negative_unate | 389 ns | 385 ns | 1.07 us | 1.15 us |
| B -> Z_N | negative_unate | 407 ns | 451 ns | 1.14 us | 1.17 us |
| C -> Z_N | negative_unate | 438 ns | 522 ns | 1.24 us | 1.2 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.38 fF, A_N 2.45 fF, B 2.45 fF, B_N 2.36 fF, C 2.53 fF, C_N 2.42 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 449 ns | 432 ns | 1.94 us | 1.56 us |
| B -> Z | positive_unate | 501 ns | 445 ns | 1.84 us | 1.75 us |
| C -> Z | positive_unate | 553 ns | 472 ns | 1.75 us | 1.94 us |
| A -> Z_N | negative_unate | 432 ns | 449 ns | 1.56 us | 1.94 us |
| B -> Z_N | negative_unate | 445 ns | 501 ns | 1.75 us | 1.84 us |
| C -> Z_N | negative_unate | 472 ns | 553 ns | 1.94 us | 1.75 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.54 fF, A_N 2.61 fF, B 2.7 fF, B_N 2.52 fF, C 2.8 fF, C_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 110 ns | 109 ns | 262 ns | 257 ns |
| B -> Z | positive_unate | 126 ns | 113 ns | 271 ns | 259 ns |
| C -> Z | positive_unate | 142 ns | 118 ns | 278 ns | 267 ns |
| A -> Z_N | negative_unate | 109 ns | 110 ns | 257 ns | 262 ns |
| B -> Z_N | negative_unate | 113 ns | 126 ns | 259 ns | 271 ns |
| C -> Z_N | negative_unate | 118 ns | 142 ns | 267 ns | 278 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.57 fF, A_N 2.64 fF, B 2.77 fF, B_N 2.54 fF, C 2.89 fF, C_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 95.3 ns | 93.3 ns | 239 ns | 227 ns |
| B -> Z | positive_unate | 109 ns | 97.8 ns | 244 ns | 235 ns |
| C -> Z | positive_unate | 124 ns | 104 ns | 251 ns | 252 ns |
| A -> Z_N | negative_unate | 93.3 ns | 95.3 ns | 227 ns | 239 ns |
| B -> Z_N | negative_unate | 97.8 ns | 109 ns | 235 ns | 244 ns |
| C -> Z_N | negative_unate | 104 ns | 124 ns | 252 ns | 251 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
