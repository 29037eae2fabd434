# acscl_scl__or3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A | B | C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A | B | C; Z_N its complement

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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 287.1 | 445.8 | 376.3 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 292.2 | 444.2 | 370.1 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 69.3 | 137.7 | 80.7 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 66.9 | 106.1 | 80.2 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.33 fF, A_N 2.4 fF, B 2.43 fF, B_N 2.42 fF, C 2.41 fF, C_N 2.49 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 390 ns | 390 ns | 1.04 us | 1.11 us |
| B -> Z | positive_unate | 412 ns | 445 ns | 1.12 us | 1.16 us |
| C -> Z | positive_unate | 441 ns | 500 ns | 1.23 us | 1.18 us |
| A -> Z_N | negative_unate | 390 ns | 390 ns | 1.11 us | 1.04 us |
| B -> Z_N | negative_unate | 445 ns | 412 ns | 1.16 us | 1.12 us |
| C -> Z_N | negative_unate | 500 ns | 441 ns | 1.18 us | 1.23 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.35 fF, A_N 2.42 fF, B 2.44 fF, B_N 2.46 fF, C 2.41 fF, C_N 2.55 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 429 ns | 449 ns | 1.57 us | 1.94 us |
| B -> Z | positive_unate | 442 ns | 494 ns | 1.76 us | 1.84 us |
| C -> Z | positive_unate | 468 ns | 541 ns | 1.95 us | 1.75 us |
| A -> Z_N | negative_unate | 449 ns | 429 ns | 1.94 us | 1.57 us |
| B -> Z_N | negative_unate | 494 ns | 442 ns | 1.84 us | 1.76 us |
| C -> Z_N | negative_unate | 541 ns | 468 ns | 1.75 us | 1.95 us |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.51 fF, A_N 2.58 fF, B 2.61 fF, B_N 2.7 fF, C 2.59 fF, C_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 109 ns | 111 ns | 254 ns | 259 ns |
| B -> Z | positive_unate | 114 ns | 125 ns | 256 ns | 268 ns |
| C -> Z | positive_unate | 118 ns | 136 ns | 265 ns | 274 ns |
| A -> Z_N | negative_unate | 111 ns | 109 ns | 259 ns | 254 ns |
| B -> Z_N | negative_unate | 125 ns | 114 ns | 268 ns | 256 ns |
| C -> Z_N | negative_unate | 136 ns | 118 ns | 274 ns | 265 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.54 fF, A_N 2.61 fF, B 2.62 fF, B_N 2.78 fF, C 2.6 fF, C_N 2.91 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 94 ns | 96.7 ns | 224 ns | 234 ns |
| B -> Z | positive_unate | 99.2 ns | 109 ns | 232 ns | 241 ns |
| C -> Z | positive_unate | 105 ns | 122 ns | 249 ns | 248 ns |
| A -> Z_N | negative_unate | 96.7 ns | 94 ns | 234 ns | 224 ns |
| B -> Z_N | negative_unate | 109 ns | 99.2 ns | 241 ns | 232 ns |
| C -> Z_N | negative_unate | 122 ns | 105 ns | 248 ns | 249 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
