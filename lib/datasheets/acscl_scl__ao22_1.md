# acscl_scl__ao22_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | (B1 & B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | (B1 & B2); Z_N its complement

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
| MB2 | sky130_fd_pr__nfet_01v8 | n2 | B2 | TAIL | VNB | 0.8 | 0.65 |
| MB2_N | sky130_fd_pr__nfet_01v8 | n1 | B2_N | TAIL | VNB | 0.8 | 0.65 |
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | n2 | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | n2 | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n3 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n3 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n3 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 350 | 222.5 | 290.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 343 | 232.5 | 286.3 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 349 | 54.8 | 63.4 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 344 | 54.0 | 63.3 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.59 fF, A2_N 2.51 fF, B1 2.5 fF, B1_N 2.57 fF, B2 2.45 fF, B2_N 2.46 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 248 ns | 247 ns | 644 ns | 642 ns |
| A2 -> Z | positive_unate | 286 ns | 256 ns | 693 ns | 667 ns |
| B1 -> Z | positive_unate | 268 ns | 289 ns | 700 ns | 683 ns |
| B2 -> Z | positive_unate | 324 ns | 321 ns | 714 ns | 720 ns |
| A1 -> Z_N | negative_unate | 247 ns | 248 ns | 642 ns | 644 ns |
| A2 -> Z_N | negative_unate | 256 ns | 286 ns | 667 ns | 693 ns |
| B1 -> Z_N | negative_unate | 289 ns | 268 ns | 683 ns | 700 ns |
| B2 -> Z_N | negative_unate | 321 ns | 324 ns | 720 ns | 714 ns |

Leakage (static power): 6.39 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.44 fF, A1_N 2.46 fF, A2 2.62 fF, A2_N 2.5 fF, B1 2.49 fF, B1_N 2.6 fF, B2 2.46 fF, B2_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 264 ns | 264 ns | 689 ns | 687 ns |
| A2 -> Z | positive_unate | 301 ns | 275 ns | 731 ns | 714 ns |
| B1 -> Z | positive_unate | 288 ns | 302 ns | 753 ns | 723 ns |
| B2 -> Z | positive_unate | 339 ns | 335 ns | 761 ns | 765 ns |
| A1 -> Z_N | negative_unate | 264 ns | 264 ns | 687 ns | 689 ns |
| A2 -> Z_N | negative_unate | 275 ns | 301 ns | 714 ns | 731 ns |
| B1 -> Z_N | negative_unate | 302 ns | 288 ns | 723 ns | 753 ns |
| B2 -> Z_N | negative_unate | 335 ns | 339 ns | 765 ns | 761 ns |

Leakage (static power): 6.42 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.67 fF, A2 2.95 fF, A2_N 2.72 fF, B1 2.71 fF, B1_N 2.93 fF, B2 2.8 fF, B2_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 59.9 ns | 60.1 ns | 149 ns | 148 ns |
| A2 -> Z | positive_unate | 69.4 ns | 62.4 ns | 162 ns | 149 ns |
| B1 -> Z | positive_unate | 64.6 ns | 70.5 ns | 156 ns | 161 ns |
| B2 -> Z | positive_unate | 76.1 ns | 75.9 ns | 161 ns | 161 ns |
| A1 -> Z_N | negative_unate | 60.1 ns | 59.9 ns | 148 ns | 149 ns |
| A2 -> Z_N | negative_unate | 62.4 ns | 69.4 ns | 149 ns | 162 ns |
| B1 -> Z_N | negative_unate | 70.5 ns | 64.6 ns | 161 ns | 156 ns |
| B2 -> Z_N | negative_unate | 75.9 ns | 76.1 ns | 161 ns | 161 ns |

Leakage (static power): 30.9 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.67 fF, A1_N 2.69 fF, A2 3.02 fF, A2_N 2.71 fF, B1 2.7 fF, B1_N 2.99 fF, B2 2.84 fF, B2_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 58.9 ns | 59 ns | 151 ns | 150 ns |
| A2 -> Z | positive_unate | 67.8 ns | 61.9 ns | 166 ns | 151 ns |
| B1 -> Z | positive_unate | 64.7 ns | 68.6 ns | 160 ns | 163 ns |
| B2 -> Z | positive_unate | 76 ns | 75.8 ns | 166 ns | 166 ns |
| A1 -> Z_N | negative_unate | 59 ns | 58.9 ns | 150 ns | 151 ns |
| A2 -> Z_N | negative_unate | 61.9 ns | 67.8 ns | 151 ns | 166 ns |
| B1 -> Z_N | negative_unate | 68.6 ns | 64.7 ns | 163 ns | 160 ns |
| B2 -> Z_N | negative_unate | 75.8 ns | 76 ns | 166 ns | 166 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
