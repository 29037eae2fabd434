# STSCL cells on their extracted netlists

Supply 0.65 V, target swing V_SW = 0.35 V, tail currents 10 nA and 50 nA, tt 25 C and ss 100 C. Bias from the library's replica-bias cell, extracted, with I_REF = I_SS into VBN and VREF = VDD - V_SW, and a decap cell on VBN/VBP.

Swing: differential output of one stage with FO4 of the library buffer, settled; floor 4 n U_T with n of the pair fitted at the corner. Step delay: the differential input a ramp of T/80 (T = 20 x (V_SW / I_SS) x 10 fF x 2), its zero crossing to the differential output's, mean of both edges. Driven delay: the same stage with FO4, its input from a library buffer (acscl_scl__buf_1, extracted) that the step drives and that drives three more buffer loads besides the stage, the buffer's output zero crossing to the stage's, mean of both edges: what a gate in a chain of FO4 gates sees. Every load and the driver is the library buffer's extracted R+C netlist (its input wiring with it). Routed delay: the driven delay again with 2.959 fF to ground on each net the buffer and the stage drive, the mean routing capacitance of the 60 STSCL nets of the routed block (block_route_c.json: Made by `make block` at commit 2e2c707). The FO4 delay figure of the specification reads the driven delay; the PDP figures read the step delay. tau = (V_SW / I_SS) C_L with C_L the output net's extracted capacitance (wiring, diffusion and the load's nwell island, which Magic's extraction includes: its area capacitance to substrate) plus the FO4 loads' input charge / V_SW from the same run; reported beside the delay, not a pass mark. Gain: largest |d(dV_out)/d(dV_in)| of a DC sweep about the crossing. Chain: 8 stages each loaded by FO3 copies; the last one must show 0.8 V_SW of the right alternation.

Each gate is measured through its first input (A, A0 or A1) in its first sensitizing state (the other inputs at the lowest binary values that let it through), the same pin and state in every row and corner, so rows compare like with like: the swing, gain and chain are set by the pair, the tail and the loads, which every state shares, while the delay moves with the pin and the state (the stack above the switching pair). The Liberty files time every input in every state and hold the slowest; the delay, delay/tau and the PDP figures read from this report are the first state's, not the slowest.

| cell | corner | swing mV | floor mV | step delay ns | driven delay ns | routed delay ns | tau ns | step delay/tau | C_L fF | power nW | gain | chain mV | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 354 | 149 | 292.2 | 446.8 | 544.1 | 380.4 | 0.77 | 10.87 | 6.49 | 3.60 | 354 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 345 | 196 | 291.8 | 421.5 | 513.3 | 373.6 | 0.78 | 10.67 | 6.49 | 2.69 | 345 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 360 | 149 | 67.4 | 133.3 | 160.6 | 82.6 | 0.82 | 11.80 | 32.41 | 3.77 | 360 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 352 | 196 | 65.4 | 102.2 | 122.8 | 81.7 | 0.80 | 11.68 | 32.39 | 3.37 | 352 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 353 | 149 | 276.6 | 434.7 | 529.4 | 379.5 | 0.73 | 10.84 | 6.42 | 3.59 | 353 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 343 | 196 | 279.8 | 420.5 | 508.7 | 373.0 | 0.75 | 10.66 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 356 | 149 | 65.7 | 133.4 | 160.8 | 81.9 | 0.80 | 11.70 | 31.42 | 3.74 | 356 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 348 | 196 | 63.6 | 102.0 | 122.5 | 81.3 | 0.78 | 11.61 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 353 | 149 | 276.6 | 435.0 | 529.8 | 376.9 | 0.73 | 10.77 | 6.42 | 3.59 | 353 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 343 | 196 | 279.8 | 420.6 | 508.8 | 370.5 | 0.76 | 10.58 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 356 | 149 | 65.7 | 133.5 | 161.0 | 81.4 | 0.81 | 11.63 | 31.42 | 3.74 | 356 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 348 | 196 | 63.6 | 102.0 | 122.5 | 80.7 | 0.79 | 11.53 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 352 | 149 | 288.1 | 447.1 | 538.2 | 400.1 | 0.72 | 11.43 | 6.37 | 3.58 | 352 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 342 | 196 | 293.1 | 444.6 | 528.3 | 393.6 | 0.74 | 11.24 | 6.39 | 2.66 | 342 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 352 | 149 | 69.5 | 138.2 | 165.8 | 85.5 | 0.81 | 12.21 | 30.38 | 3.70 | 352 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 345 | 196 | 67.1 | 106.4 | 126.8 | 85.0 | 0.79 | 12.14 | 31.02 | 3.30 | 345 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 351 | 149 | 287.1 | 445.8 | 536.8 | 376.3 | 0.76 | 10.75 | 6.37 | 3.58 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 342 | 196 | 292.2 | 444.2 | 527.8 | 370.1 | 0.79 | 10.57 | 6.39 | 2.66 | 342 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 351 | 149 | 69.3 | 137.7 | 165.2 | 80.7 | 0.86 | 11.53 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 345 | 196 | 66.9 | 106.1 | 126.5 | 80.2 | 0.83 | 11.46 | 31.02 | 3.30 | 345 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 349 | 149 | 286.1 | 442.6 | 532.6 | 379.3 | 0.75 | 10.84 | 6.37 | 3.57 | 349 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 342 | 196 | 291.8 | 443.2 | 526.5 | 373.3 | 0.78 | 10.66 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 348 | 149 | 68.9 | 135.9 | 163.0 | 81.3 | 0.85 | 11.61 | 30.38 | 3.70 | 348 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 343 | 196 | 66.7 | 105.4 | 125.6 | 80.8 | 0.82 | 11.55 | 31.02 | 3.30 | 343 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 351 | 149 | 288.7 | 450.6 | 542.2 | 402.6 | 0.72 | 11.50 | 6.37 | 3.57 | 351 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 342 | 196 | 292.3 | 445.2 | 528.6 | 395.9 | 0.74 | 11.31 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 351 | 149 | 69.7 | 140.0 | 168.0 | 86.0 | 0.81 | 12.29 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 345 | 196 | 67.1 | 106.9 | 127.4 | 85.5 | 0.78 | 12.21 | 31.02 | 3.30 | 344 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 351 | 149 | 286.9 | 454.6 | 538.3 | 397.7 | 0.72 | 11.36 | 6.37 | 3.57 | 351 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 343 | 196 | 293.6 | 463.6 | 538.9 | 391.4 | 0.75 | 11.18 | 6.39 | 2.60 | 343 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 351 | 149 | 69.0 | 138.9 | 166.0 | 85.0 | 0.81 | 12.14 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 345 | 196 | 67.1 | 107.4 | 126.9 | 84.5 | 0.79 | 12.08 | 31.01 | 3.30 | 345 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 351 | 149 | 292.4 | 452.6 | 543.8 | 383.1 | 0.76 | 10.95 | 6.37 | 3.56 | 351 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 342 | 196 | 301.7 | 462.6 | 548.3 | 376.4 | 0.80 | 10.75 | 6.39 | 2.59 | 342 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 350 | 149 | 70.1 | 138.7 | 166.1 | 82.1 | 0.85 | 11.73 | 30.38 | 3.69 | 350 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 344 | 196 | 68.2 | 108.1 | 128.6 | 81.6 | 0.84 | 11.65 | 31.02 | 3.26 | 344 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 351 | 149 | 303.1 | 472.1 | 569.4 | 410.4 | 0.74 | 11.72 | 6.40 | 3.56 | 351 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 343 | 196 | 309.7 | 464.0 | 555.9 | 403.9 | 0.77 | 11.54 | 6.41 | 2.63 | 342 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 353 | 149 | 72.0 | 145.3 | 173.5 | 87.9 | 0.82 | 12.55 | 31.00 | 3.59 | 352 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 346 | 196 | 70.0 | 113.4 | 134.9 | 87.2 | 0.80 | 12.46 | 31.30 | 3.30 | 345 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 350 | 149 | 490.5 | 634.4 | 733.2 | 393.2 | 1.25 | 11.23 | 6.42 | 3.54 | 350 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 342 | 196 | 502.9 | 608.3 | 702.5 | 386.1 | 1.30 | 11.03 | 6.45 | 2.58 | 341 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 350 | 149 | 113.4 | 183.5 | 211.3 | 84.7 | 1.34 | 12.09 | 31.48 | 3.70 | 350 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 345 | 196 | 113.3 | 145.3 | 166.2 | 83.9 | 1.35 | 11.99 | 31.83 | 3.30 | 344 | yes |

44 of 44 cell-corners pass.

## Extracted loads against schematic loads

acscl_scl__buf_1 at tt_025C_0v65_10nA, FO4, stepped as above, in one run twice: loaded by its schematic and by its extraction. Step delay 234.5 ns with schematic loads, 313.0 ns with extracted ones; the 4 loads' input wiring, C_wire = 0.581 fF per pin (the C elements on A and A_N of the buffer's extraction), predicts 4 x C_wire x V_SW / I_SS = 81.4 ns added; measured 0.96 x that (pass within 30%: yes; verdicts.stscl_load_wiring).

## Output capacitance at FO4, split

C(Z) measured small-signal on the extracted R+C netlist with its FO4 of library buffers (extracted), in a deck of its own (acscl/char/stscl_cap.py): Z held at its DC level (a free copy's, in the same state) by a voltage source that carries 1 V of AC, C = Im(Y) / omega of the current Y the circuit draws from it, at 1000 Hz, the inputs held static, in three states: the measured pin high, at the crossing (its two inputs at VDD - V_SW / 2) and low, the other inputs in the first sensitizing state. The large-signal C_L spans the swing, so each figure is the mean over it by Simpson's rule (weights 1, 4, 1): at the crossing the fanout loads have gain and their pairs' gate-drain capacitance counts with it (Miller), which the two output states alone leave out (the column "ends" is the total averaged over those two alone). VBN and VBP: ideal sources at the extracted replica-bias cell's DC outputs (solved in the same run, I_REF = I_SS, VREF = VDD - V_SW), an AC ground, as the decap holds VBP through a transient edge (with the bias cell in the loop, the load's transconductance acting through its coupling to VBP made the measured C move with frequency: acscl/char/stscl_cap.py). Each part is measured, not inferred: a copy of the circuit without it (its own edited copy of the extracted subckt), part = total - that copy: **fanout pair gates**, the four loads removed; **island junction**, the load PMOS's junction between its VPWR-side diffusion and its nwell island (the drain-tied bulk, node Z), its area and perimeter zeroed; **own pair drains**, the cell's NMOS diffusions on Z (junctions to VNB), zeroed; **wiring**, every C element Magic's extraction puts on Z's nodes, zeroed (it includes the island's area capacitance to substrate, which Magic extracts as a C element: the model library has no nwell diode). **rest**: all four taken out at once, what the device models hold besides (the overlap and intrinsic capacitances of the pair and the load). Pass: in each state the parts plus the rest within 1.0% of the total (verdicts.stscl_cap_split, SIM.cap_split_tol: a part left out moves the sum by at least its own size, and every part here is larger than that), and the total at 10 x the frequency within 1.0% of it (no slower node in the measurement). Z is held so that a copy without a part sits at the same operating point: zeroing the island junction, forward-biased by up to V_SW through the drain-bulk tie, also takes away its DC current, which at ss 100 C and 10 nA is a noticeable part of the load's; with Z left free, the parts missed the total by 2.2-3.0% there. Columns: the parts and the rest averaged over the swing; the closure is the worst state's |parts + rest - total| / total, the change at the higher frequency the worst state's; old C_L is the C_L column above.

The old C_L column (C elements on Z plus the loads' input charge / V_SW) misses the island junction, the own pair drains and the rest: together 11%-24% of the new total, 1.42-3.46 fF. The new total is 1.11-1.34 x the old C_L. Its two shared terms agree roughly: the small-signal fanout part is 0.97-1.10 x the large-signal load charge / V_SW, and the wiring part 1.00-1.00 x the C elements the old column sums (those between Z and a node other than Z's own).

| cell | corner | fanout pair gates fF | island junction fF | own pair drains fF | wiring fF | rest fF | parts + rest fF | total fF | ends fF | closure | total at 10 x f | old C_L fF | total / old C_L | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 10.869 | 0.333 | 0.277 | 0.944 | 0.853 | 13.276 | 13.276 | 9.525 | 0.00% | 0.003% | 10.87 | 1.22 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 9.886 | 0.386 | 0.330 | 0.944 | 0.914 | 12.459 | 12.459 | 9.789 | 0.00% | 0.002% | 10.67 | 1.17 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 10.757 | 0.324 | 0.271 | 0.944 | 0.823 | 13.118 | 13.118 | 9.700 | 0.00% | 0.001% | 11.80 | 1.11 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 10.836 | 0.375 | 0.324 | 0.944 | 0.862 | 13.341 | 13.341 | 9.875 | 0.00% | 0.000% | 11.68 | 1.14 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 10.866 | 0.333 | 0.257 | 0.937 | 1.204 | 13.597 | 13.597 | 9.857 | 0.00% | 0.003% | 10.84 | 1.25 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 9.914 | 0.386 | 0.308 | 0.937 | 1.296 | 12.840 | 12.840 | 10.157 | 0.00% | 0.002% | 10.66 | 1.20 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 10.685 | 0.323 | 0.250 | 0.937 | 1.161 | 13.357 | 13.357 | 10.030 | 0.00% | 0.001% | 11.70 | 1.14 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 10.809 | 0.374 | 0.301 | 0.937 | 1.223 | 13.644 | 13.644 | 10.228 | 0.00% | 0.000% | 11.61 | 1.18 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 10.839 | 0.333 | 0.276 | 0.860 | 0.865 | 13.173 | 13.173 | 9.462 | 0.00% | 0.003% | 10.77 | 1.22 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 9.847 | 0.385 | 0.330 | 0.860 | 0.937 | 12.359 | 12.359 | 9.751 | 0.00% | 0.001% | 10.58 | 1.17 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 10.606 | 0.323 | 0.270 | 0.860 | 0.828 | 12.887 | 12.887 | 9.635 | 0.00% | 0.001% | 11.63 | 1.11 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 10.672 | 0.374 | 0.323 | 0.860 | 0.871 | 13.099 | 13.099 | 9.821 | 0.00% | 0.000% | 11.53 | 1.14 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 10.864 | 0.333 | 0.533 | 1.554 | 1.551 | 14.835 | 14.835 | 11.098 | 0.00% | 0.003% | 11.43 | 1.30 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 9.942 | 0.386 | 0.638 | 1.554 | 1.670 | 14.189 | 14.189 | 11.475 | 0.00% | 0.002% | 11.24 | 1.26 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 10.628 | 0.323 | 0.520 | 1.554 | 1.496 | 14.521 | 14.521 | 11.269 | 0.00% | 0.001% | 12.21 | 1.19 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 10.794 | 0.374 | 0.624 | 1.554 | 1.579 | 14.924 | 14.924 | 11.537 | 0.00% | 0.000% | 12.14 | 1.23 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 10.806 | 0.333 | 0.276 | 0.864 | 0.872 | 13.151 | 13.151 | 9.478 | 0.00% | 0.003% | 10.75 | 1.22 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 9.805 | 0.385 | 0.330 | 0.864 | 0.951 | 12.334 | 12.334 | 9.781 | 0.00% | 0.001% | 10.57 | 1.17 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 10.462 | 0.322 | 0.270 | 0.864 | 0.830 | 12.748 | 12.748 | 9.648 | 0.00% | 0.001% | 11.53 | 1.11 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 10.488 | 0.373 | 0.322 | 0.864 | 0.875 | 12.922 | 12.922 | 9.842 | 0.00% | 0.000% | 11.46 | 1.13 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 10.836 | 0.333 | 0.257 | 0.961 | 1.212 | 13.598 | 13.598 | 9.893 | 0.00% | 0.003% | 10.84 | 1.25 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 9.873 | 0.385 | 0.308 | 0.961 | 1.310 | 12.837 | 12.837 | 10.209 | 0.00% | 0.001% | 10.66 | 1.20 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 10.544 | 0.322 | 0.250 | 0.961 | 1.163 | 13.240 | 13.240 | 10.064 | 0.00% | 0.001% | 11.61 | 1.14 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 10.642 | 0.373 | 0.300 | 0.961 | 1.227 | 13.503 | 13.503 | 10.269 | 0.00% | 0.000% | 11.55 | 1.17 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 10.837 | 0.333 | 0.257 | 1.610 | 1.211 | 14.248 | 14.248 | 10.542 | 0.00% | 0.003% | 11.50 | 1.24 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 9.878 | 0.386 | 0.308 | 1.610 | 1.310 | 13.491 | 13.491 | 10.856 | 0.00% | 0.001% | 11.31 | 1.19 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 10.548 | 0.322 | 0.250 | 1.610 | 1.163 | 13.893 | 13.893 | 10.712 | 0.00% | 0.001% | 12.29 | 1.13 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 10.658 | 0.373 | 0.300 | 1.610 | 1.227 | 14.167 | 14.167 | 10.917 | 0.00% | 0.000% | 12.21 | 1.16 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 10.836 | 0.333 | 0.257 | 1.474 | 1.224 | 14.124 | 14.124 | 10.430 | 0.00% | 0.003% | 11.36 | 1.24 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 9.875 | 0.385 | 0.308 | 1.474 | 1.336 | 13.378 | 13.378 | 10.772 | 0.00% | 0.001% | 11.18 | 1.20 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 10.544 | 0.322 | 0.250 | 1.474 | 1.170 | 13.761 | 13.761 | 10.596 | 0.00% | 0.001% | 12.14 | 1.13 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 10.646 | 0.373 | 0.300 | 1.474 | 1.239 | 14.032 | 14.032 | 10.810 | 0.00% | 0.000% | 12.08 | 1.16 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 10.852 | 0.333 | 0.553 | 1.073 | 1.736 | 14.547 | 14.547 | 11.733 | 0.00% | 0.114% | 10.95 | 1.33 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 9.912 | 0.386 | 0.660 | 1.073 | 2.410 | 14.441 | 14.441 | 12.369 | 0.00% | 0.012% | 10.75 | 1.34 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 10.592 | 0.323 | 0.540 | 1.073 | 1.587 | 14.114 | 14.114 | 11.682 | 0.00% | 0.021% | 11.73 | 1.20 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 10.737 | 0.374 | 0.646 | 1.073 | 1.778 | 14.607 | 14.607 | 12.260 | 0.00% | 0.001% | 11.65 | 1.25 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 10.793 | 0.333 | 0.212 | 1.842 | 1.525 | 14.704 | 14.704 | 11.808 | 0.00% | 0.127% | 11.72 | 1.25 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 9.891 | 0.386 | 0.254 | 1.842 | 2.322 | 14.695 | 14.695 | 12.350 | 0.00% | 0.023% | 11.54 | 1.27 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 10.388 | 0.322 | 0.206 | 1.842 | 1.432 | 14.190 | 14.190 | 11.912 | 0.00% | 0.014% | 12.55 | 1.13 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 10.525 | 0.372 | 0.248 | 1.842 | 1.598 | 14.584 | 14.584 | 12.384 | 0.00% | 0.001% | 12.46 | 1.17 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 10.901 | 0.333 | 0.492 | 1.359 | 1.407 | 14.493 | 14.493 | 10.715 | 0.00% | 0.217% | 11.23 | 1.29 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 9.944 | 0.386 | 0.590 | 1.359 | 1.556 | 13.835 | 13.835 | 11.099 | 0.00% | 0.031% | 11.03 | 1.25 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 10.673 | 0.323 | 0.479 | 1.359 | 1.360 | 14.194 | 14.194 | 10.884 | 0.00% | 0.015% | 12.09 | 1.17 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 10.927 | 0.375 | 0.577 | 1.359 | 1.446 | 14.685 | 14.685 | 11.154 | 0.00% | 0.001% | 11.99 | 1.23 | yes |

44 of 44 splits add up.

## The FO4 delay against tau (fig.delay.stscl.buf.buf_1)

The row asks acscl_scl__buf_1 at tt_025C_0v65_10nA for an FO4 delay, driven, of at most 120 ns; measured 446.8 ns. With C_L the split's total (13.28 fF: fanout pair gates 10.87, the rest of the cell and its wiring 2.41), tau = V_SW C_L / I_SS = 0.35 V x 13.28 fF / 10 nA = 464.7 ns, and the driven delay is k = 0.96 tau. At that k the row needs tau <= 124.8 ns, so V_SW C_L <= 1.25 fC (I_SS tau):

| V_SW | which | C_L the row allows fF | delay with the fanout's pair gates alone ns | delay with today's C_L ns |
|---|---|---|---|---|
| 350 mV | the unit's V_SW | 3.57 | 365.8 | 446.8 |
| 149 mV | the swing floor 4 n U_T here (no swing may be less) | 8.35 | 156.1 | 190.7 |

The least V_SW that met the yield in the unit loop (reports/sizing/unit.md, Made by `make size-unit SIZE_ARGS=--write` at commit 763eb3c.): 350 mV; below it the greatest 3-sigma margin less its error reached: 0.64 at 300 mV.

The row is not met, and cannot be with this fanout: its pair gates alone give 156.1 ns even at the swing floor.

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

Made by `make` at commit 2e2c707.
