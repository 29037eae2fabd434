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

Input capacitance: A 2.44 fF, A_N 2.62 fF, B 2.71 fF, B_N 2.82 fF, C 2.38 fF, C_N 2.34 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 401 ns | 410 ns | 1.19 us | 1.07 us |
| B -> Z | positive_unate | 472 ns | 431 ns | 1.23 us | 1.16 us |
| C -> Z | positive_unate | 560 ns | 468 ns | 1.26 us | 1.28 us |
| A -> Z_N | negative_unate | 410 ns | 401 ns | 1.07 us | 1.19 us |
| B -> Z_N | negative_unate | 431 ns | 472 ns | 1.16 us | 1.23 us |
| C -> Z_N | negative_unate | 468 ns | 560 ns | 1.28 us | 1.26 us |

Leakage (static power): 6.42 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A 2.45 fF, A_N 2.63 fF, B 2.74 fF, B_N 2.82 fF, C 2.42 fF, C_N 2.35 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 459 ns | 451 ns | 2.06 us | 1.59 us |
| B -> Z | positive_unate | 512 ns | 463 ns | 1.95 us | 1.8 us |
| C -> Z | positive_unate | 580 ns | 494 ns | 1.87 us | 2.03 us |
| A -> Z_N | negative_unate | 451 ns | 459 ns | 1.59 us | 2.06 us |
| B -> Z_N | negative_unate | 463 ns | 512 ns | 1.8 us | 1.95 us |
| C -> Z_N | negative_unate | 494 ns | 580 ns | 2.03 us | 1.87 us |

Leakage (static power): 6.44 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A 2.61 fF, A_N 2.79 fF, B 2.99 fF, B_N 2.99 fF, C 2.69 fF, C_N 2.52 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 115 ns | 116 ns | 267 ns | 261 ns |
| B -> Z | positive_unate | 133 ns | 120 ns | 278 ns | 263 ns |
| C -> Z | positive_unate | 150 ns | 125 ns | 288 ns | 274 ns |
| A -> Z_N | negative_unate | 116 ns | 115 ns | 261 ns | 267 ns |
| B -> Z_N | negative_unate | 120 ns | 133 ns | 263 ns | 278 ns |
| C -> Z_N | negative_unate | 125 ns | 150 ns | 274 ns | 288 ns |

Leakage (static power): 31.4 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A 2.64 fF, A_N 2.82 fF, B 3.05 fF, B_N 3.01 fF, C 2.78 fF, C_N 2.53 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A -> Z | positive_unate | 101 ns | 99.4 ns | 243 ns | 230 ns |
| B -> Z | positive_unate | 115 ns | 104 ns | 250 ns | 238 ns |
| C -> Z | positive_unate | 132 ns | 111 ns | 260 ns | 258 ns |
| A -> Z_N | negative_unate | 99.4 ns | 101 ns | 230 ns | 243 ns |
| B -> Z_N | negative_unate | 104 ns | 115 ns | 238 ns | 250 ns |
| C -> Z_N | negative_unate | 111 ns | 132 ns | 258 ns | 260 ns |

Leakage (static power): 31.8 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
