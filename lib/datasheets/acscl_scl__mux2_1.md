# acscl_scl__mux2_1

Style: STSCL (subthreshold source-coupled logic); kind: logic; verified clean by the flow: yes.

Function: `wire f = S ? A1 : A0; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx`

Notes: Z = (S & A1) | (~S & A0); Z_N its complement

## Size

7.820 x 4.080 um = 31.906 um^2, 17 sites of 0.46 um on SITE acscl_site.

## Pins

| pin | direction | use | layer | antenna (um^2) |
|---|---|---|---|---|
| A0 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A0_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1 | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| A1_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| S_N | INPUT | SIGNAL | li1 | gatearea 0.5200 |
| Z | OUTPUT | SIGNAL | li1 | diffarea 0.6435 |
| Z_N | OUTPUT | SIGNAL | li1 | diffarea 0.6435 |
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
| MA1 | sky130_fd_pr__nfet_01v8 | Z_N | A1 | n1 | VNB | 0.65 | 0.8 |
| MA1_N | sky130_fd_pr__nfet_01v8 | Z | A1_N | n1 | VNB | 0.65 | 0.8 |
| MA0 | sky130_fd_pr__nfet_01v8 | Z_N | A0 | n2 | VNB | 0.65 | 0.8 |
| MA0_N | sky130_fd_pr__nfet_01v8 | Z | A0_N | n2 | VNB | 0.65 | 0.8 |
| MS | sky130_fd_pr__nfet_01v8 | n1 | S | TAIL | VNB | 0.65 | 0.8 |
| MS_N | sky130_fd_pr__nfet_01v8 | n2 | S_N | TAIL | VNB | 0.65 | 0.8 |

## STSCL operating points

Supply 0.65 V, target differential swing V_SW = 0.35 V, tail current I_SS set by VBN: 10 nA, 50 nA; static power VDD x I_SS.

Measured on the extracted netlist (reports/stscl_cells.md):

Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load and the driver the library buffer's extracted netlist.

| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 10 nA | 351 | 303.1 | 472.1 | 410.4 | 6.40 |
| ss_100C_0v65_10nA | 10 nA | 343 | 309.7 | 464.0 | 403.9 | 6.41 |
| tt_025C_0v65_50nA | 50 nA | 353 | 72.0 | 145.3 | 87.9 | 31.00 |
| ss_100C_0v65_50nA | 50 nA | 346 | 70.0 | 113.4 | 87.2 | 31.30 |

## Timing, energy, leakage (Liberty)

### tt_025C_0v65_10nA (acscl_scl__tt_025C_0v65_10nA.lib)

Input capacitance: A0 2.61 fF, A0_N 2.58 fF, A1 2.77 fF, A1_N 2.68 fF, S 2.48 fF, S_N 2.44 fF

At FO4 of acscl_scl__buf_1 (input slew 1.08 us, load 9.79 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 408 ns | 409 ns | 1.16 us | 1.15 us |
| A1 -> Z | positive_unate | 408 ns | 408 ns | 1.16 us | 1.15 us |
| S -> Z | non_unate | 485 ns | 487 ns | 1.21 us | 1.2 us |
| A0 -> Z_N | negative_unate | 409 ns | 408 ns | 1.15 us | 1.16 us |
| A1 -> Z_N | negative_unate | 408 ns | 408 ns | 1.15 us | 1.16 us |
| S -> Z_N | non_unate | 487 ns | 485 ns | 1.2 us | 1.21 us |

Leakage (static power): 6.4 nW

### ss_100C_0v65_10nA (acscl_scl__ss_100C_0v65_10nA.lib)

Input capacitance: A0 2.65 fF, A0_N 2.62 fF, A1 2.81 fF, A1_N 2.72 fF, S 2.54 fF, S_N 2.5 fF

At FO4 of acscl_scl__buf_1 (input slew 1.65 us, load 9.85 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 464 ns | 467 ns | 1.92 us | 1.89 us |
| A1 -> Z | positive_unate | 463 ns | 466 ns | 1.91 us | 1.88 us |
| S -> Z | non_unate | 519 ns | 523 ns | 1.86 us | 1.83 us |
| A0 -> Z_N | negative_unate | 467 ns | 464 ns | 1.89 us | 1.92 us |
| A1 -> Z_N | negative_unate | 466 ns | 463 ns | 1.88 us | 1.91 us |
| S -> Z_N | non_unate | 523 ns | 519 ns | 1.83 us | 1.86 us |

Leakage (static power): 6.41 nW

### tt_025C_0v65_50nA (acscl_scl__tt_025C_0v65_50nA.lib)

Input capacitance: A0 2.81 fF, A0_N 2.78 fF, A1 2.97 fF, A1_N 2.88 fF, S 2.79 fF, S_N 2.75 fF

At FO4 of acscl_scl__buf_1 (input slew 243 ns, load 10.5 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 115 ns | 115 ns | 268 ns | 267 ns |
| A1 -> Z | positive_unate | 115 ns | 115 ns | 269 ns | 268 ns |
| S -> Z | non_unate | 133 ns | 133 ns | 275 ns | 275 ns |
| A0 -> Z_N | negative_unate | 115 ns | 115 ns | 267 ns | 268 ns |
| A1 -> Z_N | negative_unate | 115 ns | 115 ns | 268 ns | 269 ns |
| S -> Z_N | non_unate | 133 ns | 133 ns | 275 ns | 275 ns |

Leakage (static power): 31 nW

### ss_100C_0v65_50nA (acscl_scl__ss_100C_0v65_50nA.lib)

Input capacitance: A0 2.86 fF, A0_N 2.83 fF, A1 3.02 fF, A1_N 2.93 fF, S 2.87 fF, S_N 2.83 fF

At FO4 of acscl_scl__buf_1 (input slew 220 ns, load 10.6 fF; each arc's slowest sensitizing state, the Liberty's unconditional group):

| arc | sense | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|
| A0 -> Z | positive_unate | 101 ns | 101 ns | 244 ns | 244 ns |
| A1 -> Z | positive_unate | 101 ns | 101 ns | 245 ns | 244 ns |
| S -> Z | non_unate | 117 ns | 117 ns | 250 ns | 249 ns |
| A0 -> Z_N | negative_unate | 101 ns | 101 ns | 244 ns | 244 ns |
| A1 -> Z_N | negative_unate | 101 ns | 101 ns | 244 ns | 245 ns |
| S -> Z_N | non_unate | 117 ns | 117 ns | 249 ns | 250 ns |

Leakage (static power): 31.4 nW

Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`. Delay plots are written to the build folder (datasheets/), not committed.
