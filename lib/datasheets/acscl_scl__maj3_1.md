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

Input capacitance: A 2.92 fF, A_N 2.43 fF, B 6.02 fF, B_N 4.71 fF, C 2.7 fF, C_N 2.74 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 401 ns | 364 ns | 787 ns | 796 ns |
| B -> Z | positive_unate | 316 ns | 276 ns | 729 ns | 728 ns |
| C -> Z | positive_unate | 262 ns | 258 ns | 681 ns | 681 ns |
| A -> Z_N | negative_unate | 364 ns | 401 ns | 796 ns | 787 ns |
| B -> Z_N | negative_unate | 276 ns | 316 ns | 728 ns | 729 ns |
| C -> Z_N | negative_unate | 258 ns | 262 ns | 681 ns | 681 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.93 fF, A_N 2.41 fF, B 6.04 fF, B_N 4.7 fF, C 2.68 fF, C_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 420 ns | 381 ns | 831 ns | 852 ns |
| B -> Z | positive_unate | 336 ns | 292 ns | 765 ns | 789 ns |
| C -> Z | positive_unate | 280 ns | 279 ns | 728 ns | 754 ns |
| A -> Z_N | negative_unate | 381 ns | 420 ns | 852 ns | 831 ns |
| B -> Z_N | negative_unate | 292 ns | 336 ns | 789 ns | 765 ns |
| C -> Z_N | negative_unate | 279 ns | 280 ns | 754 ns | 728 ns |

Leakage (static power): 6.45 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 3.26 fF, A_N 2.72 fF, B 6.39 fF, B_N 4.95 fF, C 2.89 fF, C_N 2.93 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 93.6 ns | 84.8 ns | 182 ns | 175 ns |
| B -> Z | positive_unate | 75.7 ns | 65.4 ns | 172 ns | 162 ns |
| C -> Z | positive_unate | 62.1 ns | 61.7 ns | 157 ns | 157 ns |
| A -> Z_N | negative_unate | 84.8 ns | 93.6 ns | 175 ns | 182 ns |
| B -> Z_N | negative_unate | 65.4 ns | 75.7 ns | 162 ns | 172 ns |
| C -> Z_N | negative_unate | 61.7 ns | 62.1 ns | 157 ns | 157 ns |

Leakage (static power): 31.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 3.3 fF, A_N 2.72 fF, B 6.46 fF, B_N 4.97 fF, C 2.89 fF, C_N 2.92 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 93.5 ns | 85.3 ns | 185 ns | 181 ns |
| B -> Z | positive_unate | 74.6 ns | 64.5 ns | 173 ns | 167 ns |
| C -> Z | positive_unate | 61.4 ns | 61.2 ns | 159 ns | 163 ns |
| A -> Z_N | negative_unate | 85.3 ns | 93.5 ns | 181 ns | 185 ns |
| B -> Z_N | negative_unate | 64.5 ns | 74.6 ns | 167 ns | 173 ns |
| C -> Z_N | negative_unate | 61.2 ns | 61.4 ns | 163 ns | 159 ns |

Leakage (static power): 31.9 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
