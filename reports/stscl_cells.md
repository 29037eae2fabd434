# STSCL cells on their extracted netlists

Supply 0.65 V, target swing V_SW = 0.35 V, tail currents 10 nA and 50 nA, tt 25 C and ss 100 C. Bias from the library's replica-bias cell, extracted, with I_REF = I_SS into VBN and VREF = VDD - V_SW, and a decap cell on VBN/VBP.

Swing: differential output of one stage with FO4 of the library buffer, settled; floor 4 n U_T with n of the pair fitted at the corner. Delay: 50% of the differential input to the differential output's zero crossing, mean of both edges. tau = (V_SW / I_SS) C_L with C_L the output net's extracted capacitance (wiring, diffusion and the load's nwell island, which Magic's extraction includes: its area capacitance to substrate) plus the FO4 loads' input charge / V_SW from the same run; reported beside the delay, not a pass mark. Gain: largest |d(dV_out)/d(dV_in)| of a DC sweep about the crossing. Chain: 8 stages each loaded by FO3 copies; the last one must show 0.8 V_SW of the right alternation.

Each gate is measured through its first input (A, A0 or A1) in its first sensitizing state (the other inputs at the lowest binary values that let it through), the same pin and state in every row and corner, so rows compare like with like: the swing, gain and chain are set by the pair, the tail and the loads, which every state shares, while the delay moves with the pin and the state (the stack above the switching pair). The Liberty files time every input in every state and hold the slowest; the delay, delay/tau and the PDP figures read from this report are the first state's, not the slowest.

| cell | corner | swing mV | floor mV | delay ns | tau ns | delay/tau | C_L fF | power nW | gain | chain mV | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 354 | 149 | 223.6 | 281.3 | 0.79 | 8.04 | 6.49 | 3.60 | 354 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 344 | 196 | 224.9 | 276.9 | 0.81 | 7.91 | 6.49 | 2.69 | 344 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 360 | 149 | 52.7 | 62.4 | 0.84 | 8.92 | 32.41 | 3.77 | 360 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 351 | 196 | 51.3 | 62.0 | 0.83 | 8.86 | 32.39 | 3.37 | 351 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 352 | 149 | 206.3 | 280.5 | 0.74 | 8.02 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 343 | 196 | 212.0 | 276.5 | 0.77 | 7.90 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 355 | 149 | 50.6 | 61.9 | 0.82 | 8.85 | 31.42 | 3.74 | 355 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 348 | 196 | 49.3 | 61.7 | 0.80 | 8.81 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 352 | 149 | 206.4 | 278.0 | 0.74 | 7.94 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 343 | 196 | 212.0 | 273.9 | 0.77 | 7.83 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 355 | 149 | 50.6 | 61.4 | 0.82 | 8.77 | 31.42 | 3.74 | 355 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 348 | 196 | 49.3 | 61.1 | 0.81 | 8.73 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 351 | 149 | 217.5 | 301.4 | 0.72 | 8.61 | 6.37 | 3.58 | 351 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 342 | 196 | 225.5 | 297.3 | 0.76 | 8.50 | 6.39 | 2.66 | 341 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 351 | 149 | 54.2 | 65.7 | 0.82 | 9.39 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 344 | 196 | 52.8 | 65.6 | 0.81 | 9.37 | 31.02 | 3.30 | 344 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 351 | 149 | 216.6 | 277.8 | 0.78 | 7.94 | 6.37 | 3.58 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 342 | 196 | 224.7 | 273.8 | 0.82 | 7.82 | 6.39 | 2.66 | 341 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 351 | 149 | 53.9 | 61.0 | 0.88 | 8.71 | 30.38 | 3.70 | 351 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 344 | 196 | 52.6 | 60.8 | 0.87 | 8.69 | 31.02 | 3.30 | 344 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 348 | 149 | 215.8 | 280.8 | 0.77 | 8.02 | 6.37 | 3.57 | 348 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 342 | 196 | 224.8 | 277.1 | 0.81 | 7.92 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 344 | 149 | 53.5 | 61.5 | 0.87 | 8.78 | 30.38 | 3.70 | 344 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 343 | 196 | 52.4 | 61.5 | 0.85 | 8.78 | 31.02 | 3.30 | 342 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 349 | 149 | 218.2 | 303.8 | 0.72 | 8.68 | 6.37 | 3.57 | 349 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 342 | 196 | 224.9 | 299.6 | 0.75 | 8.56 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 350 | 149 | 54.7 | 66.3 | 0.83 | 9.47 | 30.38 | 3.70 | 350 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 343 | 196 | 52.8 | 66.0 | 0.80 | 9.43 | 31.02 | 3.30 | 343 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 350 | 149 | 222.5 | 290.2 | 0.77 | 8.29 | 6.37 | 3.57 | 350 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 343 | 196 | 232.5 | 286.3 | 0.81 | 8.18 | 6.39 | 2.60 | 342 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 349 | 149 | 54.8 | 63.4 | 0.86 | 9.06 | 30.38 | 3.70 | 349 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 344 | 196 | 54.0 | 63.3 | 0.85 | 9.05 | 31.01 | 3.30 | 344 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 351 | 149 | 226.7 | 315.9 | 0.72 | 9.03 | 6.37 | 3.56 | 351 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 342 | 196 | 237.0 | 311.6 | 0.76 | 8.90 | 6.39 | 2.59 | 341 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 351 | 149 | 56.0 | 68.6 | 0.82 | 9.80 | 30.38 | 3.69 | 351 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 345 | 196 | 54.7 | 68.4 | 0.80 | 9.78 | 31.02 | 3.26 | 344 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 352 | 149 | 229.8 | 313.1 | 0.73 | 8.95 | 6.42 | 3.59 | 352 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 343 | 196 | 237.8 | 308.9 | 0.77 | 8.82 | 6.43 | 2.67 | 343 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 355 | 149 | 55.4 | 68.5 | 0.81 | 9.78 | 31.42 | 3.74 | 355 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 348 | 196 | 54.2 | 68.2 | 0.79 | 9.74 | 31.70 | 3.34 | 348 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 351 | 149 | 426.7 | 308.3 | 1.38 | 8.81 | 6.42 | 3.54 | 350 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 341 | 196 | 444.2 | 303.6 | 1.46 | 8.67 | 6.45 | 2.59 | 341 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 351 | 149 | 99.3 | 67.5 | 1.47 | 9.64 | 31.48 | 3.70 | 350 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 345 | 196 | 100.1 | 67.1 | 1.49 | 9.59 | 31.83 | 3.30 | 345 | yes |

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

Made by `make` at commit 88e0ad2 with uncommitted changes.
