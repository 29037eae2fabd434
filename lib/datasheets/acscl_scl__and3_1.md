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

Input capacitance: A 2.51 fF, A_N 2.69 fF, B 2.87 fF, B_N 2.87 fF, C 2.58 fF, C_N 2.39 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 257 ns | 250 ns | 688 ns | 658 ns |
| B -> Z | positive_unate | 300 ns | 269 ns | 705 ns | 693 ns |
| C -> Z | positive_unate | 363 ns | 306 ns | 742 ns | 758 ns |
| A -> Z_N | negative_unate | 250 ns | 257 ns | 658 ns | 688 ns |
| B -> Z_N | negative_unate | 269 ns | 300 ns | 693 ns | 705 ns |
| C -> Z_N | negative_unate | 306 ns | 363 ns | 758 ns | 742 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.51 fF, A_N 2.69 fF, B 2.9 fF, B_N 2.86 fF, C 2.63 fF, C_N 2.37 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 282 ns | 261 ns | 750 ns | 692 ns |
| B -> Z | positive_unate | 321 ns | 283 ns | 755 ns | 729 ns |
| C -> Z | positive_unate | 378 ns | 319 ns | 781 ns | 801 ns |
| A -> Z_N | negative_unate | 261 ns | 282 ns | 692 ns | 750 ns |
| B -> Z_N | negative_unate | 283 ns | 321 ns | 729 ns | 755 ns |
| C -> Z_N | negative_unate | 319 ns | 378 ns | 801 ns | 781 ns |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.73 fF, A_N 2.91 fF, B 3.22 fF, B_N 3.08 fF, C 2.99 fF, C_N 2.6 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 63.2 ns | 61.1 ns | 156 ns | 153 ns |
| B -> Z | positive_unate | 73.2 ns | 65.1 ns | 164 ns | 155 ns |
| C -> Z | positive_unate | 85.8 ns | 71 ns | 174 ns | 166 ns |
| A -> Z_N | negative_unate | 61.1 ns | 63.2 ns | 153 ns | 156 ns |
| B -> Z_N | negative_unate | 65.1 ns | 73.2 ns | 155 ns | 164 ns |
| C -> Z_N | negative_unate | 71 ns | 85.8 ns | 166 ns | 174 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.73 fF, A_N 2.92 fF, B 3.29 fF, B_N 3.07 fF, C 3.08 fF, C_N 2.57 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 63.5 ns | 58.2 ns | 161 ns | 153 ns |
| B -> Z | positive_unate | 72.9 ns | 63.4 ns | 168 ns | 157 ns |
| C -> Z | positive_unate | 85.5 ns | 70.7 ns | 179 ns | 170 ns |
| A -> Z_N | negative_unate | 58.2 ns | 63.5 ns | 153 ns | 161 ns |
| B -> Z_N | negative_unate | 63.4 ns | 72.9 ns | 157 ns | 168 ns |
| C -> Z_N | negative_unate | 70.7 ns | 85.5 ns | 170 ns | 179 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
