# acscl_scl__maj3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A & B) | (A & C) | (B & C); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A & B) | (A & C) | (B & C); Z_N its complement

## Size

11.500 x 4.080 um = 46.920 um^2, 25 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| B_N | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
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
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | n2 | VNB | 1 | 0.5 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | n2 | VNB | 1 | 0.5 |
| MB0 | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 1 | 0.5 |
| MB0_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 1 | 0.5 |
| MB1 | sky130_fd_pr__nfet_01v8 | n2 | B | n3 | VNB | 1 | 0.5 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n3 | VNB | 1 | 0.5 |
| MA | sky130_fd_pr__nfet_01v8 | n1 | A | TAIL | VNB | 1 | 0.5 |
| MA_N | sky130_fd_pr__nfet_01v8 | n3 | A_N | TAIL | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 426.7 | 308.3 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 341 | 444.2 | 303.6 | 6.45 |
| tt_025C_0v65_50nA | 50 nA | 351 | 99.3 | 67.5 | 31.48 |
| ss_100C_0v65_50nA | 50 nA | 345 | 100.1 | 67.1 | 31.83 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.76 fF, A_N 2.41 fF, B 5.98 fF, B_N 5.25 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 606 ns | 588 ns | 1.32 us | 1.31 us |
| B -> Z | positive_unate | 485 ns | 464 ns | 1.19 us | 1.2 us |
| C -> Z | positive_unate | 398 ns | 397 ns | 1.15 us | 1.16 us |
| A -> Z_N | negative_unate | 588 ns | 606 ns | 1.31 us | 1.32 us |
| B -> Z_N | negative_unate | 464 ns | 485 ns | 1.2 us | 1.19 us |
| C -> Z_N | negative_unate | 397 ns | 398 ns | 1.16 us | 1.15 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.78 fF, A_N 2.44 fF, B 6.1 fF, B_N 5.39 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.63 us, load 9.84 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 646 ns | 648 ns | 1.97 us | 1.97 us |
| B -> Z | positive_unate | 538 ns | 523 ns | 1.74 us | 1.8 us |
| C -> Z | positive_unate | 475 ns | 472 ns | 1.92 us | 1.95 us |
| A -> Z_N | negative_unate | 648 ns | 646 ns | 1.97 us | 1.97 us |
| B -> Z_N | negative_unate | 523 ns | 538 ns | 1.8 us | 1.74 us |
| C -> Z_N | negative_unate | 472 ns | 475 ns | 1.95 us | 1.92 us |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 3.03 fF, A_N 2.68 fF, B 6.18 fF, B_N 5.45 fF, C 2.8 fF, C_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 231 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 146 ns | 142 ns | 283 ns | 279 ns |
| B -> Z | positive_unate | 126 ns | 118 ns | 269 ns | 263 ns |
| C -> Z | positive_unate | 99.8 ns | 99.9 ns | 253 ns | 254 ns |
| A -> Z_N | negative_unate | 142 ns | 146 ns | 279 ns | 283 ns |
| B -> Z_N | negative_unate | 118 ns | 126 ns | 263 ns | 269 ns |
| C -> Z_N | negative_unate | 99.9 ns | 99.8 ns | 254 ns | 253 ns |

Leakage (static power): 30.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 3.09 fF, A_N 2.74 fF, B 6.32 fF, B_N 5.61 fF, C 2.81 fF, C_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 217 ns, load 10.7 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 137 ns | 136 ns | 266 ns | 265 ns |
| B -> Z | positive_unate | 112 ns | 108 ns | 247 ns | 245 ns |
| C -> Z | positive_unate | 92.6 ns | 92.5 ns | 239 ns | 239 ns |
| A -> Z_N | negative_unate | 136 ns | 137 ns | 265 ns | 266 ns |
| B -> Z_N | negative_unate | 108 ns | 112 ns | 245 ns | 247 ns |
| C -> Z_N | negative_unate | 92.5 ns | 92.6 ns | 239 ns | 239 ns |

Leakage (static power): 31.3 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
