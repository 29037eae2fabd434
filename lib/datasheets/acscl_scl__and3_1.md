# acscl_scl__and3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A & B & C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A & B & C; Z_N its complement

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

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 237.3 | 338.4 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 245.1 | 334.4 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 58.4 | 73.1 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 56.7 | 73.0 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.44 fF, A_N 2.62 fF, B 2.7 fF, B_N 2.81 fF, C 2.38 fF, C_N 2.34 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 385 ns | 395 ns | 1.21 us | 1.08 us |
| B -> Z | positive_unate | 453 ns | 417 ns | 1.23 us | 1.17 us |
| C -> Z | positive_unate | 543 ns | 453 ns | 1.26 us | 1.29 us |
| A -> Z_N | negative_unate | 395 ns | 385 ns | 1.08 us | 1.21 us |
| B -> Z_N | negative_unate | 417 ns | 453 ns | 1.17 us | 1.23 us |
| C -> Z_N | negative_unate | 453 ns | 543 ns | 1.29 us | 1.26 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.45 fF, A_N 2.63 fF, B 2.73 fF, B_N 2.82 fF, C 2.42 fF, C_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.63 us, load 9.84 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 453 ns | 443 ns | 2.04 us | 1.57 us |
| B -> Z | positive_unate | 509 ns | 461 ns | 1.93 us | 1.78 us |
| C -> Z | positive_unate | 580 ns | 494 ns | 1.85 us | 2.02 us |
| A -> Z_N | negative_unate | 443 ns | 453 ns | 1.57 us | 2.04 us |
| B -> Z_N | negative_unate | 461 ns | 509 ns | 1.78 us | 1.93 us |
| C -> Z_N | negative_unate | 494 ns | 580 ns | 2.02 us | 1.85 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.61 fF, A_N 2.79 fF, B 2.98 fF, B_N 2.99 fF, C 2.69 fF, C_N 2.52 fF

At FO4 of acscl_scl__buf_1 (input slew 231 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 99.3 ns | 101 ns | 258 ns | 245 ns |
| B -> Z | positive_unate | 116 ns | 105 ns | 262 ns | 252 ns |
| C -> Z | positive_unate | 133 ns | 109 ns | 271 ns | 269 ns |
| A -> Z_N | negative_unate | 101 ns | 99.3 ns | 245 ns | 258 ns |
| B -> Z_N | negative_unate | 105 ns | 116 ns | 252 ns | 262 ns |
| C -> Z_N | negative_unate | 109 ns | 133 ns | 269 ns | 271 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.64 fF, A_N 2.82 fF, B 3.05 fF, B_N 3.01 fF, C 2.78 fF, C_N 2.53 fF

At FO4 of acscl_scl__buf_1 (input slew 217 ns, load 10.7 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 92.8 ns | 92.4 ns | 243 ns | 227 ns |
| B -> Z | positive_unate | 107 ns | 97.1 ns | 245 ns | 238 ns |
| C -> Z | positive_unate | 125 ns | 103 ns | 254 ns | 260 ns |
| A -> Z_N | negative_unate | 92.4 ns | 92.8 ns | 227 ns | 243 ns |
| B -> Z_N | negative_unate | 97.1 ns | 107 ns | 238 ns | 245 ns |
| C -> Z_N | negative_unate | 103 ns | 125 ns | 260 ns | 254 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
