# acscl_scl__maj3_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = (A & B) | (A & C) | (B & C); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (A & B) | (A & C) | (B & C); Z_N its complement

## Size

11.500 x 4.080 um = 46.920 um^2, 25 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| A_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| B | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| B_N | INPUT | SIGNAL | li1 | gatearea 1.0000 |
| C | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| C_N | INPUT | SIGNAL | li1 | gatearea 0.5000 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.8880 |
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
| MC | sky130_fd_pr__nfet_01v8 | Z_N | C | n2 | VNB | 1 | 0.5 |
| MC_N | sky130_fd_pr__nfet_01v8 | Z | C_N | n2 | VNB | 1 | 0.5 |
| MB0 | sky130_fd_pr__nfet_01v8 | Z_N | B | n1 | VNB | 1 | 0.5 |
| MB0_N | sky130_fd_pr__nfet_01v8 | n2 | B_N | n1 | VNB | 1 | 0.5 |
| MB1 | sky130_fd_pr__nfet_01v8 | n2 | B | n3 | VNB | 1 | 0.5 |
| MB1_N | sky130_fd_pr__nfet_01v8 | Z | B_N | n3 | VNB | 1 | 0.5 |
| MA | sky130_fd_pr__nfet_01v8 | n1 | A | TAIL | VNB | 1 | 0.5 |
| MA_N | sky130_fd_pr__nfet_01v8 | n3 | A_N | TAIL | VNB | 1 | 0.5 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

| corner | I_SS | swing mV | delay ns | tau ns | power nW |
|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 426.7 | 308.3 | 6.42 |
| ss_100C_0v65_10nA | 10 nA | 341 | 444.2 | 303.6 | 6.45 |
| tt_025C_0v65_50nA | 50 nA | 351 | 99.3 | 67.5 | 31.48 |
| ss_100C_0v65_50nA | 50 nA | 345 | 100.1 | 67.1 | 31.83 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A 2.77 fF, A_N 2.32 fF, B 5.99 fF, B_N 4.6 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.09 us, load 9.55 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 609 ns | 537 ns | 1.31 us | 1.38 us |
| B -> Z | positive_unate | 489 ns | 418 ns | 1.19 us | 1.28 us |
| C -> Z | positive_unate | 403 ns | 403 ns | 1.14 us | 1.15 us |
| A -> Z_N | negative_unate | 537 ns | 609 ns | 1.38 us | 1.31 us |
| B -> Z_N | negative_unate | 418 ns | 489 ns | 1.28 us | 1.19 us |
| C -> Z_N | negative_unate | 403 ns | 403 ns | 1.15 us | 1.14 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.78 fF, A_N 2.32 fF, B 6.11 fF, B_N 4.56 fF, C 2.64 fF, C_N 2.68 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.61 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 642 ns | 571 ns | 1.95 us | 2.23 us |
| B -> Z | positive_unate | 539 ns | 462 ns | 1.73 us | 2.22 us |
| C -> Z | positive_unate | 473 ns | 473 ns | 1.82 us | 2.09 us |
| A -> Z_N | negative_unate | 571 ns | 642 ns | 2.23 us | 1.95 us |
| B -> Z_N | negative_unate | 462 ns | 539 ns | 2.22 us | 1.73 us |
| C -> Z_N | negative_unate | 473 ns | 473 ns | 2.09 us | 1.82 us |

Leakage (static power): 6.45 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 3.03 fF, A_N 2.56 fF, B 6.18 fF, B_N 4.81 fF, C 2.8 fF, C_N 2.84 fF

At FO4 of acscl_scl__buf_1 (input slew 239 ns, load 10.3 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 158 ns | 141 ns | 295 ns | 289 ns |
| B -> Z | positive_unate | 134 ns | 115 ns | 282 ns | 275 ns |
| C -> Z | positive_unate | 109 ns | 109 ns | 262 ns | 262 ns |
| A -> Z_N | negative_unate | 141 ns | 158 ns | 289 ns | 295 ns |
| B -> Z_N | negative_unate | 115 ns | 134 ns | 275 ns | 282 ns |
| C -> Z_N | negative_unate | 109 ns | 109 ns | 262 ns | 262 ns |

Leakage (static power): 31.5 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 3.09 fF, A_N 2.58 fF, B 6.33 fF, B_N 4.79 fF, C 2.81 fF, C_N 2.85 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.4 fF):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 140 ns | 125 ns | 268 ns | 273 ns |
| B -> Z | positive_unate | 115 ns | 99.1 ns | 251 ns | 256 ns |
| C -> Z | positive_unate | 95.6 ns | 95.8 ns | 238 ns | 241 ns |
| A -> Z_N | negative_unate | 125 ns | 140 ns | 273 ns | 268 ns |
| B -> Z_N | negative_unate | 99.1 ns | 115 ns | 256 ns | 251 ns |
| C -> Z_N | negative_unate | 95.8 ns | 95.6 ns | 241 ns | 238 ns |

Leakage (static power): 31.9 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
