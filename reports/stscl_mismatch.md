# STSCL cells under device mismatch

Monte Carlo on the extracted R+C netlists with the kit's mismatch sections (`tt_mm`, `ss_mm` of sky130.lib.spice, MC_MM_SWITCH = 1: each device instance draws its own threshold shift), 200 samples per cell, corner and mode, 10 per ngspice run, each run with its own `.option seed` derived from seed 1 and the run's cell, corner, mode and index. Supply 0.65 V, target swing 350 mV, at every STSCL corner.

Bias. A row has one replica-bias cell; its VBN and VBP reach only gates, so it draws no DC current from the cells and a cell's DC state is that of the cell with ideal sources at the bias cell's outputs. 200 copies of the extracted bias cell, mismatched, fed I_REF = I_SS and VREF = VDD - V_SW, are solved in operating-point runs of 25; sample k of every cell takes the VBN and VBP of bias copy k (the loop and delay columns). The ideal columns hold VBN and VBP at the nominal bias cell's values. The transient of the delay runs also has ideal sources at the sample's VBN and VBP: the kick of one cell's switching back onto its row's bias is not in it.

Swing: the differential output with the measured input (the first pair, the other inputs at values that let it through) at +V_SW (state hi) and -V_SW (state lo), DC. Offset: the input at which the output crosses zero, gain: the largest |dV_out/dV_in|, both from a DC sweep of 50 steps across +-V_SW. FO4 delay: four library buffers as the load, the mean of both edges, input zero crossing to output zero crossing. Floor: 4 n U_T with n of the buffer's pair fitted at the corner (as reports/stscl_cells). Groups: mismatch on one group of the cell's devices at a time (the others given mult = 1e+12, which the kit's models use only to scale mismatch), ideal bias: load = gate on VBP, tail = gate on VBN, pair = every other device (the input pairs; a converter's inverter and mirror).

## The yield figure: mean - 3 sigma of the swing, replica bias in the loop

The specification asks for mean - 3 sigma of the swing, in each output state, above 4 n U_T at every corner, for every STSCL logic cell. Swing columns: mean / sigma, mV. Below floor: the samples whose worse state is below the floor, and the one-sided 95% upper bound (Clopper-Pearson) on that fraction; a swing skewed towards low values makes mean - 3 sigma read better than the samples, and this column is what the samples say.

| cell | corner | swing hi | swing lo | least mV | mean - 3 sigma mV | floor mV | ratio | below floor: samples (95% upper bound %) | below 0.8 V_SW % | offset sigma mV | gain least | FO4 delay mean / sigma ns | met |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 353 / 45 | 355 / 45 | 218 | 218 | 149 | 1.46 | 0 of 200 (1.5) | 7.5 | 17.0 | 3.32 | 222.2 / 28.9 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 339 / 23 | 342 / 23 | 260 | 269 | 196 | 1.37 | 0 of 200 (1.5) | 3.0 | 18.3 | 2.35 | 216.5 / 19.7 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 363 / 47 | 359 / 49 | 241 | 213 | 149 | 1.42 | 0 of 200 (1.5) | 7.5 | 17.0 | 1.66 | 51.4 / 6.0 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 351 / 40 | 354 / 37 | 227 | 230 | 196 | 1.18 | 0 of 200 (1.5) | 7.5 | 17.5 | 2.30 | 50.3 / 5.9 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 353 / 45 | 356 / 46 | 225 | 218 | 149 | 1.46 | 0 of 200 (1.5) | 10.0 | 17.1 | 3.25 | 205.7 / 29.5 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 342 / 22 | 339 / 26 | 190 | 260 | 196 | 1.33 | 1 of 200 (2.3) | 4.0 | 17.0 | 2.32 | 205.1 / 20.4 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 351 / 49 | 354 / 45 | 182 | 203 | 149 | 1.36 | 0 of 200 (1.5) | 7.0 | 14.8 | 1.31 | 49.8 / 6.3 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 345 / 40 | 346 / 40 | 221 | 225 | 196 | 1.15 | 0 of 200 (1.5) | 13.0 | 16.6 | 1.78 | 48.6 / 6.1 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 357 / 42 | 352 / 47 | 184 | 210 | 149 | 1.40 | 0 of 200 (1.5) | 11.0 | 15.3 | 3.33 | 205.0 / 31.6 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 338 / 24 | 339 / 21 | 243 | 265 | 196 | 1.36 | 0 of 200 (1.5) | 2.5 | 17.0 | 2.40 | 204.8 / 20.6 | yes |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 353 / 47 | 357 / 50 | 217 | 207 | 149 | 1.39 | 0 of 200 (1.5) | 14.0 | 17.7 | 1.68 | 49.8 / 6.6 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 350 / 38 | 347 / 39 | 204 | 229 | 196 | 1.17 | 0 of 200 (1.5) | 7.0 | 17.3 | 2.04 | 48.9 / 6.2 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 352 / 44 | 355 / 45 | 204 | 219 | 149 | 1.47 | 0 of 200 (1.5) | 7.0 | 15.9 | 3.29 | 217.5 / 35.5 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 338 / 24 | 339 / 27 | 192 | 259 | 196 | 1.32 | 1 of 200 (2.3) | 6.5 | 17.1 | 2.35 | 216.8 / 22.5 | yes |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 349 / 48 | 351 / 45 | 179 | 205 | 149 | 1.37 | 0 of 200 (1.5) | 12.0 | 16.6 | 1.50 | 54.3 / 6.6 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 342 / 39 | 345 / 39 | 228 | 224 | 196 | 1.15 | 0 of 200 (1.5) | 12.0 | 16.8 | 2.30 | 52.5 / 6.3 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 353 / 45 | 355 / 49 | 199 | 207 | 149 | 1.38 | 0 of 200 (1.5) | 10.5 | 16.9 | 3.24 | 214.6 / 32.2 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 339 / 25 | 337 / 24 | 240 | 264 | 196 | 1.35 | 0 of 200 (1.5) | 5.5 | 17.6 | 2.26 | 217.6 / 22.8 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 353 / 48 | 348 / 44 | 206 | 207 | 149 | 1.39 | 0 of 200 (1.5) | 12.0 | 16.7 | 1.57 | 53.2 / 6.8 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 346 / 39 | 346 / 37 | 235 | 230 | 196 | 1.18 | 0 of 200 (1.5) | 8.5 | 16.7 | 1.79 | 52.1 / 5.9 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 354 / 45 | 354 / 45 | 192 | 219 | 149 | 1.47 | 0 of 200 (1.5) | 10.0 | 15.9 | 3.23 | 215.6 / 33.3 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 338 / 26 | 338 / 24 | 251 | 261 | 196 | 1.33 | 0 of 200 (1.5) | 4.5 | 18.9 | 2.25 | 218.2 / 23.2 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 349 / 49 | 351 / 49 | 206 | 202 | 149 | 1.36 | 0 of 200 (1.5) | 13.0 | 16.7 | 1.65 | 53.9 / 7.0 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 347 / 36 | 345 / 38 | 210 | 232 | 196 | 1.19 | 0 of 200 (1.5) | 7.5 | 16.8 | 1.94 | 51.9 / 6.3 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 352 / 43 | 352 / 45 | 224 | 218 | 149 | 1.46 | 0 of 200 (1.5) | 7.5 | 17.4 | 3.28 | 215.7 / 31.4 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 338 / 24 | 338 / 23 | 227 | 265 | 196 | 1.35 | 0 of 200 (1.5) | 4.0 | 17.4 | 2.18 | 216.1 / 20.9 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 351 / 47 | 348 / 48 | 191 | 205 | 149 | 1.37 | 0 of 200 (1.5) | 10.0 | 16.4 | 1.31 | 53.1 / 7.5 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 344 / 39 | 345 / 39 | 233 | 226 | 196 | 1.16 | 0 of 200 (1.5) | 11.0 | 17.8 | 2.48 | 52.3 / 6.6 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 355 / 41 | 352 / 45 | 187 | 217 | 149 | 1.45 | 0 of 200 (1.5) | 7.0 | 15.8 | 3.32 | 218.2 / 31.9 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 338 / 26 | 338 / 25 | 231 | 259 | 196 | 1.32 | 0 of 200 (1.5) | 7.0 | 17.6 | 2.23 | 219.4 / 23.5 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 351 / 45 | 349 / 54 | 184 | 187 | 149 | 1.25 | 0 of 200 (1.5) | 16.0 | 16.5 | 1.61 | 53.8 / 7.0 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 343 / 39 | 342 / 41 | 185 | 219 | 196 | 1.12 | 2 of 200 (3.1) | 10.5 | 17.8 | 1.72 | 52.5 / 6.3 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 351 / 49 | 355 / 46 | 184 | 203 | 149 | 1.36 | 0 of 200 (1.5) | 13.5 | 16.8 | 3.22 | 221.8 / 33.0 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 335 / 27 | 339 / 23 | 241 | 255 | 196 | 1.30 | 0 of 200 (1.5) | 5.5 | 17.3 | 2.18 | 223.7 / 22.6 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 349 / 48 | 351 / 46 | 197 | 205 | 149 | 1.37 | 0 of 200 (1.5) | 12.0 | 17.0 | 1.37 | 54.7 / 7.0 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 344 / 38 | 346 / 40 | 209 | 225 | 196 | 1.15 | 0 of 200 (1.5) | 11.0 | 17.4 | 1.72 | 53.6 / 6.7 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 357 / 42 | 355 / 44 | 225 | 223 | 149 | 1.49 | 0 of 200 (1.5) | 6.0 | 17.2 | 3.28 | 233.2 / 34.1 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 338 / 26 | 339 / 24 | 225 | 260 | 196 | 1.33 | 0 of 200 (1.5) | 4.5 | 19.0 | 2.25 | 230.3 / 24.0 | yes |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 353 / 46 | 357 / 51 | 178 | 205 | 149 | 1.37 | 0 of 200 (1.5) | 10.5 | 16.2 | 1.54 | 56.8 / 7.3 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 347 / 39 | 349 / 40 | 189 | 229 | 196 | 1.17 | 1 of 200 (2.3) | 9.0 | 17.4 | 1.28 | 54.7 / 6.8 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 354 / 46 | 354 / 47 | 204 | 212 | 149 | 1.42 | 0 of 200 (1.5) | 10.0 | 18.6 | 3.22 | 410.3 / 42.2 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 336 / 25 | 337 / 26 | 206 | 258 | 196 | 1.32 | 0 of 200 (1.5) | 6.0 | 17.1 | 2.18 | 414.0 / 31.1 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 348 / 49 | 354 / 51 | 194 | 200 | 149 | 1.34 | 0 of 200 (1.5) | 15.5 | 15.4 | 1.46 | 94.9 / 8.7 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 346 / 37 | 347 / 37 | 234 | 235 | 196 | 1.20 | 0 of 200 (1.5) | 9.0 | 17.0 | 2.65 | 95.8 / 9.4 | yes |

44 of 44 cell-corners meet the figure.

## A chain of 4: the receiver's offset against the driver's swing

4 copies of the gate in series, each instance its own draw, on the sample's mismatched bias copy (the replica bias in the loop, one bias cell for the chain as for a row). Stage 1's first pair takes +V_SW and -V_SW (a two-point DC sweep), each later stage's first pair the stage before's Z/Z_N, the other inputs the values that let it through; each stage is loaded by the next only (in DC a load's pair gates draw no current). A stage's value: its differential output times the sign the gate's function gives it, the lesser of the two states (negative: the stage resolved the wrong way). The chain figure of a sample: its least stage value. Stage columns: mean / sigma of each stage's value, mV. Below floor: the samples with a stage below the floor or of the wrong sign (verdicts.mismatch_chain), with the one-sided 95% upper bound (Clopper-Pearson) on that fraction; wrong way: the samples with a stage of the wrong sign. Met: mean - 3 sigma of the chain figure at or above the floor and no sample below it.

| cell | corner | stage 1 | stage 2 | stage 3 | stage 4 | least mV | mean - 3 sigma mV | floor mV | ratio | below floor: samples (95% upper bound %) | wrong way | met |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 337 / 42 | 340 / 40 | 339 / 43 | 341 / 42 | 186 | 194 | 149 | 1.30 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 331 / 29 | 331 / 28 | 333 / 27 | 332 / 28 | 203 | 224 | 196 | 1.15 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 338 / 45 | 341 / 47 | 340 / 46 | 343 / 46 | 205 | 184 | 149 | 1.23 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 337 / 40 | 339 / 38 | 337 / 41 | 339 / 39 | 176 | 188 | 196 | 0.96 | 2 of 200 (3.1) | 0 | NO |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 337 / 46 | 340 / 42 | 341 / 42 | 338 / 44 | 196 | 185 | 149 | 1.24 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 332 / 24 | 333 / 25 | 331 / 27 | 331 / 27 | 230 | 233 | 196 | 1.19 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 337 / 47 | 338 / 49 | 333 / 46 | 337 / 45 | 204 | 176 | 149 | 1.17 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 332 / 40 | 338 / 37 | 336 / 39 | 334 / 38 | 191 | 192 | 196 | 0.98 | 2 of 200 (3.1) | 0 | NO |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 338 / 41 | 337 / 45 | 337 / 44 | 341 / 40 | 218 | 191 | 149 | 1.28 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 331 / 29 | 331 / 28 | 330 / 27 | 332 / 26 | 158 | 225 | 196 | 1.15 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 337 / 41 | 337 / 44 | 336 / 44 | 333 / 51 | 179 | 178 | 149 | 1.19 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 334 / 40 | 335 / 39 | 336 / 38 | 335 / 40 | 195 | 192 | 196 | 0.98 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 337 / 42 | 335 / 39 | 340 / 43 | 338 / 41 | 204 | 195 | 149 | 1.31 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 328 / 27 | 330 / 26 | 330 / 26 | 330 / 26 | 192 | 225 | 196 | 1.15 | 2 of 200 (3.1) | 0 | NO |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 331 / 47 | 335 / 46 | 330 / 47 | 332 / 44 | 178 | 174 | 149 | 1.17 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 329 / 41 | 330 / 37 | 334 / 38 | 331 / 41 | 191 | 187 | 196 | 0.96 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 341 / 36 | 336 / 43 | 337 / 43 | 336 / 46 | 164 | 186 | 149 | 1.24 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 330 / 28 | 330 / 26 | 328 / 27 | 331 / 25 | 206 | 228 | 196 | 1.17 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 333 / 45 | 333 / 43 | 330 / 43 | 334 / 47 | 201 | 179 | 149 | 1.20 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 333 / 39 | 332 / 38 | 332 / 39 | 330 / 42 | 181 | 189 | 196 | 0.97 | 2 of 200 (3.1) | 0 | NO |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 338 / 43 | 340 / 43 | 334 / 39 | 338 / 38 | 206 | 195 | 149 | 1.31 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 330 / 25 | 330 / 26 | 329 / 27 | 330 / 27 | 200 | 232 | 196 | 1.18 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 328 / 45 | 333 / 47 | 331 / 45 | 334 / 46 | 195 | 177 | 149 | 1.19 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 331 / 44 | 333 / 39 | 334 / 40 | 331 / 38 | 186 | 181 | 196 | 0.93 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 335 / 43 | 336 / 38 | 334 / 41 | 336 / 41 | 219 | 198 | 149 | 1.33 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 331 / 23 | 330 / 27 | 329 / 26 | 330 / 26 | 211 | 230 | 196 | 1.18 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 332 / 44 | 336 / 44 | 337 / 47 | 335 / 45 | 176 | 182 | 149 | 1.22 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 332 / 38 | 327 / 40 | 332 / 40 | 330 / 40 | 172 | 185 | 196 | 0.95 | 2 of 200 (3.1) | 0 | NO |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 332 / 41 | 338 / 42 | 336 / 42 | 338 / 44 | 197 | 189 | 149 | 1.27 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 330 / 28 | 331 / 27 | 332 / 26 | 330 / 27 | 207 | 225 | 196 | 1.15 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 333 / 48 | 330 / 48 | 333 / 47 | 333 / 46 | 190 | 166 | 149 | 1.11 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 331 / 40 | 330 / 43 | 331 / 41 | 330 / 42 | 165 | 178 | 196 | 0.91 | 3 of 200 (3.8) | 0 | NO |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 336 / 44 | 336 / 42 | 339 / 40 | 336 / 43 | 184 | 185 | 149 | 1.24 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 329 / 26 | 332 / 23 | 330 / 27 | 329 / 27 | 216 | 227 | 196 | 1.16 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 333 / 46 | 331 / 43 | 335 / 47 | 332 / 46 | 173 | 174 | 149 | 1.16 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 331 / 40 | 331 / 39 | 329 / 41 | 332 / 40 | 164 | 183 | 196 | 0.94 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 339 / 40 | 336 / 42 | 340 / 42 | 339 / 38 | 208 | 196 | 149 | 1.31 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 330 / 28 | 331 / 26 | 330 / 26 | 331 / 26 | 188 | 225 | 196 | 1.15 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 334 / 45 | 336 / 45 | 336 / 41 | 332 / 46 | 212 | 180 | 149 | 1.21 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 334 / 37 | 331 / 43 | 333 / 40 | 332 / 41 | 179 | 186 | 196 | 0.95 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 339 / 41 | 337 / 41 | 337 / 42 | 339 / 45 | 120 | 188 | 149 | 1.26 | 1 of 200 (2.3) | 0 | NO |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 330 / 26 | 327 / 28 | 330 / 26 | 329 / 27 | 196 | 226 | 196 | 1.16 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 336 / 49 | 335 / 47 | 338 / 46 | 335 / 44 | 176 | 173 | 149 | 1.16 | 0 of 200 (1.5) | 0 | yes |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 332 / 40 | 333 / 42 | 331 / 40 | 333 / 39 | 183 | 183 | 196 | 0.93 | 1 of 200 (2.3) | 0 | NO |

29 of 44 gate-corners meet the chain figure.

## The cell alone: ideal VBN and VBP at their nominal values

| cell | corner | swing hi | swing lo | mean - 3 sigma mV | ratio | below floor % | below 0.8 V_SW % | offset sigma mV | gain least |
|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 355 / 31 | 353 / 27 | 261 | 1.75 | 0.0 | 1.0 | 14.6 | 3.47 |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 343 / 15 | 344 / 14 | 298 | 1.52 | 0.0 | 0.0 | 17.2 | 2.53 |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 360 / 33 | 356 / 30 | 262 | 1.75 | 0.0 | 2.0 | 16.6 | 2.71 |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 350 / 24 | 351 / 25 | 275 | 1.41 | 0.0 | 1.5 | 16.6 | 3.15 |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 347 / 31 | 353 / 32 | 254 | 1.70 | 0.0 | 3.0 | 17.6 | 3.44 |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 341 / 14 | 340 / 15 | 296 | 1.51 | 0.0 | 0.5 | 18.0 | 2.52 |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 353 / 33 | 353 / 31 | 254 | 1.70 | 0.0 | 3.0 | 16.7 | 2.14 |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 347 / 25 | 345 / 26 | 268 | 1.37 | 0.0 | 3.0 | 19.0 | 3.11 |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 351 / 29 | 352 / 31 | 259 | 1.74 | 0.0 | 1.5 | 16.6 | 3.44 |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 343 / 13 | 338 / 15 | 293 | 1.50 | 0.0 | 0.0 | 16.2 | 2.54 |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 355 / 31 | 360 / 30 | 261 | 1.75 | 0.0 | 1.5 | 17.1 | 2.24 |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 347 / 27 | 349 / 26 | 265 | 1.35 | 0.0 | 1.5 | 17.6 | 2.99 |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 349 / 29 | 351 / 30 | 261 | 1.74 | 0.0 | 2.5 | 16.5 | 3.42 |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 338 / 15 | 341 / 16 | 294 | 1.50 | 0.0 | 0.0 | 17.4 | 2.49 |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 356 / 28 | 350 / 31 | 258 | 1.73 | 0.0 | 1.0 | 16.5 | 2.00 |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 344 / 26 | 344 / 26 | 265 | 1.35 | 0.0 | 0.5 | 18.2 | 3.03 |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 350 / 30 | 347 / 33 | 249 | 1.67 | 0.0 | 3.5 | 17.5 | 3.44 |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 342 / 14 | 340 / 15 | 295 | 1.51 | 0.0 | 0.0 | 18.4 | 2.47 |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 344 / 30 | 353 / 31 | 254 | 1.70 | 0.0 | 4.0 | 15.8 | 2.08 |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 347 / 25 | 342 / 24 | 271 | 1.38 | 0.0 | 3.0 | 16.6 | 3.07 |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 350 / 28 | 348 / 31 | 255 | 1.70 | 0.0 | 2.0 | 16.0 | 3.41 |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 342 / 14 | 340 / 15 | 296 | 1.51 | 0.0 | 0.0 | 17.2 | 2.44 |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 348 / 33 | 351 / 32 | 249 | 1.67 | 0.0 | 3.5 | 15.2 | 2.06 |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 340 / 24 | 341 / 28 | 258 | 1.32 | 0.0 | 2.5 | 18.4 | 2.88 |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 352 / 30 | 348 / 30 | 257 | 1.72 | 0.0 | 3.0 | 16.8 | 3.42 |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 340 / 15 | 339 / 15 | 295 | 1.51 | 0.0 | 0.0 | 18.2 | 2.44 |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 352 / 30 | 350 / 32 | 254 | 1.70 | 0.0 | 2.5 | 17.5 | 2.08 |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 343 / 24 | 344 / 24 | 270 | 1.38 | 0.0 | 2.0 | 16.6 | 3.07 |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 350 / 29 | 347 / 31 | 253 | 1.69 | 0.0 | 4.0 | 16.2 | 3.43 |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 342 / 14 | 341 / 14 | 298 | 1.52 | 0.0 | 0.0 | 17.0 | 2.40 |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 350 / 32 | 349 / 31 | 254 | 1.70 | 0.0 | 3.0 | 17.4 | 1.95 |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 343 / 25 | 344 / 25 | 267 | 1.37 | 0.0 | 3.0 | 18.1 | 3.06 |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 346 / 28 | 352 / 31 | 258 | 1.73 | 0.0 | 2.0 | 16.0 | 3.42 |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 340 / 14 | 342 / 13 | 299 | 1.53 | 0.0 | 0.0 | 16.8 | 2.30 |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 352 / 30 | 346 / 32 | 249 | 1.67 | 0.0 | 3.5 | 16.9 | 2.03 |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 341 / 27 | 343 / 27 | 260 | 1.33 | 0.0 | 6.5 | 17.4 | 2.97 |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 347 / 31 | 348 / 30 | 253 | 1.69 | 0.0 | 2.0 | 16.1 | 3.31 |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 342 / 14 | 341 / 13 | 300 | 1.53 | 0.0 | 0.0 | 17.2 | 2.45 |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 355 / 34 | 356 / 30 | 255 | 1.71 | 0.0 | 4.0 | 16.9 | 1.95 |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 347 / 24 | 346 / 24 | 274 | 1.40 | 0.0 | 1.0 | 17.0 | 2.65 |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 353 / 31 | 355 / 31 | 261 | 1.75 | 0.0 | 0.5 | 18.5 | 3.34 |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 339 / 14 | 341 / 14 | 297 | 1.52 | 0.0 | 0.0 | 17.8 | 2.38 |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 349 / 34 | 354 / 33 | 248 | 1.66 | 0.0 | 3.5 | 18.4 | 1.99 |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 342 / 26 | 349 / 23 | 264 | 1.35 | 0.0 | 2.5 | 17.5 | 2.98 |

## The row's shift: one bias cell's spread

VBN and VBP of the mismatched bias copies (mean / sigma, mV, beside the nominal), and the swing of each cell with only the bias cell mismatched: a shift every cell of the row shares, apart from the per-cell spread above. Swing sigma over the cells: least .. greatest.

| corner | VBN nominal | VBN | VBP nominal | VBP | swing sigma hi mV | swing sigma lo mV |
|---|---|---|---|---|---|---|
| tt_025C_0v65_10nA | 417.0 | 416.9 / 2.6 | 356.5 | 359.0 / 19.6 | 31.9 .. 32.1 | 31.9 .. 32.1 |
| ss_100C_0v65_10nA | 353.0 | 353.1 / 2.7 | 545.3 | 545.7 / 25.2 | 18.6 .. 19.2 | 18.6 .. 19.2 |
| tt_025C_0v65_50nA | 481.0 | 480.6 / 2.8 | 237.5 | 238.6 / 20.1 | 35.8 .. 36.1 | 35.8 .. 36.1 |
| ss_100C_0v65_50nA | 430.0 | 430.1 / 2.7 | 389.0 | 392.1 / 23.1 | 30.1 .. 30.9 | 30.1 .. 30.9 |

## Where the swing's variance comes from

Each group's variance (mean of both states' sigma squared; tocmos: the input offset's) over the sum of the three; the last column is that sum over the variance with all of the cell's devices varying.

| cell | corner | load % | tail % | pair % | parts / whole |
|---|---|---|---|---|---|
| acscl_scl__buf_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.95 |
| acscl_scl__buf_1 | ss_100C_0v65_10nA | 88 | 12 | 0 | 0.86 |
| acscl_scl__buf_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 0.96 |
| acscl_scl__buf_1 | ss_100C_0v65_50nA | 90 | 10 | 0 | 0.92 |
| acscl_scl__and2_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.91 |
| acscl_scl__and2_1 | ss_100C_0v65_10nA | 89 | 11 | 0 | 0.94 |
| acscl_scl__and2_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 0.98 |
| acscl_scl__and2_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.04 |
| acscl_scl__or2_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 1.10 |
| acscl_scl__or2_1 | ss_100C_0v65_10nA | 86 | 14 | 0 | 0.92 |
| acscl_scl__or2_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 1.06 |
| acscl_scl__or2_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 0.84 |
| acscl_scl__and3_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 1.07 |
| acscl_scl__and3_1 | ss_100C_0v65_10nA | 90 | 10 | 0 | 0.82 |
| acscl_scl__and3_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 1.17 |
| acscl_scl__and3_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.00 |
| acscl_scl__or3_1 | tt_025C_0v65_10nA | 89 | 11 | 0 | 0.89 |
| acscl_scl__or3_1 | ss_100C_0v65_10nA | 87 | 13 | 0 | 0.98 |
| acscl_scl__or3_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 1.14 |
| acscl_scl__or3_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.04 |
| acscl_scl__ao21_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.97 |
| acscl_scl__ao21_1 | ss_100C_0v65_10nA | 85 | 15 | 0 | 0.83 |
| acscl_scl__ao21_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 0.94 |
| acscl_scl__ao21_1 | ss_100C_0v65_50nA | 91 | 9 | 0 | 0.94 |
| acscl_scl__oa21_1 | tt_025C_0v65_10nA | 90 | 9 | 0 | 0.94 |
| acscl_scl__oa21_1 | ss_100C_0v65_10nA | 89 | 10 | 0 | 0.95 |
| acscl_scl__oa21_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 1.08 |
| acscl_scl__oa21_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 1.06 |
| acscl_scl__ao22_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.95 |
| acscl_scl__ao22_1 | ss_100C_0v65_10nA | 88 | 12 | 0 | 0.98 |
| acscl_scl__ao22_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 0.99 |
| acscl_scl__ao22_1 | ss_100C_0v65_50nA | 93 | 7 | 0 | 1.03 |
| acscl_scl__oa22_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 1.00 |
| acscl_scl__oa22_1 | ss_100C_0v65_10nA | 89 | 11 | 0 | 1.17 |
| acscl_scl__oa22_1 | tt_025C_0v65_50nA | 94 | 6 | 0 | 1.01 |
| acscl_scl__oa22_1 | ss_100C_0v65_50nA | 92 | 7 | 0 | 0.87 |
| acscl_scl__mux2_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.97 |
| acscl_scl__mux2_1 | ss_100C_0v65_10nA | 91 | 9 | 0 | 1.08 |
| acscl_scl__mux2_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 0.93 |
| acscl_scl__mux2_1 | ss_100C_0v65_50nA | 92 | 7 | 0 | 1.14 |
| acscl_scl__maj3_1 | tt_025C_0v65_10nA | 90 | 10 | 0 | 0.97 |
| acscl_scl__maj3_1 | ss_100C_0v65_10nA | 89 | 11 | 0 | 1.03 |
| acscl_scl__maj3_1 | tt_025C_0v65_50nA | 93 | 7 | 0 | 0.91 |
| acscl_scl__maj3_1 | ss_100C_0v65_50nA | 94 | 6 | 0 | 1.16 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | 91 | 9 | 0 | 0.94 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | 86 | 14 | 0 | 1.02 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | 95 | 5 | 0 | 1.12 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | 92 | 8 | 0 | 0.91 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | 0 | 0 | 100 | 1.37 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | 0 | 0 | 100 | 1.19 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | 0 | 0 | 100 | 0.79 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | 0 | 0 | 100 | 1.12 |

## Converters

fromcmos: swing as the gates' (its input A swept 0 .. VDD; 'offset' is A's threshold, mean / sigma). tocmos: its output X at both ends of the input sweep (mean / sigma, mV) and the fraction of samples whose X misses 90% / 10% of VDD; offset of the differential input.

| cell | corner | mode | swing hi / X hi | swing lo / X lo | below floor % | below 0.8 V_SW % / X missed % | offset mV | gain least | FO4 delay ns |
|---|---|---|---|---|---|---|---|---|---|
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | loop | 355 / 46 | 358 / 45 | 0.0 | 7.0 | 403.8 / 34.3 | 10.57 | 288.1 / 32.6 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_10nA | ideal | 353 / 32 | 353 / 30 | 0.0 | 2.0 | 404.8 / 28.2 | 12.82 | - |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | loop | 341 / 23 | 341 / 25 | 0.0 | 3.0 | 441.4 / 31.8 | 17.06 | 266.6 / 22.4 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_10nA | ideal | 342 / 14 | 342 / 14 | 0.0 | 0.5 | 437.5 / 32.9 | 20.31 | - |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | loop | 358 / 52 | 355 / 52 | 0.0 | 11.5 | 399.7 / 34.7 | 8.48 | 70.7 / 7.4 |
| acscl_scl__fromcmos_1 | tt_025C_0v65_50nA | ideal | 362 / 33 | 356 / 29 | 0.0 | 1.5 | 409.6 / 33.4 | 10.33 | - |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | loop | 356 / 39 | 352 / 36 | 0.0 | 7.0 | 441.9 / 33.0 | 10.83 | 65.7 / 7.8 |
| acscl_scl__fromcmos_1 | ss_100C_0v65_50nA | ideal | 349 / 26 | 350 / 27 | 0.0 | 1.5 | 442.3 / 32.5 | 12.66 | - |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -10.2 / 17.3 | 23.16 | 196.3 / 43.5 |
| acscl_scl__tocmos_1 | tt_025C_0v65_10nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -8.2 / 15.3 | 23.16 | - |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -0.5 / 19.9 | 23.03 | 146.6 / 20.2 |
| acscl_scl__tocmos_1 | ss_100C_0v65_10nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -1.2 / 18.7 | 22.90 | - |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -10.9 / 19.8 | 23.16 | 67.3 / 14.2 |
| acscl_scl__tocmos_1 | tt_025C_0v65_50nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -13.8 / 18.1 | 23.16 | - |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | loop | 650 / 0 | 0 / 0 | - | 0.0 | -6.2 / 19.2 | 22.83 | 53.9 / 18.5 |
| acscl_scl__tocmos_1 | ss_100C_0v65_50nA | ideal | 650 / 0 | 0 / 0 | - | 0.0 | -6.1 / 18.3 | 22.99 | - |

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

This run: 60.6 min on 6 worker(s) (one ngspice, one thread, per worker), 362.4 min of ngspice runs in all. Made by `make mismatch` at commit 2e2c707.

![mean - 3 sigma over the floor](stscl_mismatch.png)
