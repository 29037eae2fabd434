# acscl_scl__or2_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = A | B; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = A | B; Z_N its complement

## Size

5.980 x 4.080 um = 24.398 um^2, 13 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| B_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6760 |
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
| MB | sky130_fd_pr__nfet_01v8 | Z_N | B | TAIL | VNB | 0.8 | 0.65 |
| MB_N | sky130_fd_pr__nfet_01v8 | n1 | B_N | TAIL | VNB | 0.8 | 0.65 |
| MA | sky130_fd_pr__nfet_01v8 | Z_N | A | n1 | VNB | 0.8 | 0.65 |
| MA_N | sky130_fd_pr__nfet_01v8 | Z | A_N | n1 | VNB | 0.8 | 0.65 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 353 | 276.6 | 435.0 | 376.9 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 343 | 279.8 | 420.6 | 370.5 | 6.43 |
| tt_025C_0v65_50nA | 50 nA | 356 | 65.7 | 133.5 | 81.4 | 31.42 |
| ss_100C_0v65_50nA | 50 nA | 348 | 63.6 | 102.0 | 80.7 | 31.70 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.4 fF, A_N 2.31 fF, B 2.35 fF, B_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 378 ns | 379 ns | 1.04 us | 1.07 us |
| B -> Z | positive_unate | 406 ns | 440 ns | 1.14 us | 1.09 us |
| A -> Z_N | negative_unate | 379 ns | 378 ns | 1.07 us | 1.04 us |
| B -> Z_N | negative_unate | 440 ns | 406 ns | 1.09 us | 1.14 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.42 fF, A_N 2.33 fF, B 2.36 fF, B_N 2.4 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 406 ns | 420 ns | 1.6 us | 1.74 us |
| B -> Z | positive_unate | 427 ns | 469 ns | 1.79 us | 1.63 us |
| A -> Z_N | negative_unate | 420 ns | 406 ns | 1.74 us | 1.6 us |
| B -> Z_N | negative_unate | 469 ns | 427 ns | 1.63 us | 1.79 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.59 fF, A_N 2.5 fF, B 2.54 fF, B_N 2.64 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 105 ns | 106 ns | 245 ns | 247 ns |
| B -> Z | positive_unate | 110 ns | 120 ns | 250 ns | 255 ns |
| A -> Z_N | negative_unate | 106 ns | 105 ns | 247 ns | 245 ns |
| B -> Z_N | negative_unate | 120 ns | 110 ns | 255 ns | 250 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.62 fF, A_N 2.53 fF, B 2.55 fF, B_N 2.72 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 90.5 ns | 91.7 ns | 218 ns | 223 ns |
| B -> Z | positive_unate | 95.8 ns | 105 ns | 230 ns | 227 ns |
| A -> Z_N | negative_unate | 91.7 ns | 90.5 ns | 223 ns | 218 ns |
| B -> Z_N | negative_unate | 105 ns | 95.8 ns | 227 ns | 230 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
