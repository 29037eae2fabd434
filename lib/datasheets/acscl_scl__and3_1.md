# acscl_scl__and3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A & B & C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A & B & C; Z_N its complement

## Size

9.660 x 4.080 um = 39.413 um^2, 21 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| VGND | INOUT | GROUND | met1 | - |
| VPWR | INOUT | POWER | met1 | - |
| VNB | INOUT | GROUND | pwell | - |
| VBN | INOUT | POWER | met1 | - |
| VBP | INOUT | POWER | met1 | - |
| A | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8920 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6760 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MC | sky130_fd_pr__nfet_01v8 | n1 | C | TAIL | VNB | 0.8 | 0.65 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | TAIL | VNB | 0.8 | 0.65 |
| MB | sky130_fd_pr__nfet_01v8 | n2 | B | n1 | VNB | 0.8 | 0.65 |
| MB_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n1 | VNB | 0.8 | 0.65 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 0.8 | 0.65 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 171.7 | 241.4 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 229 | 179.5 | 239.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 232 | 41.4 | 52.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 222 | 41.4 | 51.8 | 31.04 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.51 fF, A_N 2.69 fF, B 2.87 fF, B_N 2.87 fF, C 2.58 fF, C_N 2.39 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 254 ns | 305 ns | 879 ns | 562 ns |
| B -> Z | positive_unate | 254 ns | 293 ns | 873 ns | 605 ns |
| C -> Z | positive_unate | 266 ns | 301 ns | 833 ns | 681 ns |
| A -> Z_N | negative_unate | 248 ns | 213 ns | 805 ns | 452 ns |
| B -> Z_N | negative_unate | 304 ns | 266 ns | 827 ns | 517 ns |
| C -> Z_N | negative_unate | 370 ns | 365 ns | 857 ns | 586 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.51 fF, A_N 2.69 fF, B 2.9 fF, B_N 2.86 fF, C 2.63 fF, C_N 2.37 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 284 ns | 314 ns | 943 ns | 604 ns |
| B -> Z | positive_unate | 276 ns | 300 ns | 925 ns | 641 ns |
| C -> Z | positive_unate | 277 ns | 303 ns | 876 ns | 712 ns |
| A -> Z_N | negative_unate | 262 ns | 230 ns | 841 ns | 502 ns |
| B -> Z_N | negative_unate | 327 ns | 284 ns | 869 ns | 563 ns |
| C -> Z_N | negative_unate | 398 ns | 381 ns | 913 ns | 624 ns |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.73 fF, A_N 2.91 fF, B 3.22 fF, B_N 3.08 fF, C 2.99 fF, C_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 57.6 ns | 78.3 ns | 180 ns | 148 ns |
| B -> Z | positive_unate | 56.8 ns | 73 ns | 179 ns | 150 ns |
| C -> Z | positive_unate | 58.3 ns | 70.4 ns | 174 ns | 157 ns |
| A -> Z_N | negative_unate | 44.8 ns | 64.6 ns | 164 ns | 118 ns |
| B -> Z_N | negative_unate | 58.2 ns | 79.5 ns | 171 ns | 131 ns |
| C -> Z_N | negative_unate | 73.1 ns | 101 ns | 183 ns | 139 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.73 fF, A_N 2.92 fF, B 3.29 fF, B_N 3.07 fF, C 3.08 fF, C_N 2.57 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 60.4 ns | 70.9 ns | 183 ns | 147 ns |
| B -> Z | positive_unate | 58.5 ns | 65.7 ns | 180 ns | 153 ns |
| C -> Z | positive_unate | 58.3 ns | 64.8 ns | 172 ns | 165 ns |
| A -> Z_N | negative_unate | 45.6 ns | 63.6 ns | 157 ns | 129 ns |
| B -> Z_N | negative_unate | 61.1 ns | 78.9 ns | 164 ns | 147 ns |
| C -> Z_N | negative_unate | 76.8 ns | 102 ns | 176 ns | 157 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
