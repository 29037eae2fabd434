# acscl_scl__ao21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 & A2) | B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 & A2) | B1; Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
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
| MB1 | sky130_fd_pr__nfet_01v8 | Z_N | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | n1 | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | n2 | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | Z | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 222.0 | 290.6 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 230.1 | 286.7 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 350 | 55.0 | 63.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 53.6 | 63.4 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.59 fF, A2_N 2.53 fF, B1 2.41 fF, B1_N 2.44 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 245 ns | 245 ns | 652 ns | 653 ns |
| A2 -> Z | positive_unate | 286 ns | 262 ns | 681 ns | 693 ns |
| B1 -> Z | positive_unate | 278 ns | 310 ns | 718 ns | 684 ns |
| A1 -> Z_N | negative_unate | 245 ns | 245 ns | 653 ns | 652 ns |
| A2 -> Z_N | negative_unate | 262 ns | 286 ns | 693 ns | 681 ns |
| B1 -> Z_N | negative_unate | 310 ns | 278 ns | 684 ns | 718 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.43 fF, A1_N 2.47 fF, A2 2.62 fF, A2_N 2.51 fF, B1 2.4 fF, B1_N 2.48 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 261 ns | 262 ns | 698 ns | 702 ns |
| A2 -> Z | positive_unate | 299 ns | 282 ns | 720 ns | 742 ns |
| B1 -> Z | positive_unate | 291 ns | 323 ns | 762 ns | 722 ns |
| A1 -> Z_N | negative_unate | 262 ns | 261 ns | 702 ns | 698 ns |
| A2 -> Z_N | negative_unate | 282 ns | 299 ns | 742 ns | 720 ns |
| B1 -> Z_N | negative_unate | 323 ns | 291 ns | 722 ns | 762 ns |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.65 fF, A1_N 2.68 fF, A2 2.95 fF, A2_N 2.74 fF, B1 2.63 fF, B1_N 2.81 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 59.7 ns | 60 ns | 151 ns | 151 ns |
| A2 -> Z | positive_unate | 69.5 ns | 63.7 ns | 161 ns | 155 ns |
| B1 -> Z | positive_unate | 64.7 ns | 72.7 ns | 157 ns | 158 ns |
| A1 -> Z_N | negative_unate | 60 ns | 59.7 ns | 151 ns | 151 ns |
| A2 -> Z_N | negative_unate | 63.7 ns | 69.5 ns | 155 ns | 161 ns |
| B1 -> Z_N | negative_unate | 72.7 ns | 64.7 ns | 158 ns | 157 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.66 fF, A1_N 2.7 fF, A2 3.01 fF, A2_N 2.73 fF, B1 2.62 fF, B1_N 2.88 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 58.4 ns | 58.9 ns | 153 ns | 153 ns |
| A2 -> Z | positive_unate | 67.6 ns | 63.6 ns | 164 ns | 158 ns |
| B1 -> Z | positive_unate | 64.7 ns | 72 ns | 161 ns | 162 ns |
| A1 -> Z_N | negative_unate | 58.9 ns | 58.4 ns | 153 ns | 153 ns |
| A2 -> Z_N | negative_unate | 63.6 ns | 67.6 ns | 158 ns | 164 ns |
| B1 -> Z_N | negative_unate | 72 ns | 64.7 ns | 162 ns | 161 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
