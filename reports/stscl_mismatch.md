# STSCL cells under device mismatch

Monte Carlo on the extracted R+C netlists with the kit's mismatch sections (`tt_mm`, `ss_mm` of sky130.lib.spice, MC_MM_SWITCH = 1: each device instance draws its own threshold shift), 200 samples per cell, corner and mode, 10 per ngspice run, each run with its own `.option seed` derived from seed 1 and the run's cell, corner, mode and index. Supply 0.65 V, target swing 250 mV, at every STSCL corner.

Bias. A row has one replica-bias cell; its VBN and VBP reach only gates, so it draws no DC current from the cells and a cell's DC state is that of the cell with ideal sources at the bias cell's outputs. 200 copies of the extracted bias cell, mismatched, fed I_REF = I_SS and VREF = VDD - V_SW, are solved in operating-point runs of 25; sample k of every cell takes the VBN and VBP of bias copy k (the loop and delay columns). The ideal columns hold VBN and VBP at the nominal bias cell's values. The transient of the delay runs also has ideal sources at the sample's VBN and VBP: the kick of one cell's switching back onto its row's bias is not in it.

Swing: the differential output with the measured input (the first pair, the other inputs at values that let it through) at +V_SW (state hi) and -V_SW (state lo), DC. Offset: the input at which the output crosses zero, gain: the largest |dV_out/dV_in|, both from a DC sweep of 50 steps across +-V_SW. FO4 delay: four library buffers as the load, the mean of both edges, input zero crossing to output zero crossing. Floor: 4 n U_T with n of the buffer's pair fitted at the corner (as reports/stscl_cells). Groups: mismatch on one group of the cell's devices at a time (the others given mult = 1e+12, which the kit's models use only to scale mismatch), ideal bias: load = gate on VBP, tail = gate on VBN, pair = every other device (the input pairs; a converter's inverter and mirror).

## The yield figure: mean - 3 sigma of the swing, replica bias in the loop

The specification asks for mean - 3 sigma of the swing, in each output state, above 4 n U_T at every corner, for every STSCL logic cell. Swing columns: mean / sigma, mV.

| cell | corner | swing hi | swing lo | least mV | mean - 3 sigma mV | floor mV | ratio | below floor % | below 0.8 V_SW % | offset sigma mV | gain least | FO4 delay mean / sigma ns | met |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 241 / 50 | 239 / 55 | 100 | 74 | 149 | 0.50 | 7.5 | 32.0 | 17.1 | 1.33 | 168.0 / 32.5 | NO |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 238 / 46 | 232 / 45 | 71 | 96 | 196 | 0.49 | 33.5 | 35.5 | 19.9 | 0.81 | 169.1 / 29.0 | NO |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 240 / 54 | 245 / 54 | 81 | 77 | 149 | 0.52 | 7.0 | 34.0 | 17.5 | 1.04 | 37.3 / 7.6 | NO |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 244 / 50 | 240 / 52 | 77 | 85 | 196 | 0.43 | 27.5 | 30.5 | 17.6 | 0.94 | 38.3 / 7.7 | NO |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 238 / 48 | 237 / 49 | 107 | 91 | 149 | 0.61 | 4.5 | 35.5 | 16.5 | 1.27 | 160.8 / 31.7 | NO |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 236 / 46 | 232 / 46 | 75 | 92 | 196 | 0.47 | 30.0 | 32.5 | 17.4 | 1.30 | 164.9 / 33.9 | NO |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 230 / 51 | 237 / 51 | 86 | 77 | 149 | 0.51 | 8.0 | 42.0 | 18.8 | 1.01 | 37.2 / 8.2 | NO |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 228 / 53 | 236 / 53 | 64 | 68 | 196 | 0.35 | 36.0 | 36.5 | 16.4 | 0.57 | 38.1 / 7.6 | NO |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 245 / 50 | 237 / 52 | 67 | 82 | 149 | 0.55 | 5.0 | 32.0 | 16.4 | 0.91 | 159.1 / 33.4 | NO |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 234 / 48 | 230 / 45 | 91 | 91 | 196 | 0.46 | 30.5 | 34.0 | 18.2 | 0.98 | 165.4 / 32.7 | NO |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 233 / 55 | 237 / 52 | 65 | 68 | 149 | 0.46 | 9.0 | 39.0 | 17.1 | 1.05 | 37.5 / 7.6 | NO |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 236 / 52 | 231 / 56 | 74 | 64 | 196 | 0.32 | 37.5 | 41.0 | 19.0 | 0.71 | 38.6 / 8.4 | NO |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 240 / 53 | 242 / 51 | 91 | 81 | 149 | 0.54 | 7.5 | 33.5 | 16.8 | 1.06 | 172.5 / 37.4 | NO |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 226 / 48 | 229 / 50 | 76 | 80 | 196 | 0.41 | 38.5 | 41.5 | 20.6 | 1.08 | 181.0 / 35.9 | NO |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 229 / 56 | 228 / 49 | 82 | 61 | 149 | 0.41 | 11.0 | 42.0 | 17.1 | 0.55 | 41.1 / 9.0 | NO |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 226 / 55 | 230 / 55 | 69 | 60 | 196 | 0.31 | 41.5 | 46.5 | 19.7 | 0.52 | 42.1 / 8.1 | NO |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 243 / 48 | 236 / 54 | 50 | 74 | 149 | 0.50 | 9.0 | 33.0 | 17.7 | 1.48 | 179.5 / 40.6 | NO |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 232 / 46 | 229 / 41 | 101 | 93 | 196 | 0.47 | 33.0 | 37.5 | 16.8 | 1.47 | 184.9 / 36.3 | NO |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 232 / 54 | 226 / 52 | 79 | 69 | 149 | 0.46 | 11.0 | 41.5 | 18.7 | 0.87 | 42.3 / 9.0 | NO |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 230 / 55 | 225 / 53 | 53 | 66 | 196 | 0.33 | 41.0 | 43.5 | 19.1 | 0.88 | 42.8 / 8.7 | NO |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 237 / 50 | 236 / 51 | 68 | 82 | 149 | 0.55 | 8.0 | 36.5 | 16.1 | 1.44 | 165.5 / 33.7 | NO |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 232 / 45 | 227 / 44 | 107 | 96 | 196 | 0.49 | 37.0 | 39.5 | 19.5 | 1.12 | 169.4 / 31.8 | NO |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 228 / 52 | 226 / 56 | 58 | 57 | 149 | 0.38 | 12.5 | 44.5 | 15.7 | 0.92 | 38.7 / 7.9 | NO |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 228 / 52 | 225 / 52 | 68 | 69 | 196 | 0.35 | 41.0 | 43.5 | 18.1 | 0.73 | 40.0 / 7.8 | NO |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 237 / 54 | 240 / 54 | 53 | 76 | 149 | 0.51 | 10.5 | 35.5 | 18.4 | 0.83 | 164.7 / 34.1 | NO |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 230 / 43 | 231 / 45 | 105 | 97 | 196 | 0.50 | 34.5 | 37.5 | 18.8 | 1.12 | 170.8 / 32.5 | NO |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 232 / 49 | 235 / 49 | 64 | 86 | 149 | 0.57 | 8.0 | 36.5 | 17.8 | 0.70 | 39.2 / 7.7 | NO |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 224 / 54 | 230 / 55 | 63 | 62 | 196 | 0.32 | 41.0 | 44.5 | 18.1 | 0.88 | 40.1 / 8.9 | NO |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 240 / 50 | 243 / 51 | 71 | 89 | 149 | 0.60 | 7.0 | 31.0 | 18.7 | 1.51 | 166.7 / 34.7 | NO |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 229 / 47 | 232 / 45 | 86 | 87 | 196 | 0.45 | 34.5 | 36.5 | 18.1 | 1.35 | 174.7 / 35.4 | NO |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 230 / 55 | 229 / 56 | 52 | 63 | 149 | 0.42 | 14.5 | 42.5 | 18.1 | 0.82 | 39.9 / 7.9 | NO |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 224 / 53 | 227 / 52 | 88 | 66 | 196 | 0.34 | 39.0 | 43.0 | 18.4 | 0.73 | 40.1 / 8.0 | NO |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 235 / 50 | 239 / 51 | 86 | 85 | 149 | 0.57 | 8.0 | 31.5 | 16.8 | 1.27 | 166.8 / 36.9 | NO |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 229 / 44 | 231 / 46 | 86 | 94 | 196 | 0.48 | 35.5 | 38.5 | 19.7 | 1.19 | 175.6 / 31.3 | NO |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 231 / 51 | 229 / 52 | 81 | 72 | 149 | 0.48 | 8.0 | 43.5 | 17.6 | 0.83 | 39.3 / 9.0 | NO |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 224 / 54 | 231 / 54 | 56 | 62 | 196 | 0.32 | 42.5 | 43.5 | 20.0 | 0.84 | 40.5 / 8.1 | NO |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 245 / 53 | 242 / 51 | 101 | 86 | 149 | 0.58 | 8.5 | 30.5 | 16.1 | 1.54 | 165.9 / 36.9 | NO |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 230 / 46 | 231 / 50 | 73 | 81 | 196 | 0.41 | 37.0 | 39.5 | 18.7 | 1.30 | 170.6 / 35.6 | NO |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 237 / 57 | 236 / 58 | 46 | 63 | 149 | 0.42 | 13.0 | 38.5 | 18.4 | 0.70 | 38.5 / 8.1 | NO |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 233 / 51 | 237 / 55 | 87 | 74 | 196 | 0.38 | 33.0 | 37.0 | 18.1 | 0.81 | 39.2 / 8.3 | NO |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 240 / 49 | 240 / 50 | 103 | 89 | 149 | 0.60 | 9.0 | 34.5 | 17.4 | 1.56 | 312.9 / 47.8 | NO |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 226 / 47 | 230 / 47 | 73 | 86 | 196 | 0.44 | 33.5 | 38.5 | 18.1 | 1.29 | 329.5 / 47.7 | NO |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 226 / 55 | 234 / 55 | 63 | 61 | 149 | 0.41 | 12.0 | 43.0 | 16.5 | 0.87 | 71.0 / 10.4 | NO |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 226 / 48 | 231 / 49 | 110 | 83 | 196 | 0.42 | 36.5 | 37.0 | 18.3 | 0.91 | 73.6 / 10.6 | NO |

0 of 44 cell-corners meet the figure.

## The cell alone: ideal VBN and VBP at their nominal values

| cell | corner | swing hi | swing lo | mean - 3 sigma mV | ratio | below floor % | below 0.8 V_SW % | offset sigma mV | gain least |
|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 241 / 33 | 243 / 37 | 131 | 0.88 | 0.5 | 21.0 | 14.7 | 2.75 |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 239 / 31 | 238 / 34 | 135 | 0.69 | 22.0 | 24.5 | 18.3 | 2.07 |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 240 / 36 | 245 / 39 | 129 | 0.87 | 1.0 | 21.5 | 17.0 | 1.92 |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 240 / 36 | 239 / 35 | 131 | 0.67 | 22.5 | 25.0 | 16.6 | 1.20 |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 233 / 36 | 242 / 36 | 126 | 0.84 | 2.0 | 27.5 | 17.2 | 2.70 |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 232 / 32 | 235 / 31 | 135 | 0.69 | 18.5 | 25.0 | 19.5 | 1.79 |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 236 / 38 | 236 / 40 | 116 | 0.78 | 4.0 | 28.0 | 17.8 | 1.35 |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 232 / 35 | 231 / 38 | 117 | 0.60 | 30.5 | 37.0 | 18.0 | 1.49 |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 245 / 36 | 241 / 36 | 134 | 0.90 | 1.0 | 21.0 | 17.3 | 2.90 |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 236 / 30 | 227 / 33 | 129 | 0.66 | 22.5 | 27.5 | 18.8 | 2.10 |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 240 / 35 | 244 / 36 | 135 | 0.90 | 0.0 | 21.0 | 17.2 | 1.70 |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 234 / 37 | 237 / 38 | 122 | 0.63 | 25.5 | 28.0 | 18.9 | 1.29 |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 238 / 37 | 238 / 36 | 128 | 0.86 | 1.0 | 28.5 | 16.4 | 2.19 |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 228 / 33 | 236 / 34 | 130 | 0.66 | 28.0 | 33.5 | 20.2 | 1.61 |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 233 / 36 | 233 / 37 | 123 | 0.83 | 1.0 | 31.5 | 17.5 | 1.42 |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 217 / 35 | 229 / 35 | 110 | 0.56 | 41.0 | 45.5 | 18.3 | 1.50 |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 239 / 37 | 238 / 36 | 129 | 0.86 | 2.0 | 25.5 | 17.9 | 2.36 |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 234 / 34 | 230 / 32 | 131 | 0.67 | 24.5 | 28.0 | 20.2 | 1.73 |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 235 / 38 | 230 / 36 | 121 | 0.81 | 0.5 | 36.0 | 18.2 | 1.49 |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 227 / 35 | 221 / 38 | 106 | 0.54 | 37.5 | 42.5 | 17.9 | 1.18 |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 231 / 36 | 235 / 35 | 124 | 0.83 | 2.0 | 29.0 | 17.3 | 2.01 |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 232 / 32 | 232 / 32 | 137 | 0.70 | 23.5 | 27.5 | 18.3 | 2.11 |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 233 / 38 | 231 / 40 | 112 | 0.75 | 4.0 | 32.5 | 16.9 | 1.16 |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 227 / 37 | 232 / 33 | 117 | 0.60 | 25.0 | 30.5 | 18.1 | 1.18 |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 240 / 35 | 236 / 38 | 123 | 0.82 | 2.5 | 25.0 | 16.5 | 1.88 |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 227 / 33 | 234 / 34 | 127 | 0.65 | 28.5 | 35.0 | 21.5 | 2.04 |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 231 / 36 | 235 / 35 | 121 | 0.81 | 3.5 | 33.0 | 17.2 | 1.52 |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 225 / 35 | 227 / 34 | 119 | 0.61 | 36.5 | 40.0 | 18.2 | 1.29 |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 237 / 35 | 233 / 35 | 128 | 0.86 | 1.5 | 26.0 | 15.7 | 2.02 |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 234 / 33 | 231 / 31 | 135 | 0.69 | 25.0 | 26.5 | 19.0 | 1.99 |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 230 / 37 | 235 / 40 | 114 | 0.76 | 2.5 | 38.0 | 17.3 | 1.51 |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 230 / 34 | 230 / 35 | 125 | 0.64 | 33.0 | 38.5 | 19.5 | 1.39 |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 237 / 36 | 234 / 40 | 115 | 0.77 | 3.0 | 30.0 | 16.9 | 2.06 |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 232 / 32 | 234 / 32 | 136 | 0.69 | 19.5 | 25.5 | 19.5 | 2.10 |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 232 / 38 | 232 / 36 | 119 | 0.79 | 1.5 | 35.5 | 16.8 | 1.27 |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 221 / 35 | 227 / 33 | 115 | 0.59 | 36.0 | 43.0 | 19.3 | 1.25 |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 236 / 35 | 238 / 36 | 130 | 0.87 | 1.5 | 25.5 | 16.5 | 2.32 |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 236 / 32 | 235 / 34 | 134 | 0.69 | 24.0 | 28.5 | 20.1 | 2.11 |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 236 / 35 | 241 / 41 | 119 | 0.79 | 2.5 | 28.0 | 17.6 | 1.50 |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 233 / 35 | 235 / 35 | 128 | 0.66 | 24.5 | 28.0 | 17.5 | 1.50 |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 240 / 36 | 243 / 37 | 131 | 0.88 | 0.5 | 27.0 | 18.2 | 2.89 |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 227 / 32 | 232 / 33 | 130 | 0.66 | 30.0 | 35.0 | 20.2 | 1.94 |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 229 / 39 | 237 / 39 | 113 | 0.75 | 4.5 | 30.0 | 17.5 | 1.44 |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 222 / 38 | 234 / 33 | 109 | 0.56 | 34.0 | 37.0 | 18.3 | 1.40 |

## The row's shift: one bias cell's spread

VBN and VBP of the mismatched bias copies (mean / sigma, mV, beside the nominal), and the swing of each cell with only the bias cell mismatched: a shift every cell of the row shares, apart from the per-cell spread above. Swing sigma over the cells: least .. greatest.

| corner | VBN nominal | VBN | VBP nominal | VBP | swing sigma hi mV | swing sigma lo mV |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 426.9 | 427.1 / 3.1 | 295.7 | 296.4 / 19.4 | 36.0 .. 36.2 | 36.0 .. 36.2 |
| ss_100C_0v65_10nA | 365.7 | 365.4 / 3.4 | 463.5 | 464.3 / 20.0 | 33.6 .. 34.2 | 33.6 .. 34.2 |
| tt_025C_0v65_50nA | 491.9 | 491.9 / 3.2 | 178.3 | 176.6 / 19.3 | 38.8 .. 39.1 | 38.8 .. 39.1 |
| ss_100C_0v65_50nA | 442.9 | 442.8 / 3.2 | 325.6 | 327.0 / 20.8 | 39.4 .. 40.1 | 39.4 .. 40.1 |

## Where the swing's variance comes from

Each group's variance (mean of both states' sigma squared; tocmos: the input offset's) over the sum of the three; the last column is that sum over the variance with all of the cell's devices varying.

| cell | corner | load % | tail % | pair % | parts / whole |
|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 88 | 12 | 0 | 0.95 |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 0.92 |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 0.96 |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 89 | 11 | 0 | 0.93 |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 88 | 12 | 0 | 1.01 |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 1.16 |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 92 | 7 | 0 | 0.97 |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 91 | 9 | 0 | 0.97 |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 1.11 |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 88 | 12 | 0 | 0.99 |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 1.16 |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 90 | 10 | 0 | 0.91 |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 86 | 14 | 0 | 0.92 |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 87 | 13 | 0 | 0.84 |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 91 | 9 | 0 | 0.97 |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 91 | 9 | 0 | 1.00 |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 88 | 12 | 0 | 0.95 |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 91 | 9 | 0 | 0.87 |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 92 | 7 | 0 | 1.03 |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.02 |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 89 | 11 | 0 | 1.00 |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 91 | 9 | 0 | 1.08 |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 0.90 |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 91 | 8 | 0 | 0.98 |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 87 | 13 | 0 | 0.91 |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 0.90 |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 1.02 |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 90 | 10 | 0 | 1.07 |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 88 | 12 | 0 | 1.09 |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 89 | 10 | 0 | 0.95 |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 0.90 |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 91 | 8 | 0 | 1.08 |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 90 | 10 | 0 | 0.97 |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 0.95 |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 1.08 |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 90 | 10 | 0 | 1.02 |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 89 | 11 | 0 | 0.96 |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 1.01 |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 0.87 |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 90 | 10 | 0 | 1.08 |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 88 | 12 | 0 | 0.96 |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 91 | 9 | 0 | 1.02 |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 0.91 |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.13 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | 87 | 13 | 0 | 0.94 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 1.03 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | 92 | 8 | 0 | 1.13 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | 91 | 8 | 0 | 0.90 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | 0 | 1 | 99 | 1.20 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | 0 | 0 | 100 | 0.94 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | 0 | 0 | 100 | 0.95 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | 0 | 0 | 100 | 1.03 |

## Converters

fromcmos: swing as the gates' (its input A swept 0 .. VDD; 'offset' is A's threshold, mean / sigma). tocmos: its output X at both ends of the input sweep (mean / sigma, mV) and the fraction of samples whose X misses 90% / 10% of VDD; offset of the differential input.

| cell | corner | mode | swing hi / X hi | swing lo / X lo | below floor % | below 0.8 V_SW % / X missed % | offset mV | gain least | FO4 delay ns |
|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | loop | 242 / 50 | 246 / 54 | 6.5 | 28.0 | 406.5 / 33.2 | 3.35 | 206.0 / 35.8 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | ideal | 241 / 38 | 240 / 36 | 2.0 | 24.5 | 403.6 / 32.4 | 5.13 | - |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | loop | 238 / 45 | 239 / 49 | 29.5 | 33.5 | 435.6 / 30.4 | 6.29 | 198.2 / 31.9 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | ideal | 237 / 31 | 237 / 32 | 22.0 | 24.5 | 441.2 / 34.5 | 9.82 | - |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | loop | 241 / 58 | 238 / 57 | 11.0 | 34.5 | 402.0 / 34.2 | 2.75 | 50.6 / 7.6 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | ideal | 248 / 38 | 241 / 35 | 1.5 | 23.5 | 407.2 / 35.5 | 4.90 | - |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | loop | 246 / 52 | 241 / 53 | 30.5 | 33.0 | 439.4 / 32.3 | 4.55 | 47.2 / 7.9 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | ideal | 238 / 38 | 240 / 38 | 25.0 | 28.0 | 447.6 / 33.4 | 6.84 | - |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -10.1 / 16.8 | 32.26 | 199.5 / 39.9 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -9.5 / 16.3 | 32.27 | - |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -2.3 / 17.6 | 31.77 | 166.9 / 32.0 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -1.6 / 19.7 | 31.63 | - |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -14.4 / 19.3 | 32.25 | 63.4 / 13.0 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -18.0 / 18.1 | 32.26 | - |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -9.0 / 17.5 | 31.83 | 53.1 / 13.0 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -9.5 / 19.3 | 32.07 | - |

## Draws

40 identical nfet_01v8 (1 x 1 um, diode-connected at 1 nA) in one run of each corner's mismatch section, run twice with its seed.

| corner | distinct V_GS | V_GS sigma mV | same draws when rerun |
|---|---|---|---|
| tt_025C_0v65_10nA | 40 of 40 | 4.67 | yes |
| ss_100C_0v65_10nA | 40 of 40 | 3.86 | yes |
| tt_025C_0v65_50nA | 40 of 40 | 5.20 | yes |
| ss_100C_0v65_50nA | 40 of 40 | 4.38 | yes |

## Sampling error and time

With n samples a mean carries a standard error of sigma / sqrt(n) and a sigma one of about sigma / sqrt(2 (n - 1)); at n = 200 the mean - 3 sigma figure is known to about sqrt(1 + 3^2 / 2) sigma / sqrt(n) = 0.17 sigma. The landing check reruns a short form with other seeds and holds it to this report within 3 standard errors.

This run: 21.1 min on 8 worker(s) (one ngspice, one thread, per worker), 167.5 min of ngspice runs in all. Made by `make mismatch` at commit 0d8f2b7.

![mean - 3 sigma over the floor](stscl_mismatch.png)
