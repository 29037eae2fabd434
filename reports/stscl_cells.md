# STSCL cells on their extracted netlists

Supply 0.65 V, target swing V_SW = 0.35 V, tail currents 10 nA and 50 nA, tt 25 C and ss 100 C. Bias from the library's replica-bias cell, extracted, with I_REF = I_SS into VBN and VREF = VDD - V_SW, and a decap cell on VBN/VBP.

Swing: differential output of one stage with FO4 of the library buffer, settled; floor 4 n U_T with n of the pair fitted at the corner. Step delay: the differential input a ramp of T/80 (T = 20 x (V_SW / I_SS) x 10 fF x 2), its zero crossing to the differential output's, mean of both edges. Driven delay: the same stage with FO4, its input from a library buffer (acscl_scl__buf_1, extracted) that the step drives and that drives three more buffer loads besides the stage, the buffer's output zero crossing to the stage's, mean of both edges: what a gate in a chain of FO4 gates sees. The FO4 delay figure of the specification reads the driven delay; the PDP figures read the step delay. tau = (V_SW / I_SS) C_L with C_L the output net's extracted capacitance (wiring, diffusion and the load's nwell island, which Magic's extraction includes: its area capacitance to substrate) plus the FO4 loads' input charge / V_SW from the same run; reported beside the delay, not a pass mark. Gain: largest |d(dV_out)/d(dV_in)| of a DC sweep about the crossing. Chain: 8 stages each loaded by FO3 copies; the last one must show 0.8 V_SW of the right alternation.

Each gate is measured through its first input (A, A0 or A1) in its first sensitizing state (the other inputs at the lowest binary values that let it through), the same pin and state in every row and corner, so rows compare like with like: the swing, gain and chain are set by the pair, the tail and the loads, which every state shares, while the delay moves with the pin and the state (the stack above the switching pair). The Liberty files time every input in every state and hold the slowest; the delay, delay/tau and the PDP figures read from this report are the first state's, not the slowest.

| cell | corner | swing mV | floor mV | step delay ns | driven delay ns | tau ns | step delay/tau | C_L fF | power nW | gain | chain mV | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 354 | 149 | 225.3 | 361.4 | 281.3 | 0.80 | 8.04 | 6.49 | 3.60 | 354 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 344 | 196 | 225.9 | 335.6 | 276.9 | 0.82 | 7.91 | 6.49 | 2.69 | 344 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 360 | 149 | 53.1 | 111.9 | 62.4 | 0.85 | 8.92 | 32.41 | 3.77 | 360 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 351 | 196 | 51.6 | 84.6 | 62.0 | 0.83 | 8.86 | 32.39 | 3.37 | 351 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 352 | 149 | 207.3 | 352.3 | 280.6 | 0.74 | 8.02 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 343 | 196 | 212.6 | 338.7 | 276.5 | 0.77 | 7.90 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 355 | 149 | 50.9 | 111.6 | 61.9 | 0.82 | 8.85 | 31.42 | 3.74 | 355 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 348 | 196 | 49.5 | 84.5 | 61.7 | 0.80 | 8.81 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 352 | 149 | 207.4 | 352.6 | 278.0 | 0.75 | 7.94 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 343 | 196 | 212.6 | 338.7 | 273.9 | 0.78 | 7.83 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 356 | 149 | 51.0 | 111.9 | 61.4 | 0.83 | 8.78 | 31.42 | 3.74 | 356 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 348 | 196 | 49.5 | 84.5 | 61.1 | 0.81 | 8.74 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 351 | 149 | 218.5 | 368.1 | 301.4 | 0.73 | 8.61 | 6.37 | 3.58 | 351 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 342 | 196 | 226.1 | 366.2 | 297.4 | 0.76 | 8.50 | 6.39 | 2.66 | 341 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 351 | 149 | 54.5 | 116.0 | 65.7 | 0.83 | 9.39 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 344 | 196 | 53.0 | 88.8 | 65.6 | 0.81 | 9.37 | 31.02 | 3.30 | 344 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 351 | 149 | 217.6 | 366.9 | 277.8 | 0.78 | 7.94 | 6.37 | 3.58 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 342 | 196 | 225.4 | 365.7 | 273.8 | 0.82 | 7.82 | 6.39 | 2.66 | 341 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 351 | 149 | 54.2 | 115.4 | 61.0 | 0.89 | 8.71 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 344 | 196 | 52.8 | 88.6 | 60.8 | 0.87 | 8.69 | 31.02 | 3.30 | 344 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 348 | 149 | 216.8 | 363.7 | 280.8 | 0.77 | 8.02 | 6.37 | 3.57 | 348 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 342 | 196 | 225.5 | 365.7 | 277.1 | 0.81 | 7.92 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 344 | 149 | 53.8 | 112.7 | 61.5 | 0.87 | 8.79 | 30.38 | 3.70 | 344 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 342 | 196 | 52.6 | 87.9 | 61.4 | 0.86 | 8.78 | 31.02 | 3.30 | 342 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 349 | 149 | 219.4 | 372.1 | 303.9 | 0.72 | 8.68 | 6.37 | 3.57 | 349 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 342 | 196 | 225.6 | 366.4 | 299.6 | 0.75 | 8.56 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 350 | 149 | 55.0 | 119.0 | 66.3 | 0.83 | 9.47 | 30.38 | 3.70 | 350 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 343 | 196 | 53.0 | 89.4 | 66.1 | 0.80 | 9.44 | 31.02 | 3.30 | 343 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 351 | 149 | 219.5 | 381.9 | 299.1 | 0.73 | 8.55 | 6.37 | 3.57 | 351 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 342 | 196 | 229.2 | 391.0 | 295.1 | 0.78 | 8.43 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 351 | 149 | 54.5 | 117.4 | 65.3 | 0.83 | 9.32 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 345 | 196 | 53.5 | 90.7 | 65.1 | 0.82 | 9.30 | 31.01 | 3.30 | 344 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 350 | 149 | 222.9 | 373.1 | 284.6 | 0.78 | 8.13 | 6.37 | 3.56 | 350 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 341 | 196 | 234.3 | 381.7 | 280.4 | 0.84 | 8.01 | 6.39 | 2.59 | 341 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 349 | 149 | 55.1 | 116.1 | 62.3 | 0.88 | 8.90 | 30.38 | 3.69 | 349 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 344 | 196 | 54.1 | 90.4 | 62.2 | 0.87 | 8.88 | 31.02 | 3.26 | 343 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 350 | 149 | 234.1 | 385.7 | 311.7 | 0.75 | 8.90 | 6.40 | 3.56 | 350 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 342 | 196 | 241.7 | 377.0 | 307.6 | 0.79 | 8.79 | 6.41 | 2.63 | 342 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 351 | 149 | 57.1 | 121.5 | 68.0 | 0.84 | 9.71 | 31.00 | 3.59 | 350 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 345 | 196 | 55.6 | 94.5 | 67.7 | 0.82 | 9.68 | 31.30 | 3.30 | 345 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 349 | 149 | 421.0 | 546.0 | 294.9 | 1.43 | 8.43 | 6.42 | 3.54 | 349 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 341 | 196 | 433.8 | 521.7 | 290.3 | 1.49 | 8.29 | 6.45 | 2.58 | 341 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 348 | 149 | 98.2 | 159.7 | 64.8 | 1.52 | 9.25 | 31.48 | 3.70 | 348 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 344 | 196 | 98.7 | 126.9 | 64.4 | 1.53 | 9.21 | 31.83 | 3.30 | 344 | yes |

44 of 44 cell-corners pass.

## Output capacitance at FO4, split

C(Z) measured small-signal on the extracted R+C netlist with its FO4 of library buffers (schematic), in a deck of its own (acscl/char/stscl_cap.py): Z held at its DC level (a free copy's, in the same state) by a voltage source that carries 1 V of AC, C = Im(Y) / omega of the current Y the circuit draws from it, at 1000 Hz, the inputs held static, in three states: the measured pin high, at the crossing (its two inputs at VDD - V_SW / 2) and low, the other inputs in the first sensitizing state. The large-signal C_L spans the swing, so each figure is the mean over it by Simpson's rule (weights 1, 4, 1): at the crossing the fanout loads have gain and their pairs' gate-drain capacitance counts with it (Miller), which the two output states alone leave out (the column "ends" is the total averaged over those two alone). VBN and VBP: ideal sources at the extracted replica-bias cell's DC outputs (solved in the same run, I_REF = I_SS, VREF = VDD - V_SW), an AC ground, as the decap holds VBP through a transient edge (with the bias cell in the loop, the load's transconductance acting through its coupling to VBP made the measured C move with frequency: acscl/char/stscl_cap.py). Each part is measured, not inferred: a copy of the circuit without it (its own edited copy of the extracted subckt), part = total - that copy: **fanout pair gates**, the four loads removed; **island junction**, the load PMOS's junction between its VPWR-side diffusion and its nwell island (the drain-tied bulk, node Z), its area and perimeter zeroed; **own pair drains**, the cell's NMOS diffusions on Z (junctions to VNB), zeroed; **wiring**, every C element Magic's extraction puts on Z's nodes, zeroed (it includes the island's area capacitance to substrate, which Magic extracts as a C element: the model library has no nwell diode). **rest**: all four taken out at once, what the device models hold besides (the overlap and intrinsic capacitances of the pair and the load). Pass: in each state the parts plus the rest within 1.0% of the total (verdicts.stscl_cap_split, SIM.cap_split_tol: a part left out moves the sum by at least its own size, and every part here is larger than that), and the total at 10 x the frequency within 1.0% of it (no slower node in the measurement). Z is held so that a copy without a part sits at the same operating point: zeroing the island junction, forward-biased by up to V_SW through the drain-bulk tie, also takes away its DC current, which at ss 100 C and 10 nA is a noticeable part of the load's; with Z left free, the parts missed the total by 2.2-3.0% there. Columns: the parts and the rest averaged over the swing; the closure is the worst state's |parts + rest - total| / total, the change at the higher frequency the worst state's; old C_L is the C_L column above.

The old C_L column (C elements on Z plus the loads' input charge / V_SW) misses the island junction, the own pair drains and the rest: together 14%-30% of the new total, 1.42-3.46 fF. The new total is 1.12-1.44 x the old C_L. Its two shared terms agree roughly: the small-signal fanout part is 0.94-1.08 x the large-signal load charge / V_SW, and the wiring part 1.00-1.00 x the C elements the old column sums (those between Z and a node other than Z's own).

| cell | corner | fanout pair gates fF | island junction fF | own pair drains fF | wiring fF | rest fF | parts + rest fF | total fF | ends fF | closure | total at 10 x f | old C_L fF | total / old C_L | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 7.633 | 0.333 | 0.277 | 0.944 | 0.853 | 10.040 | 10.040 | 7.205 | 0.00% | 0.001% | 8.04 | 1.25 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 6.953 | 0.386 | 0.330 | 0.944 | 0.914 | 9.526 | 9.526 | 7.465 | 0.00% | 0.001% | 7.91 | 1.20 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 7.700 | 0.324 | 0.271 | 0.944 | 0.823 | 10.061 | 10.061 | 7.366 | 0.00% | 0.001% | 8.92 | 1.13 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 7.743 | 0.375 | 0.324 | 0.944 | 0.862 | 10.248 | 10.248 | 7.547 | 0.00% | 0.000% | 8.86 | 1.16 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 7.631 | 0.333 | 0.257 | 0.937 | 1.204 | 10.362 | 10.362 | 7.536 | 0.00% | 0.001% | 8.02 | 1.29 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 6.972 | 0.386 | 0.308 | 0.937 | 1.296 | 9.898 | 9.898 | 7.834 | 0.00% | 0.001% | 7.90 | 1.25 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 7.644 | 0.323 | 0.250 | 0.937 | 1.161 | 10.316 | 10.316 | 7.696 | 0.00% | 0.001% | 8.85 | 1.17 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 7.721 | 0.374 | 0.301 | 0.937 | 1.223 | 10.557 | 10.557 | 7.899 | 0.00% | 0.000% | 8.81 | 1.20 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 7.612 | 0.333 | 0.276 | 0.860 | 0.865 | 9.946 | 9.946 | 7.141 | 0.00% | 0.001% | 7.94 | 1.25 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 6.925 | 0.385 | 0.330 | 0.860 | 0.937 | 9.437 | 9.437 | 7.427 | 0.00% | 0.001% | 7.83 | 1.21 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 7.584 | 0.323 | 0.270 | 0.860 | 0.828 | 9.865 | 9.865 | 7.300 | 0.00% | 0.001% | 8.78 | 1.12 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 7.620 | 0.374 | 0.323 | 0.860 | 0.871 | 10.047 | 10.047 | 7.493 | 0.00% | 0.000% | 8.74 | 1.15 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 7.629 | 0.333 | 0.533 | 1.554 | 1.551 | 11.600 | 11.600 | 8.777 | 0.00% | 0.001% | 8.61 | 1.35 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 6.991 | 0.386 | 0.638 | 1.554 | 1.670 | 11.239 | 11.239 | 9.152 | 0.00% | 0.001% | 8.50 | 1.32 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 7.598 | 0.323 | 0.520 | 1.554 | 1.496 | 11.491 | 11.491 | 8.934 | 0.00% | 0.001% | 9.39 | 1.22 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 7.708 | 0.374 | 0.624 | 1.554 | 1.579 | 11.839 | 11.839 | 9.209 | 0.00% | 0.000% | 9.37 | 1.26 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 7.590 | 0.333 | 0.276 | 0.864 | 0.872 | 9.935 | 9.935 | 7.157 | 0.00% | 0.002% | 7.94 | 1.25 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 6.895 | 0.385 | 0.330 | 0.864 | 0.951 | 9.425 | 9.425 | 7.458 | 0.00% | 0.001% | 7.82 | 1.20 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 7.471 | 0.322 | 0.270 | 0.864 | 0.830 | 9.757 | 9.757 | 7.314 | 0.00% | 0.001% | 8.71 | 1.12 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 7.481 | 0.373 | 0.322 | 0.864 | 0.875 | 9.914 | 9.914 | 7.514 | 0.00% | 0.000% | 8.69 | 1.14 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 7.610 | 0.333 | 0.257 | 0.961 | 1.212 | 10.372 | 10.372 | 7.572 | 0.00% | 0.001% | 8.02 | 1.29 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 6.944 | 0.385 | 0.308 | 0.961 | 1.310 | 9.908 | 9.908 | 7.885 | 0.00% | 0.001% | 7.92 | 1.25 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 7.534 | 0.322 | 0.250 | 0.961 | 1.163 | 10.230 | 10.230 | 7.729 | 0.00% | 0.001% | 8.79 | 1.16 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 7.597 | 0.373 | 0.300 | 0.961 | 1.227 | 10.457 | 10.457 | 7.941 | 0.00% | 0.000% | 8.78 | 1.19 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 7.611 | 0.333 | 0.257 | 1.610 | 1.211 | 11.022 | 11.022 | 8.221 | 0.00% | 0.001% | 8.68 | 1.27 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 6.947 | 0.386 | 0.308 | 1.610 | 1.310 | 10.560 | 10.560 | 8.533 | 0.00% | 0.001% | 8.56 | 1.23 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 7.537 | 0.322 | 0.250 | 1.610 | 1.163 | 10.883 | 10.883 | 8.378 | 0.00% | 0.001% | 9.47 | 1.15 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 7.608 | 0.373 | 0.300 | 1.610 | 1.227 | 11.118 | 11.118 | 8.589 | 0.00% | 0.000% | 9.44 | 1.18 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 7.610 | 0.333 | 0.257 | 1.474 | 1.224 | 10.898 | 10.898 | 8.110 | 0.00% | 0.001% | 8.55 | 1.28 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 6.945 | 0.385 | 0.308 | 1.474 | 1.336 | 10.448 | 10.448 | 8.449 | 0.00% | 0.001% | 8.43 | 1.24 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 7.534 | 0.322 | 0.250 | 1.474 | 1.170 | 10.751 | 10.751 | 8.261 | 0.00% | 0.001% | 9.32 | 1.15 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 7.599 | 0.373 | 0.300 | 1.474 | 1.239 | 10.986 | 10.986 | 8.482 | 0.00% | 0.000% | 9.30 | 1.18 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 7.621 | 0.333 | 0.553 | 1.073 | 1.736 | 11.316 | 11.316 | 9.413 | 0.00% | 0.150% | 8.13 | 1.39 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 6.970 | 0.386 | 0.660 | 1.073 | 2.410 | 11.499 | 11.499 | 10.046 | 0.00% | 0.016% | 8.01 | 1.44 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 7.571 | 0.323 | 0.540 | 1.073 | 1.587 | 11.093 | 11.093 | 9.348 | 0.00% | 0.025% | 8.90 | 1.25 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 7.667 | 0.374 | 0.646 | 1.073 | 1.778 | 11.537 | 11.537 | 9.932 | 0.00% | 0.001% | 8.88 | 1.30 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 7.579 | 0.333 | 0.212 | 1.842 | 1.525 | 11.491 | 11.491 | 9.487 | 0.00% | 0.166% | 8.90 | 1.29 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 6.956 | 0.386 | 0.254 | 1.842 | 2.322 | 11.760 | 11.760 | 10.027 | 0.00% | 0.030% | 8.79 | 1.34 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 7.409 | 0.322 | 0.206 | 1.842 | 1.432 | 11.211 | 11.211 | 9.578 | 0.00% | 0.016% | 9.71 | 1.15 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 7.503 | 0.372 | 0.248 | 1.842 | 1.598 | 11.563 | 11.563 | 10.056 | 0.00% | 0.001% | 9.68 | 1.20 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 7.657 | 0.333 | 0.492 | 1.359 | 1.407 | 11.249 | 11.249 | 8.394 | 0.00% | 0.283% | 8.43 | 1.33 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 6.996 | 0.386 | 0.590 | 1.359 | 1.556 | 10.887 | 10.887 | 8.776 | 0.00% | 0.041% | 8.29 | 1.31 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 7.634 | 0.323 | 0.479 | 1.359 | 1.360 | 11.155 | 11.155 | 8.550 | 0.00% | 0.019% | 9.25 | 1.21 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 7.813 | 0.375 | 0.577 | 1.359 | 1.446 | 11.571 | 11.571 | 8.826 | 0.00% | 0.001% | 9.21 | 1.26 | yes |

44 of 44 splits add up.

## The FO4 delay against tau (fig.delay.stscl.buf.buf_1)

The row asks acscl_scl__buf_1 at tt_025C_0v65_10nA for an FO4 delay, driven, of at most 120 ns; measured 361.4 ns. With C_L the split's total (10.04 fF: fanout pair gates 7.63, the rest of the cell and its wiring 2.41), tau = V_SW C_L / I_SS = 0.35 V x 10.04 fF / 10 nA = 351.4 ns, and the driven delay is k = 1.03 tau. At that k the row needs tau <= 116.7 ns, so V_SW C_L <= 1.17 fC (I_SS tau):

| V_SW | which | C_L the row allows fF | delay with the fanout's pair gates alone ns | delay with today's C_L ns |
|---|---|---|---|---|
| 350 mV | the unit's V_SW | 3.33 | 274.8 | 361.4 |
| 149 mV | the swing floor 4 n U_T here (no swing may be less) | 7.81 | 117.3 | 154.3 |

The least V_SW that met the yield in the unit loop (reports/sizing/unit.md, Made by `make size-unit SIZE_ARGS=--write` at commit 763eb3c.): 350 mV; below it the greatest 3-sigma margin less its error reached: 0.64 at 300 mV.

The row is not met: the fanout's pair gates alone give 274.8 ns at the least V_SW that yields, and 117.3 ns only at the swing floor, where no unit of the loop yields; the figure asks for a smaller fanout capacitance (a smaller pair, which the pair loop trades against its offset) or a larger I_SS.

## Converters (extracted R+C, every input vector, FO4 loads, replica bias in the loop)

CMOS-side pins must pass 10% / 90% of VDD, STSCL-side outputs 0.8 V_SW of the right sign.

| cell | corner | pass | worst margin |
|---|---|---|---|
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | yes | 0.1849 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | yes | 0.2046 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | yes | 0.2103 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | yes | 0.2283 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | yes | 0.1 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | yes | 0.1 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | yes | 0.1 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | yes | 0.1 |

## Replica bias (DC, the bias cell extracted, a library buffer biased by it)

Pass: the buffer's tail within 5% of I_REF and its swing within 10% of V_SW.

| corner | VBN V | VBP V | I_tail / I_REF | swing / V_SW | pass |
|---|---|---|---|---|---|
| ss_100C_0v65_10nA | 0.353 | 0.545 | 0.9921 | 0.979 | yes |
| ss_100C_0v65_50nA | 0.430 | 0.389 | 0.9933 | 1.001 | yes |
| tt_025C_0v65_10nA | 0.417 | 0.357 | 0.9990 | 1.010 | yes |
| tt_025C_0v65_50nA | 0.481 | 0.238 | 0.9976 | 1.028 | yes |

Made by `make` at commit 2e6367d.
