# acscl_scl__or3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A | B | C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A | B | C; Z_N its complement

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

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 246.0 | 289.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 341 | 253.5 | 285.2 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 349 | 59.9 | 63.2 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 58.4 | 63.1 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.61 fF, A_N 2.5 fF, B 2.56 fF, B_N 2.76 fF, C 2.45 fF, C_N 2.63 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 256 ns | 262 ns | 683 ns | 713 ns |
| B -> Z | positive_unate | 277 ns | 306 ns | 715 ns | 725 ns |
| C -> Z | positive_unate | 310 ns | 357 ns | 767 ns | 748 ns |
| A -> Z_N | negative_unate | 262 ns | 256 ns | 713 ns | 683 ns |
| B -> Z_N | negative_unate | 306 ns | 277 ns | 725 ns | 715 ns |
| C -> Z_N | negative_unate | 357 ns | 310 ns | 748 ns | 767 ns |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.61 fF, A_N 2.5 fF, B 2.55 fF, B_N 2.79 fF, C 2.43 fF, C_N 2.69 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 266 ns | 287 ns | 717 ns | 776 ns |
| B -> Z | positive_unate | 289 ns | 327 ns | 751 ns | 776 ns |
| C -> Z | positive_unate | 323 ns | 376 ns | 810 ns | 791 ns |
| A -> Z_N | negative_unate | 287 ns | 266 ns | 776 ns | 717 ns |
| B -> Z_N | negative_unate | 327 ns | 289 ns | 776 ns | 751 ns |
| C -> Z_N | negative_unate | 376 ns | 323 ns | 791 ns | 810 ns |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.83 fF, A_N 2.71 fF, B 2.77 fF, B_N 3.11 fF, C 2.66 fF, C_N 3.04 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 61.7 ns | 64.2 ns | 159 ns | 161 ns |
| B -> Z | positive_unate | 66 ns | 74.5 ns | 160 ns | 167 ns |
| C -> Z | positive_unate | 71.8 ns | 85 ns | 168 ns | 175 ns |
| A -> Z_N | negative_unate | 64.2 ns | 61.7 ns | 161 ns | 159 ns |
| B -> Z_N | negative_unate | 74.5 ns | 66 ns | 167 ns | 160 ns |
| C -> Z_N | negative_unate | 85 ns | 71.8 ns | 175 ns | 168 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.84 fF, A_N 2.72 fF, B 2.76 fF, B_N 3.18 fF, C 2.64 fF, C_N 3.14 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 58.9 ns | 64.6 ns | 159 ns | 166 ns |
| B -> Z | positive_unate | 64.5 ns | 74.3 ns | 162 ns | 171 ns |
| C -> Z | positive_unate | 71.6 ns | 85.3 ns | 173 ns | 180 ns |
| A -> Z_N | negative_unate | 64.6 ns | 58.9 ns | 166 ns | 159 ns |
| B -> Z_N | negative_unate | 74.3 ns | 64.5 ns | 171 ns | 162 ns |
| C -> Z_N | negative_unate | 85.3 ns | 71.6 ns | 180 ns | 173 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
