# acscl_scl__mux2_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = S ? A1 : A0; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (S & A1) | (~S & A0); Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A0 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A0_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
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
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n1 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n1 | VNB | 0.8 | 0.65 |
| MA0 | sky130_fd_pr__nfet_01v8 | Z_N | A0 | n2 | VNB | 0.8 | 0.65 |
| MA0_N | sky130_fd_pr__nfet_01v8 | Z | A0_N | n2 | VNB | 0.8 | 0.65 |
| MS | sky130_fd_pr__nfet_01v8 | n1 | S | TAIL | VNB | 0.8 | 0.65 |
| MS_N | sky130_fd_pr__nfet_01v8 | n2 | S_N | TAIL | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 352 | 229.8 | 313.1 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 343 | 237.8 | 308.9 | 6.43 |
| tt_025C_0v65_50nA | 50 nA | 355 | 55.4 | 68.5 | 31.42 |
| ss_100C_0v65_50nA | 50 nA | 348 | 54.2 | 68.2 | 31.70 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A0 2.58 fF, A0_N 2.49 fF, A1 2.42 fF, A1_N 2.48 fF, S 2.48 fF, S_N 2.51 fF

At FO4 of acscl_scl__buf_1 (input slew 652 ns, load 9.85 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 249 ns | 249 ns | 662 ns | 656 ns |
| A1 -> Z | positive_unate | 249 ns | 250 ns | 663 ns | 657 ns |
| S -> Z | non_unate | 318 ns | 321 ns | 713 ns | 708 ns |
| A0 -> Z_N | negative_unate | 249 ns | 249 ns | 656 ns | 662 ns |
| A1 -> Z_N | negative_unate | 250 ns | 249 ns | 657 ns | 663 ns |
| S -> Z_N | non_unate | 321 ns | 318 ns | 708 ns | 713 ns |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A0 2.59 fF, A0_N 2.49 fF, A1 2.42 fF, A1_N 2.48 fF, S 2.5 fF, S_N 2.53 fF

At FO4 of acscl_scl__buf_1 (input slew 683 ns, load 9.86 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 264 ns | 260 ns | 714 ns | 690 ns |
| A1 -> Z | positive_unate | 264 ns | 261 ns | 714 ns | 690 ns |
| S -> Z | non_unate | 331 ns | 334 ns | 755 ns | 750 ns |
| A0 -> Z_N | negative_unate | 260 ns | 264 ns | 690 ns | 714 ns |
| A1 -> Z_N | negative_unate | 261 ns | 264 ns | 690 ns | 714 ns |
| S -> Z_N | non_unate | 334 ns | 331 ns | 750 ns | 755 ns |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A0 2.81 fF, A0_N 2.72 fF, A1 2.65 fF, A1_N 2.7 fF, S 2.83 fF, S_N 2.86 fF

At FO4 of acscl_scl__buf_1 (input slew 145 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 59.5 ns | 59.3 ns | 152 ns | 151 ns |
| A1 -> Z | positive_unate | 59.5 ns | 59.4 ns | 152 ns | 151 ns |
| S -> Z | non_unate | 74.8 ns | 75.2 ns | 160 ns | 161 ns |
| A0 -> Z_N | negative_unate | 59.3 ns | 59.5 ns | 151 ns | 152 ns |
| A1 -> Z_N | negative_unate | 59.4 ns | 59.5 ns | 151 ns | 152 ns |
| S -> Z_N | non_unate | 75.2 ns | 74.8 ns | 161 ns | 160 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A0 2.82 fF, A0_N 2.73 fF, A1 2.66 fF, A1_N 2.71 fF, S 2.87 fF, S_N 2.9 fF

At FO4 of acscl_scl__buf_1 (input slew 148 ns, load 10.8 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 58.6 ns | 57.6 ns | 155 ns | 152 ns |
| A1 -> Z | positive_unate | 58.6 ns | 57.7 ns | 155 ns | 152 ns |
| S -> Z | non_unate | 74.6 ns | 74.8 ns | 164 ns | 165 ns |
| A0 -> Z_N | negative_unate | 57.6 ns | 58.6 ns | 152 ns | 155 ns |
| A1 -> Z_N | negative_unate | 57.7 ns | 58.6 ns | 152 ns | 155 ns |
| S -> Z_N | non_unate | 74.8 ns | 74.6 ns | 165 ns | 164 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
