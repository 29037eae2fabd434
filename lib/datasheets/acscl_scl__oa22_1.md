# acscl_scl__oa22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & (B1 | B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & (B1 | B2); Z_N its complement

## Size

11.040 x 4.080 um = 45.043 um^2, 24 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |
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
| MB2 | sky130_fd_pr__nfet_01v8 | n1 | B2 | TAIL | VNB | 0.8 | 0.65 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n2 | B2_N | TAIL | VNB | 0.8 | 0.65 |
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | n2 | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | n2 | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n3 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 226.7 | 315.9 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 237.0 | 311.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 56.0 | 68.6 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 54.7 | 68.4 | 31.02 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.45 fF, A1_N 2.44 fF, A2 2.51 fF, A2_N 2.59 fF, B1 2.57 fF, B1_N 2.5 fF, B2 2.46 fF, B2_N 2.45 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 247 ns | 252 ns | 652 ns | 651 ns |
| A2 -> Z | positive_unate | 266 ns | 295 ns | 703 ns | 691 ns |
| B1 -> Z | positive_unate | 289 ns | 268 ns | 680 ns | 691 ns |
| B2 -> Z | positive_unate | 321 ns | 323 ns | 716 ns | 710 ns |
| A1 -> Z_N | negative_unate | 252 ns | 247 ns | 651 ns | 652 ns |
| A2 -> Z_N | negative_unate | 295 ns | 266 ns | 691 ns | 703 ns |
| B1 -> Z_N | negative_unate | 268 ns | 289 ns | 691 ns | 680 ns |
| B2 -> Z_N | negative_unate | 323 ns | 321 ns | 710 ns | 716 ns |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.45 fF, A1_N 2.44 fF, A2 2.5 fF, A2_N 2.62 fF, B1 2.6 fF, B1_N 2.49 fF, B2 2.48 fF, B2_N 2.46 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 267 ns | 269 ns | 723 ns | 694 ns |
| A2 -> Z | positive_unate | 289 ns | 309 ns | 778 ns | 725 ns |
| B1 -> Z | positive_unate | 301 ns | 286 ns | 718 ns | 740 ns |
| B2 -> Z | positive_unate | 335 ns | 336 ns | 761 ns | 750 ns |
| A1 -> Z_N | negative_unate | 269 ns | 267 ns | 694 ns | 723 ns |
| A2 -> Z_N | negative_unate | 309 ns | 289 ns | 725 ns | 778 ns |
| B1 -> Z_N | negative_unate | 286 ns | 301 ns | 740 ns | 718 ns |
| B2 -> Z_N | negative_unate | 336 ns | 335 ns | 750 ns | 761 ns |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.66 fF, A2 2.72 fF, A2_N 2.95 fF, B1 2.93 fF, B1_N 2.71 fF, B2 2.81 fF, B2_N 2.8 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 60.1 ns | 60.6 ns | 152 ns | 153 ns |
| A2 -> Z | positive_unate | 64 ns | 70.8 ns | 158 ns | 164 ns |
| B1 -> Z | positive_unate | 70.2 ns | 64.4 ns | 161 ns | 156 ns |
| B2 -> Z | positive_unate | 75.6 ns | 75.7 ns | 161 ns | 161 ns |
| A1 -> Z_N | negative_unate | 60.6 ns | 60.1 ns | 153 ns | 152 ns |
| A2 -> Z_N | negative_unate | 70.8 ns | 64 ns | 164 ns | 158 ns |
| B1 -> Z_N | negative_unate | 64.4 ns | 70.2 ns | 156 ns | 161 ns |
| B2 -> Z_N | negative_unate | 75.7 ns | 75.6 ns | 161 ns | 161 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.68 fF, A1_N 2.67 fF, A2 2.71 fF, A2_N 3.01 fF, B1 2.99 fF, B1_N 2.7 fF, B2 2.85 fF, B2_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 59.5 ns | 59.4 ns | 158 ns | 154 ns |
| A2 -> Z | positive_unate | 64.7 ns | 69.1 ns | 165 ns | 167 ns |
| B1 -> Z | positive_unate | 68.2 ns | 64 ns | 163 ns | 159 ns |
| B2 -> Z | positive_unate | 75.4 ns | 75.2 ns | 165 ns | 164 ns |
| A1 -> Z_N | negative_unate | 59.4 ns | 59.5 ns | 154 ns | 158 ns |
| A2 -> Z_N | negative_unate | 69.1 ns | 64.7 ns | 167 ns | 165 ns |
| B1 -> Z_N | negative_unate | 64 ns | 68.2 ns | 159 ns | 163 ns |
| B2 -> Z_N | negative_unate | 75.2 ns | 75.4 ns | 164 ns | 165 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
