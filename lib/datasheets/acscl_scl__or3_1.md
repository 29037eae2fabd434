# acscl_scl__or3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A | B | C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A | B | C; Z_N its complement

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
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6760 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8920 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | TAIL | VNB | 0.8 | 0.65 |
| MC_N | sky130_fd_pr__nfet_01v8 | n1 | C_N | TAIL | VNB | 0.8 | 0.65 |
| MB | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 0.8 | 0.65 |
| MB_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 0.8 | 0.65 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 0.8 | 0.65 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 177.0 | 205.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 229 | 184.5 | 202.8 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 232 | 42.5 | 45.3 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 222 | 42.5 | 44.3 | 31.05 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.61 fF, A_N 2.5 fF, B 2.56 fF, B_N 2.76 fF, C 2.45 fF, C_N 2.63 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 192 ns | 277 ns | 745 ns | 506 ns |
| B -> Z | positive_unate | 257 ns | 338 ns | 779 ns | 553 ns |
| C -> Z | positive_unate | 317 ns | 412 ns | 812 ns | 604 ns |
| A -> Z_N | negative_unate | 324 ns | 241 ns | 976 ns | 578 ns |
| B -> Z_N | negative_unate | 339 ns | 240 ns | 959 ns | 620 ns |
| C -> Z_N | negative_unate | 349 ns | 257 ns | 911 ns | 684 ns |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.61 fF, A_N 2.5 fF, B 2.55 fF, B_N 2.79 fF, C 2.43 fF, C_N 2.69 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 202 ns | 297 ns | 772 ns | 567 ns |
| B -> Z | positive_unate | 277 ns | 359 ns | 815 ns | 606 ns |
| C -> Z | positive_unate | 342 ns | 435 ns | 860 ns | 649 ns |
| A -> Z_N | negative_unate | 363 ns | 250 ns | 1.05 us | 614 ns |
| B -> Z_N | negative_unate | 369 ns | 247 ns | 1.03 us | 652 ns |
| C -> Z_N | negative_unate | 368 ns | 259 ns | 969 ns | 712 ns |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.83 fF, A_N 2.71 fF, B 2.77 fF, B_N 3.11 fF, C 2.66 fF, C_N 3.04 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 45.4 ns | 71 ns | 154 ns | 135 ns |
| B -> Z | positive_unate | 61.2 ns | 88 ns | 163 ns | 144 ns |
| C -> Z | positive_unate | 75.3 ns | 104 ns | 174 ns | 148 ns |
| A -> Z_N | negative_unate | 59.5 ns | 71.3 ns | 198 ns | 146 ns |
| B -> Z_N | negative_unate | 61.5 ns | 69.6 ns | 197 ns | 149 ns |
| C -> Z_N | negative_unate | 63.3 ns | 70.2 ns | 191 ns | 155 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.84 fF, A_N 2.72 fF, B 2.76 fF, B_N 3.18 fF, C 2.64 fF, C_N 3.14 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 44.2 ns | 66.6 ns | 151 ns | 138 ns |
| B -> Z | positive_unate | 62.3 ns | 84.1 ns | 160 ns | 153 ns |
| C -> Z | positive_unate | 77.2 ns | 104 ns | 171 ns | 162 ns |
| A -> Z_N | negative_unate | 64.2 ns | 68 ns | 196 ns | 156 ns |
| B -> Z_N | negative_unate | 65.1 ns | 66.5 ns | 193 ns | 161 ns |
| C -> Z_N | negative_unate | 65.5 ns | 68 ns | 185 ns | 171 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
