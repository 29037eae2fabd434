# STSCL cells on their extracted netlists

Supply 0.65 V, target swing V_SW = 0.25 V, tail currents 10 nA and 50 nA, tt 25 C and ss 100 C. Bias from the library's replica-bias cell, extracted, with I_REF = I_SS into VBN and VREF = VDD - V_SW, and a decap cell on VBN/VBP.

Swing: differential output of one stage with FO4 of the library buffer, settled; floor 4 n U_T with n of the pair fitted at the corner. Delay: 50% of the differential input to the differential output's zero crossing, mean of both edges. tau = (V_SW / I_SS) C_L with C_L the output net's extracted capacitance (wiring, diffusion and the load's nwell island, which Magic's extraction includes: its area capacitance to substrate) plus the FO4 loads' input charge / V_SW from the same run; reported beside the delay, not a pass mark. Gain: largest |d(dV_out)/d(dV_in)| of a DC sweep about the crossing. Chain: 8 stages each loaded by FO3 copies; the last one must show 0.8 V_SW of the right alternation.

| cell | corner | swing mV | floor mV | delay ns | tau ns | delay/tau | C_L fF | power nW | gain | chain mV | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 241 | 149 | 166.0 | 206.9 | 0.80 | 8.28 | 6.50 | 3.82 | 241 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 239 | 196 | 168.5 | 205.4 | 0.82 | 8.22 | 6.49 | 3.23 | 238 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 244 | 149 | 38.3 | 46.5 | 0.82 | 9.30 | 32.45 | 3.47 | 244 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 238 | 196 | 38.1 | 45.8 | 0.83 | 9.17 | 32.42 | 3.15 | 238 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 239 | 149 | 160.6 | 219.8 | 0.73 | 8.79 | 6.42 | 3.74 | 239 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 235 | 196 | 166.2 | 218.2 | 0.76 | 8.73 | 6.43 | 3.11 | 234 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 239 | 149 | 38.2 | 48.7 | 0.78 | 9.73 | 31.43 | 3.28 | 238 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 231 | 196 | 38.2 | 48.0 | 0.79 | 9.61 | 31.71 | 2.94 | 230 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 239 | 149 | 160.6 | 206.9 | 0.78 | 8.27 | 6.42 | 3.74 | 239 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 235 | 196 | 166.2 | 204.8 | 0.81 | 8.19 | 6.43 | 3.11 | 234 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 239 | 149 | 38.2 | 46.0 | 0.83 | 9.21 | 31.43 | 3.28 | 238 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 231 | 196 | 38.2 | 45.2 | 0.84 | 9.05 | 31.72 | 2.94 | 230 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 237 | 149 | 171.7 | 241.4 | 0.71 | 9.66 | 6.37 | 3.67 | 236 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 229 | 196 | 179.5 | 239.3 | 0.75 | 9.57 | 6.39 | 2.98 | 228 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 232 | 149 | 41.4 | 52.5 | 0.79 | 10.49 | 30.38 | 3.07 | 231 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 222 | 196 | 41.4 | 51.8 | 0.80 | 10.37 | 31.04 | 2.71 | 220 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 237 | 149 | 177.0 | 205.9 | 0.86 | 8.23 | 6.37 | 3.67 | 236 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 229 | 196 | 184.5 | 202.8 | 0.91 | 8.11 | 6.39 | 2.98 | 228 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 232 | 149 | 42.5 | 45.3 | 0.94 | 9.06 | 30.38 | 3.07 | 231 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 222 | 196 | 42.5 | 44.3 | 0.96 | 8.85 | 31.05 | 2.71 | 219 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 237 | 149 | 162.8 | 207.1 | 0.79 | 8.28 | 6.37 | 3.67 | 237 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 232 | 196 | 170.4 | 204.4 | 0.83 | 8.17 | 6.39 | 2.98 | 231 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 233 | 149 | 39.4 | 45.6 | 0.86 | 9.11 | 30.38 | 3.08 | 233 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 225 | 196 | 39.5 | 44.7 | 0.88 | 8.94 | 31.05 | 2.72 | 224 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 237 | 149 | 162.7 | 218.5 | 0.74 | 8.74 | 6.37 | 3.67 | 237 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 232 | 196 | 170.4 | 215.9 | 0.79 | 8.64 | 6.39 | 2.98 | 231 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 233 | 149 | 39.4 | 47.9 | 0.82 | 9.57 | 30.38 | 3.08 | 233 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 225 | 196 | 39.5 | 47.1 | 0.84 | 9.41 | 31.04 | 2.72 | 224 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 238 | 149 | 164.4 | 206.9 | 0.79 | 8.28 | 6.37 | 3.67 | 238 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 234 | 196 | 172.5 | 204.6 | 0.84 | 8.18 | 6.39 | 3.00 | 233 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 233 | 149 | 39.7 | 45.5 | 0.87 | 9.11 | 30.37 | 3.08 | 233 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 227 | 196 | 39.9 | 44.8 | 0.89 | 8.96 | 31.03 | 2.74 | 226 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 237 | 149 | 165.2 | 225.1 | 0.73 | 9.00 | 6.37 | 3.61 | 237 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 230 | 196 | 173.4 | 222.3 | 0.78 | 8.89 | 6.39 | 2.90 | 229 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 232 | 149 | 39.9 | 49.2 | 0.81 | 9.84 | 30.38 | 3.05 | 232 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 223 | 196 | 40.2 | 48.4 | 0.83 | 9.67 | 31.06 | 2.66 | 221 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 239 | 149 | 165.4 | 223.8 | 0.74 | 8.95 | 6.42 | 3.75 | 239 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 235 | 196 | 171.1 | 222.1 | 0.77 | 8.88 | 6.43 | 3.12 | 234 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 239 | 149 | 39.2 | 49.5 | 0.79 | 9.89 | 31.43 | 3.29 | 239 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 231 | 196 | 39.1 | 48.8 | 0.80 | 9.76 | 31.72 | 2.95 | 230 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 237 | 149 | 313.8 | 219.6 | 1.43 | 8.78 | 6.43 | 3.67 | 236 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 231 | 196 | 326.1 | 216.6 | 1.51 | 8.66 | 6.45 | 3.00 | 228 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 233 | 149 | 72.3 | 48.6 | 1.49 | 9.71 | 31.49 | 3.23 | 232 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 225 | 196 | 73.7 | 47.6 | 1.55 | 9.52 | 31.85 | 2.90 | 221 | yes |

44 of 44 cell-corners pass.

## Converters (extracted R+C, every input vector, FO4 loads, replica bias in the loop)

CMOS-side pins must pass 10% / 90% of VDD, STSCL-side outputs 0.8 V_SW of the right sign.

| cell | corner | pass | worst margin |
|---|---|---|---|
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | yes | 0.1607 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | yes | 0.1624 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | yes | 0.1672 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | yes | 0.1806 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | yes | 0.1 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | yes | 0.1 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | yes | 0.1 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | yes | 0.1 |

## Replica bias (DC, the bias cell extracted, a library buffer biased by it)

Pass: the buffer's tail within 5% of I_REF and its swing within 10% of V_SW.

| corner | VBN V | VBP V | I_tail / I_REF | swing / V_SW | pass |
|---|---|---|---|---|---|
| ss_100C_0v65_10nA | 0.366 | 0.464 | 1.0039 | 0.957 | yes |
| ss_100C_0v65_50nA | 0.443 | 0.326 | 0.9956 | 0.952 | yes |
| tt_025C_0v65_10nA | 0.427 | 0.296 | 0.9996 | 0.966 | yes |
| tt_025C_0v65_50nA | 0.492 | 0.178 | 0.9987 | 0.978 | yes |

Made by `make` at commit 0d8f2b7.
