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

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 434.1 | 557.3 | 308.3 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 342 | 448.8 | 534.6 | 303.6 | 6.45 |
| tt_025C_0v65_50nA | 50 nA | 351 | 101.2 | 162.6 | 67.5 | 31.48 |
| ss_100C_0v65_50nA | 50 nA | 345 | 101.7 | 129.4 | 67.1 | 31.83 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.77 fF, A_N 2.41 fF, B 5.99 fF, B_N 5.26 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 618 ns | 602 ns | 1.33 us | 1.32 us |
| B -> Z | positive_unate | 497 ns | 474 ns | 1.21 us | 1.22 us |
| C -> Z | positive_unate | 412 ns | 412 ns | 1.16 us | 1.17 us |
| A -> Z_N | negative_unate | 602 ns | 618 ns | 1.32 us | 1.33 us |
| B -> Z_N | negative_unate | 474 ns | 497 ns | 1.22 us | 1.21 us |
| C -> Z_N | negative_unate | 412 ns | 412 ns | 1.17 us | 1.16 us |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.78 fF, A_N 2.44 fF, B 6.1 fF, B_N 5.4 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 654 ns | 654 ns | 1.98 us | 1.98 us |
| B -> Z | positive_unate | 544 ns | 531 ns | 1.76 us | 1.82 us |
| C -> Z | positive_unate | 486 ns | 483 ns | 1.95 us | 2.11 us |
| A -> Z_N | negative_unate | 654 ns | 654 ns | 1.98 us | 1.98 us |
| B -> Z_N | negative_unate | 531 ns | 544 ns | 1.82 us | 1.76 us |
| C -> Z_N | negative_unate | 483 ns | 486 ns | 2.11 us | 1.95 us |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 3.03 fF, A_N 2.68 fF, B 6.18 fF, B_N 5.45 fF, C 2.8 fF, C_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 163 ns | 158 ns | 302 ns | 297 ns |
| B -> Z | positive_unate | 138 ns | 130 ns | 290 ns | 284 ns |
| C -> Z | positive_unate | 113 ns | 113 ns | 269 ns | 270 ns |
| A -> Z_N | negative_unate | 158 ns | 163 ns | 297 ns | 302 ns |
| B -> Z_N | negative_unate | 130 ns | 138 ns | 284 ns | 290 ns |
| C -> Z_N | negative_unate | 113 ns | 113 ns | 270 ns | 269 ns |

Leakage (static power): 30.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 3.09 fF, A_N 2.74 fF, B 6.33 fF, B_N 5.61 fF, C 2.81 fF, C_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 143 ns | 143 ns | 272 ns | 271 ns |
| B -> Z | positive_unate | 117 ns | 113 ns | 255 ns | 254 ns |
| C -> Z | positive_unate | 98.2 ns | 98.3 ns | 243 ns | 244 ns |
| A -> Z_N | negative_unate | 143 ns | 143 ns | 271 ns | 272 ns |
| B -> Z_N | negative_unate | 113 ns | 117 ns | 254 ns | 255 ns |
| C -> Z_N | negative_unate | 98.3 ns | 98.2 ns | 244 ns | 243 ns |

Leakage (static power): 31.3 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
