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

Input capacitance: A0 2.51 fF, A0_N 2.41 fF, A1 2.34 fF, A1_N 2.4 fF, S 2.38 fF, S_N 2.36 fF

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 387 ns | 390 ns | 1.14 us | 1.11 us |
| A1 -> Z | positive_unate | 386 ns | 391 ns | 1.15 us | 1.11 us |
| S -> Z | non_unate | 482 ns | 485 ns | 1.22 us | 1.19 us |
| A0 -> Z_N | negative_unate | 390 ns | 387 ns | 1.11 us | 1.14 us |
| A1 -> Z_N | negative_unate | 391 ns | 386 ns | 1.11 us | 1.15 us |
| S -> Z_N | non_unate | 485 ns | 482 ns | 1.19 us | 1.22 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A0 2.53 fF, A0_N 2.43 fF, A1 2.36 fF, A1_N 2.42 fF, S 2.41 fF, S_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 435 ns | 443 ns | 1.93 us | 1.85 us |
| A1 -> Z | positive_unate | 434 ns | 443 ns | 1.94 us | 1.86 us |
| S -> Z | non_unate | 513 ns | 522 ns | 1.88 us | 1.8 us |
| A0 -> Z_N | negative_unate | 443 ns | 435 ns | 1.85 us | 1.93 us |
| A1 -> Z_N | negative_unate | 443 ns | 434 ns | 1.86 us | 1.94 us |
| S -> Z_N | non_unate | 522 ns | 513 ns | 1.8 us | 1.88 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A0 2.69 fF, A0_N 2.6 fF, A1 2.53 fF, A1_N 2.58 fF, S 2.66 fF, S_N 2.64 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 106 ns | 106 ns | 254 ns | 252 ns |
| A1 -> Z | positive_unate | 105 ns | 106 ns | 254 ns | 253 ns |
| S -> Z | non_unate | 128 ns | 128 ns | 267 ns | 265 ns |
| A0 -> Z_N | negative_unate | 106 ns | 106 ns | 252 ns | 254 ns |
| A1 -> Z_N | negative_unate | 106 ns | 105 ns | 253 ns | 254 ns |
| S -> Z_N | non_unate | 128 ns | 128 ns | 265 ns | 267 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A0 2.72 fF, A0_N 2.63 fF, A1 2.56 fF, A1_N 2.61 fF, S 2.71 fF, S_N 2.7 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 92.8 ns | 93.1 ns | 234 ns | 232 ns |
| A1 -> Z | positive_unate | 92.5 ns | 93.3 ns | 234 ns | 232 ns |
| S -> Z | non_unate | 113 ns | 114 ns | 244 ns | 242 ns |
| A0 -> Z_N | negative_unate | 93.1 ns | 92.8 ns | 232 ns | 234 ns |
| A1 -> Z_N | negative_unate | 93.3 ns | 92.5 ns | 232 ns | 234 ns |
| S -> Z_N | non_unate | 114 ns | 113 ns | 242 ns | 244 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
