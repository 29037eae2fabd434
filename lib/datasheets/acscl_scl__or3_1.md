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
| A | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8030 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 1.2230 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | TAIL | VNB | 1 | 0.5 |
| MC_N | sky130_fd_pr__nfet_01v8 | n1 | C_N | TAIL | VNB | 1 | 0.5 |
| MB | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 1 | 0.5 |
| MB_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 1 | 0.5 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 1 | 0.5 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 236 | 184.8 | 206.4 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 228 | 193.2 | 203.1 | 6.41 |
| tt_025C_0v65_50nA | 50 nA | 232 | 43.9 | 45.5 | 30.52 |
| ss_100C_0v65_50nA | 50 nA | 222 | 44.0 | 44.4 | 31.27 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.6 fF, A_N 2.57 fF, B 2.56 fF, B_N 2.74 fF, C 2.51 fF, C_N 2.64 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 197 ns | 284 ns | 760 ns | 512 ns |
| B -> Z | positive_unate | 268 ns | 356 ns | 809 ns | 557 ns |
| C -> Z | positive_unate | 333 ns | 442 ns | 851 ns | 613 ns |
| A -> Z_N | negative_unate | 338 ns | 253 ns | 1.02 us | 600 ns |
| B -> Z_N | negative_unate | 354 ns | 249 ns | 1 us | 644 ns |
| C -> Z_N | negative_unate | 364 ns | 265 ns | 954 ns | 711 ns |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.59 fF, A_N 2.54 fF, B 2.53 fF, B_N 2.74 fF, C 2.47 fF, C_N 2.67 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 208 ns | 306 ns | 790 ns | 576 ns |
| B -> Z | positive_unate | 290 ns | 379 ns | 850 ns | 613 ns |
| C -> Z | positive_unate | 361 ns | 468 ns | 906 ns | 662 ns |
| A -> Z_N | negative_unate | 381 ns | 264 ns | 1.11 us | 640 ns |
| B -> Z_N | negative_unate | 385 ns | 257 ns | 1.08 us | 677 ns |
| C -> Z_N | negative_unate | 384 ns | 269 ns | 1.02 us | 742 ns |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.8 fF, A_N 2.76 fF, B 2.75 fF, B_N 3.05 fF, C 2.7 fF, C_N 3 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 46.7 ns | 71 ns | 157 ns | 134 ns |
| B -> Z | positive_unate | 63.1 ns | 90.4 ns | 168 ns | 143 ns |
| C -> Z | positive_unate | 77.8 ns | 109 ns | 181 ns | 148 ns |
| A -> Z_N | negative_unate | 62.5 ns | 72.5 ns | 207 ns | 150 ns |
| B -> Z_N | negative_unate | 64.5 ns | 70.6 ns | 205 ns | 153 ns |
| C -> Z_N | negative_unate | 66.3 ns | 71.7 ns | 198 ns | 160 ns |

Leakage (static power): 30.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.79 fF, A_N 2.75 fF, B 2.73 fF, B_N 3.09 fF, C 2.65 fF, C_N 3.07 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 45.6 ns | 66.9 ns | 155 ns | 138 ns |
| B -> Z | positive_unate | 64.6 ns | 86.9 ns | 166 ns | 153 ns |
| C -> Z | positive_unate | 80.4 ns | 109 ns | 179 ns | 163 ns |
| A -> Z_N | negative_unate | 67.7 ns | 69.8 ns | 205 ns | 160 ns |
| B -> Z_N | negative_unate | 68.5 ns | 67.7 ns | 202 ns | 166 ns |
| C -> Z_N | negative_unate | 68.8 ns | 69.5 ns | 193 ns | 177 ns |

Leakage (static power): 31.3 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
