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
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 350 | 149 | 223.5 | 385.9 | 290.2 | 0.77 | 8.29 | 6.37 | 3.57 | 350 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 343 | 196 | 233.2 | 399.2 | 286.3 | 0.81 | 8.18 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 349 | 149 | 55.0 | 116.2 | 63.4 | 0.87 | 9.06 | 30.38 | 3.70 | 349 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 344 | 196 | 54.2 | 91.1 | 63.3 | 0.86 | 9.05 | 31.01 | 3.30 | 344 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 351 | 149 | 227.9 | 379.0 | 315.9 | 0.72 | 9.03 | 6.37 | 3.56 | 351 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 342 | 196 | 237.7 | 386.3 | 311.6 | 0.76 | 8.90 | 6.39 | 2.59 | 341 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 351 | 149 | 56.3 | 118.2 | 68.6 | 0.82 | 9.80 | 30.38 | 3.69 | 351 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 345 | 196 | 54.9 | 91.3 | 68.4 | 0.80 | 9.78 | 31.02 | 3.26 | 345 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 352 | 149 | 231.2 | 376.1 | 313.1 | 0.74 | 8.95 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 343 | 196 | 238.6 | 366.4 | 308.9 | 0.77 | 8.82 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 355 | 149 | 55.8 | 118.0 | 68.5 | 0.81 | 9.78 | 31.42 | 3.74 | 355 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 348 | 196 | 54.4 | 89.7 | 68.2 | 0.80 | 9.74 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 351 | 149 | 434.1 | 557.3 | 308.3 | 1.41 | 8.81 | 6.42 | 3.54 | 350 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 342 | 196 | 448.8 | 534.6 | 303.6 | 1.48 | 8.67 | 6.45 | 2.59 | 341 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 351 | 149 | 101.2 | 162.6 | 67.5 | 1.50 | 9.64 | 31.48 | 3.70 | 351 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 345 | 196 | 101.7 | 129.4 | 67.1 | 1.51 | 9.59 | 31.83 | 3.30 | 345 | yes |

44 of 44 cell-corners pass.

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

Made by `make stscl-report` at commit 7bfa423 with uncommitted changes.
