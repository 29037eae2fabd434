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
| A | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 1.2230 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8030 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MC | sky130_fd_pr__nfet_01v8 | n1 | C | TAIL | VNB | 1 | 0.5 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | TAIL | VNB | 1 | 0.5 |
| MB | sky130_fd_pr__nfet_01v8 | n2 | B | n1 | VNB | 1 | 0.5 |
| MB_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n1 | VNB | 1 | 0.5 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n2 | VNB | 1 | 0.5 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n2 | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 236 | 179.4 | 242.8 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 228 | 188.3 | 240.6 | 6.41 |
| tt_025C_0v65_50nA | 50 nA | 232 | 42.7 | 52.8 | 30.52 |
| ss_100C_0v65_50nA | 50 nA | 222 | 43.0 | 52.2 | 31.27 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.58 fF, A_N 2.7 fF, B 2.79 fF, B_N 2.83 fF, C 2.61 fF, C_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 656 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 267 ns | 314 ns | 918 ns | 582 ns |
| B -> Z | positive_unate | 269 ns | 302 ns | 912 ns | 627 ns |
| C -> Z | positive_unate | 279 ns | 311 ns | 873 ns | 707 ns |
| A -> Z_N | negative_unate | 249 ns | 219 ns | 822 ns | 457 ns |
| B -> Z_N | negative_unate | 314 ns | 286 ns | 860 ns | 525 ns |
| C -> Z_N | negative_unate | 386 ns | 396 ns | 897 ns | 598 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.55 fF, A_N 2.68 fF, B 2.8 fF, B_N 2.8 fF, C 2.63 fF, C_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 299 ns | 325 ns | 990 ns | 627 ns |
| B -> Z | positive_unate | 293 ns | 310 ns | 973 ns | 666 ns |
| C -> Z | positive_unate | 292 ns | 314 ns | 923 ns | 742 ns |
| A -> Z_N | negative_unate | 264 ns | 237 ns | 861 ns | 510 ns |
| B -> Z_N | negative_unate | 340 ns | 306 ns | 907 ns | 572 ns |
| C -> Z_N | negative_unate | 418 ns | 415 ns | 961 ns | 640 ns |

Leakage (static power): 6.45 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.77 fF, A_N 2.89 fF, B 3.1 fF, B_N 3.02 fF, C 2.97 fF, C_N 2.64 fF

At FO4 of acscl_scl__buf_1 (input slew 146 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 60.2 ns | 78.5 ns | 188 ns | 149 ns |
| B -> Z | positive_unate | 59.9 ns | 74 ns | 186 ns | 153 ns |
| C -> Z | positive_unate | 61.1 ns | 72.3 ns | 181 ns | 162 ns |
| A -> Z_N | negative_unate | 45.6 ns | 64.4 ns | 168 ns | 117 ns |
| B -> Z_N | negative_unate | 60.2 ns | 82.4 ns | 177 ns | 131 ns |
| C -> Z_N | negative_unate | 76 ns | 106 ns | 190 ns | 140 ns |

Leakage (static power): 31.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.76 fF, A_N 2.88 fF, B 3.14 fF, B_N 2.99 fF, C 3.03 fF, C_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 63.6 ns | 71.7 ns | 191 ns | 151 ns |
| B -> Z | positive_unate | 62.2 ns | 66.9 ns | 188 ns | 157 ns |
| C -> Z | positive_unate | 61.6 ns | 66.8 ns | 180 ns | 172 ns |
| A -> Z_N | negative_unate | 46.4 ns | 63.7 ns | 160 ns | 129 ns |
| B -> Z_N | negative_unate | 63.5 ns | 82.1 ns | 170 ns | 147 ns |
| C -> Z_N | negative_unate | 80.4 ns | 108 ns | 184 ns | 159 ns |

Leakage (static power): 31.9 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
