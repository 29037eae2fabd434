# acscl_scl__oa21_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A1 | A2) & B1; Z_N its complement

## Size

9.200 x 4.080 um = 37.536 um^2, 20 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| VGND | INOUT | GROUND | met1 | - |
| VPWR | INOUT | POWER | met1 | - |
| VNB | INOUT | GROUND | pwell | - |
| VBN | INOUT | POWER | met1 | - |
| VBP | INOUT | POWER | met1 | - |
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A2_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6840 |

## Transistors

| name | model | drain | gate | source | bulk | W (um) | L (um) |
|---|---|---|---|---|---|---|---|
| MT0 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| MT1 | sky130_fd_pr__nfet_01v8 | TAIL | VBN | VGND | VNB | 1 | 1 |
| ML0 | sky130_fd_pr__pfet_01v8 | Z_N | VBP | VPWR | Z_N | 0.65 | 0.15 |
| ML1 | sky130_fd_pr__pfet_01v8 | Z | VBP | VPWR | Z | 0.65 | 0.15 |
| MB1 | sky130_fd_pr__nfet_01v8 | n1 | B1 | TAIL | VNB | 0.8 | 0.65 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B1_N | TAIL | VNB | 0.8 | 0.65 |
| MA2 | sky130_fd_pr__nfet_01v8 | Z_N | A2 | n1 | VNB | 0.8 | 0.65 |
| MA2_N | sky130_fd_pr__nfet_01v8 | n2 | A2_N | n1 | VNB | 0.8 | 0.65 |
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n2 | VNB | 0.8 | 0.65 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n2 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.25 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 237 | 169.1 | 229.2 | 6.37 |
| ss_100C_0v65_10nA | 10 nA | 232 | 175.1 | 224.6 | 6.39 |
| tt_025C_0v65_50nA | 50 nA | 233 | 40.3 | 49.5 | 30.38 |
| ss_100C_0v65_50nA | 50 nA | 225 | 40.2 | 48.3 | 31.04 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.53 fF, A2_N 2.59 fF, B1 2.45 fF, B1_N 2.41 fF

At FO4 of acscl_scl__buf_1 (input slew 687 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 217 ns | 292 ns | 817 ns | 538 ns |
| A2 -> Z | positive_unate | 282 ns | 352 ns | 853 ns | 583 ns |
| B1 -> Z | positive_unate | 245 ns | 290 ns | 782 ns | 644 ns |
| A1 -> Z_N | negative_unate | 267 ns | 218 ns | 863 ns | 482 ns |
| A2 -> Z_N | negative_unate | 280 ns | 209 ns | 848 ns | 516 ns |
| B1 -> Z_N | negative_unate | 347 ns | 304 ns | 857 ns | 601 ns |

Leakage (static power): 6.36 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A1 2.47 fF, A1_N 2.43 fF, A2 2.51 fF, A2_N 2.62 fF, B1 2.48 fF, B1_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 719 ns, load 10.1 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 235 ns | 305 ns | 862 ns | 589 ns |
| A2 -> Z | positive_unate | 311 ns | 364 ns | 901 ns | 629 ns |
| B1 -> Z | positive_unate | 256 ns | 292 ns | 815 ns | 675 ns |
| A1 -> Z_N | negative_unate | 290 ns | 228 ns | 916 ns | 527 ns |
| A2 -> Z_N | negative_unate | 294 ns | 218 ns | 889 ns | 555 ns |
| B1 -> Z_N | negative_unate | 369 ns | 312 ns | 903 ns | 633 ns |

Leakage (static power): 6.38 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A1 2.68 fF, A1_N 2.65 fF, A2 2.74 fF, A2_N 2.95 fF, B1 2.81 fF, B1_N 2.63 fF

At FO4 of acscl_scl__buf_1 (input slew 151 ns, load 11 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 50.1 ns | 73.9 ns | 167 ns | 143 ns |
| A2 -> Z | positive_unate | 65.8 ns | 90.4 ns | 176 ns | 152 ns |
| B1 -> Z | positive_unate | 54.2 ns | 68.7 ns | 164 ns | 151 ns |
| A1 -> Z_N | negative_unate | 47.8 ns | 65.1 ns | 175 ns | 127 ns |
| A2 -> Z_N | negative_unate | 49.5 ns | 62.4 ns | 173 ns | 129 ns |
| B1 -> Z_N | negative_unate | 65 ns | 84.2 ns | 180 ns | 140 ns |

Leakage (static power): 30.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A1 2.69 fF, A1_N 2.66 fF, A2 2.73 fF, A2_N 3.01 fF, B1 2.88 fF, B1_N 2.62 fF

At FO4 of acscl_scl__buf_1 (input slew 153 ns, load 10.9 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A1 -> Z | positive_unate | 50.2 ns | 67.7 ns | 168 ns | 144 ns |
| A2 -> Z | positive_unate | 68.3 ns | 85.2 ns | 175 ns | 159 ns |
| B1 -> Z | positive_unate | 54.4 ns | 63.2 ns | 160 ns | 156 ns |
| A1 -> Z_N | negative_unate | 49.8 ns | 62.7 ns | 169 ns | 136 ns |
| A2 -> Z_N | negative_unate | 50.5 ns | 60 ns | 167 ns | 140 ns |
| B1 -> Z_N | negative_unate | 68.2 ns | 83 ns | 171 ns | 157 ns |

Leakage (static power): 31 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
