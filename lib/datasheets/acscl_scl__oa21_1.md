# acscl_scl__oa21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & B1; Z_N its complement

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
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n2 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 222.3 | 306.5 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 342 | 230.1 | 302.5 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 351 | 55.2 | 66.7 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 345 | 53.7 | 66.6 | 31.01 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.53 fF, A2_N 2.59 fF, B1 2.45 fF, B1_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 245 ns | 246 ns | 650 ns | 649 ns |
| A2 -> Z | positive_unate | 262 ns | 286 ns | 691 ns | 682 ns |
| B1 -> Z | positive_unate | 311 ns | 278 ns | 685 ns | 715 ns |
| A1 -> Z_N | negative_unate | 246 ns | 245 ns | 649 ns | 650 ns |
| A2 -> Z_N | negative_unate | 286 ns | 262 ns | 682 ns | 691 ns |
| B1 -> Z_N | negative_unate | 278 ns | 311 ns | 715 ns | 685 ns |

Leakage (static power): 6.37 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.51 fF, A2_N 2.62 fF, B1 2.48 fF, B1_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 262 ns | 261 ns | 700 ns | 696 ns |
| A2 -> Z | positive_unate | 281 ns | 298 ns | 742 ns | 721 ns |
| B1 -> Z | positive_unate | 323 ns | 288 ns | 721 ns | 753 ns |
| A1 -> Z_N | negative_unate | 261 ns | 262 ns | 696 ns | 700 ns |
| A2 -> Z_N | negative_unate | 298 ns | 281 ns | 721 ns | 742 ns |
| B1 -> Z_N | negative_unate | 288 ns | 323 ns | 753 ns | 721 ns |

Leakage (static power): 6.39 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.68 fF, A1_N 2.65 fF, A2 2.74 fF, A2_N 2.95 fF, B1 2.81 fF, B1_N 2.63 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 59.6 ns | 59.5 ns | 152 ns | 152 ns |
| A2 -> Z | positive_unate | 63.2 ns | 69.2 ns | 155 ns | 162 ns |
| B1 -> Z | positive_unate | 72.5 ns | 64.4 ns | 159 ns | 158 ns |
| A1 -> Z_N | negative_unate | 59.5 ns | 59.6 ns | 152 ns | 152 ns |
| A2 -> Z_N | negative_unate | 69.2 ns | 63.2 ns | 162 ns | 155 ns |
| B1 -> Z_N | negative_unate | 64.4 ns | 72.5 ns | 158 ns | 159 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.7 fF, A1_N 2.66 fF, A2 2.73 fF, A2_N 3.01 fF, B1 2.88 fF, B1_N 2.62 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 58.6 ns | 58.2 ns | 155 ns | 154 ns |
| A2 -> Z | positive_unate | 63.2 ns | 67.4 ns | 159 ns | 165 ns |
| B1 -> Z | positive_unate | 71.6 ns | 63.9 ns | 162 ns | 160 ns |
| A1 -> Z_N | negative_unate | 58.2 ns | 58.6 ns | 154 ns | 155 ns |
| A2 -> Z_N | negative_unate | 67.4 ns | 63.2 ns | 165 ns | 159 ns |
| B1 -> Z_N | negative_unate | 63.9 ns | 71.6 ns | 160 ns | 162 ns |

Leakage (static power): 31.1 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
