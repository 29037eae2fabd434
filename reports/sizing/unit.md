# The STSCL unit

The STSCL unit loop (`make size-unit`): the load (model, W, L), the tail finger (W, L) and the swing V_SW that every STSCL gate and the replica-bias cell share.

One VBN and one VBP serve a row, set by the replica from its own tail and load copies, so these sizes are one choice for the library (the "unit"), not per cell; the pair stays per cell (loop.py). The loads carry most of a gate's swing variance under mismatch (reports/stscl_mismatch), so the unit is where yield is bought, against output capacitance (delay), headroom (VBP in range at 0.65 V) and width.

Search: as the pair loop (round 0: the start and INITIAL seeded random grid points; then the unvisited one-step neighbours of the best so far), over the grids below, until the budget of candidates is spent or the best's neighbourhood is visited. Best: the lowest score among the scored; while none is scored, the greatest 3-sigma margin among the measured, so the search climbs towards yield first.

A candidate: the bias cell and SET rebuilt with its unit go through the cell flow as `make` runs it (netlist, layout, both DRC decks in the three contexts, extraction, LVS, simulation at every corner with the candidate's bias cell in the loop). Then, with that bias cell in the loop, the sizing bench (size/bench.py) gives each gate's FO4 delay and settled swing at every corner, and the Monte Carlo bench of reports/stscl_mismatch (char/mismatch.py, loop mode: every gate and its own bias copy mismatched) gives mean - 3 sigma of the swing against 4 n U_T from SAMPLES samples per gate and corner. A candidate that fails a check, or whose 3-sigma margin less its sampling error (one standard error of mean - 3 sigma) is not above 1 at every gate and corner (missed, or not decided by SAMPLES samples), is listed with the reason and not scored.

Score (lower is better), relative to the start (or the first measured candidate): S = (t / t0) * (w / w0) ** ALPHA * (a0 / a) ** BETA t: the mean over SET's gates of each gate's worst FO4 delay at the nominal corner; w: SET's width in sites; a: access points of the worst pin of SET. The Pareto front is over (t, w, -3-sigma margin); PDP (VDD I_SS t) stands beside it.

Weights: ALPHA = 0.5 (width), BETA = 0.25 (access points). Set: acscl_scl__buf_1, acscl_scl__and2_1, acscl_scl__ao22_1, acscl_scl__maj3_1, acscl_scl__tocmos_1 and the replica-bias cell. Grids: load_model in ['pfet_01v8', 'pfet_01v8_hvt']; load_w in [0.5, 0.65]; load_l in [0.15, 0.18, 0.25, 0.35]; tail_w in [0.65, 1.0, 1.29]; tail_l in [1.0, 2.0]; vsw in [0.25, 0.3, 0.35].

Seed 1, budget 30 candidates, 8 workers. The Monte Carlo runs 40 samples per gate and corner: a mean - 3 sigma from n samples is known to about sqrt(1 + 3^2 / 2) sigma / sqrt(n) = 0.37 sigma (one standard error): a candidate is scored only when its margin less that error is above 1 at every gate and corner; reports/stscl_mismatch (200 samples) decides the figure.

## Candidates

| # | unit | set sites | bias sites | min AP/pin | delay ns (tt_025C_0v65_10nA) | PDP fJ | least swing / V_SW (nominal) | 3-sigma margin (least, where) | score | front | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=1.0, vsw=0.25 | 95 | 35 | 2 | 305 | 1.981 | 0.87 | 0.35 (acscl_scl__ao22_1@tt_025C_0v65_50nA) | - |  | start  not scored: 3-sigma margin less its error 0.19, not above 1, at acscl_scl__ao22_1@tt_025C_0v65_50nA |
| 2 | load_model=pfet_01v8, load_w=0.5, load_l=0.25, tail_w=0.65, tail_l=2.0, vsw=0.3 | 119 | 47 | 2 | 379 | 2.464 | 1.00 | 0.66 (acscl_scl__and2_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.55, not above 1, at acscl_scl__and2_1@ss_100C_0v65_50nA |
| 3 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.18, tail_w=0.65, tail_l=2.0, vsw=0.25 | 119 | 47 | - | - | - | - | - | - | | failed (acscl_scl__bias_1: sim tt_025C_0v65_50nA: margin -0.2609) |
| 4 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | 2 | 377 | 2.450 | 1.03 | 0.67 (acscl_scl__maj3_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.56, not above 1, at acscl_scl__maj3_1@ss_100C_0v65_50nA |
| 5 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | 2 | 358 | 2.329 | 0.96 | 0.76 (acscl_scl__maj3_1@ss_100C_0v65_10nA) | - |  | not scored: 3-sigma margin less its error 0.69, not above 1, at acscl_scl__maj3_1@ss_100C_0v65_10nA |
| 6 | load_model=pfet_01v8_hvt, load_w=0.5, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | 2 | 373 | 2.424 | 1.04 | 0.56 (acscl_scl__maj3_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.42, not above 1, at acscl_scl__maj3_1@tt_025C_0v65_10nA |
| 7 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.18, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | - | - | - | - | - | - | | failed (acscl_scl__bias_1: sim tt_025C_0v65_50nA: margin -0.1018) |
| 8 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=2.0, vsw=0.3 | 119 | 47 | 2 | 381 | 2.476 | 1.02 | 0.52 (acscl_scl__and2_1@tt_025C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.34, not above 1, at acscl_scl__and2_1@tt_025C_0v65_50nA |
| 9 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.3 | 95 | 33 | 2 | 381 | 2.479 | 1.01 | 0.52 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.40, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 10 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.25 | 122 | 46 | - | - | - | - | - | - | | failed (acscl_scl__bias_1: sim tt_025C_0v65_50nA: margin -0.0063) |
| 11 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.35 | 122 | 46 | - | - | - | - | - | - | | failed (acscl_scl__buf_1: sim ss_100C_0v65_10nA: margin -0.0275) |
| 12 | load_model=pfet_01v8, load_w=0.5, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | 2 | 356 | 2.314 | 0.97 | 0.61 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.48, not above 1, at acscl_scl__ao22_1@tt_025C_0v65_10nA |
| 13 | load_model=pfet_01v8, load_w=0.65, load_l=0.18, tail_w=1.29, tail_l=2.0, vsw=0.3 | 122 | 46 | 2 | 366 | 2.379 | 0.98 | 0.88 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.81, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 14 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=2.0, vsw=0.3 | 119 | 47 | 2 | 362 | 2.352 | 0.96 | 0.66 (acscl_scl__and2_1@tt_025C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.51, not above 1, at acscl_scl__and2_1@tt_025C_0v65_50nA |
| 15 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.3 | 95 | 33 | 2 | 362 | 2.355 | 0.95 | 0.76 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.67, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 16 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.25 | 122 | 46 | 2 | 304 | 1.975 | 0.90 | 0.38 (acscl_scl__maj3_1@ss_100C_0v65_10nA) | - |  | not scored: 3-sigma margin less its error 0.29, not above 1, at acscl_scl__maj3_1@ss_100C_0v65_10nA |
| 17 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.35 | 122 | 46 | 2 | 449 | 2.916 | 0.98 | 1.18 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 1.6679 | yes |  |
| 18 | load_model=pfet_01v8, load_w=0.5, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.35 | 122 | 46 | 2 | 434 | 2.822 | 0.99 | 1.04 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.96, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 19 | load_model=pfet_01v8, load_w=0.65, load_l=0.18, tail_w=1.29, tail_l=2.0, vsw=0.35 | 122 | 46 | 2 | 461 | 2.997 | 0.99 | 1.27 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 1.7145 | yes |  |
| 20 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=2.0, vsw=0.35 | 119 | 47 | 2 | 454 | 2.954 | 0.97 | 1.10 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.98, not above 1, at acscl_scl__and2_1@tt_025C_0v65_50nA |
| 21 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.35 | 95 | 33 | 2 | 457 | 2.973 | 0.97 | 1.14 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 1.5006 | yes | chosen |
| 22 | load_model=pfet_01v8_hvt, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.35 | 95 | 33 | - | - | - | - | - | - | | failed (acscl_scl__buf_1: sim ss_100C_0v65_10nA: margin -0.0201) |
| 23 | load_model=pfet_01v8, load_w=0.5, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.35 | 95 | 33 | 2 | 443 | 2.877 | 0.99 | 1.04 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | - |  | not scored: 3-sigma margin less its error 0.95, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 24 | load_model=pfet_01v8, load_w=0.65, load_l=0.18, tail_w=1.29, tail_l=1.0, vsw=0.35 | 96 | 33 | 2 | 470 | 3.056 | 0.99 | 1.16 (acscl_scl__buf_1@ss_100C_0v65_50nA) | 1.5506 |  |  |
| 25 | load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=1.0, vsw=0.35 | 95 | 35 | 2 | 460 | 2.991 | 0.97 | 1.24 (acscl_scl__ao22_1@tt_025C_0v65_50nA) | 1.5099 | yes |  |

## Monte Carlo of the measured candidates: mean - 3 sigma / 4 n U_T, gate by corner

- #1: buf_1 tt_025C_0v65_10nA 0.58 (sigma 51 mV); buf_1 ss_100C_0v65_10nA 0.54 (sigma 43 mV); buf_1 tt_025C_0v65_50nA 0.46 (sigma 58 mV); buf_1 ss_100C_0v65_50nA 0.45 (sigma 54 mV); and2_1 tt_025C_0v65_10nA 0.56 (sigma 47 mV); and2_1 ss_100C_0v65_10nA 0.44 (sigma 47 mV); and2_1 tt_025C_0v65_50nA 0.48 (sigma 58 mV); and2_1 ss_100C_0v65_50nA 0.53 (sigma 45 mV); ao22_1 tt_025C_0v65_10nA 0.52 (sigma 54 mV); ao22_1 ss_100C_0v65_10nA 0.44 (sigma 48 mV); ao22_1 tt_025C_0v65_50nA 0.35 (sigma 63 mV); ao22_1 ss_100C_0v65_50nA 0.55 (sigma 42 mV); maj3_1 tt_025C_0v65_10nA 0.46 (sigma 53 mV); maj3_1 ss_100C_0v65_10nA 0.44 (sigma 45 mV); maj3_1 tt_025C_0v65_50nA 0.49 (sigma 55 mV); maj3_1 ss_100C_0v65_50nA 0.51 (sigma 42 mV)
- #2: buf_1 tt_025C_0v65_10nA 1.15 (sigma 48 mV); buf_1 ss_100C_0v65_10nA 1.11 (sigma 31 mV); buf_1 tt_025C_0v65_50nA 1.32 (sigma 41 mV); buf_1 ss_100C_0v65_50nA 0.89 (sigma 45 mV); and2_1 tt_025C_0v65_10nA 1.17 (sigma 46 mV); and2_1 ss_100C_0v65_10nA 1.04 (sigma 34 mV); and2_1 tt_025C_0v65_50nA 1.16 (sigma 47 mV); and2_1 ss_100C_0v65_50nA 0.66 (sigma 56 mV); ao22_1 tt_025C_0v65_10nA 1.06 (sigma 49 mV); ao22_1 ss_100C_0v65_10nA 0.97 (sigma 37 mV); ao22_1 tt_025C_0v65_50nA 1.30 (sigma 39 mV); ao22_1 ss_100C_0v65_50nA 0.83 (sigma 45 mV); maj3_1 tt_025C_0v65_10nA 1.06 (sigma 49 mV); maj3_1 ss_100C_0v65_10nA 1.09 (sigma 31 mV); maj3_1 tt_025C_0v65_50nA 1.25 (sigma 43 mV); maj3_1 ss_100C_0v65_50nA 0.81 (sigma 46 mV)
- #4: buf_1 tt_025C_0v65_10nA 0.85 (sigma 61 mV); buf_1 ss_100C_0v65_10nA 1.01 (sigma 35 mV); buf_1 tt_025C_0v65_50nA 0.99 (sigma 56 mV); buf_1 ss_100C_0v65_50nA 0.81 (sigma 49 mV); and2_1 tt_025C_0v65_10nA 0.81 (sigma 57 mV); and2_1 ss_100C_0v65_10nA 1.02 (sigma 34 mV); and2_1 tt_025C_0v65_50nA 0.87 (sigma 57 mV); and2_1 ss_100C_0v65_50nA 0.76 (sigma 51 mV); ao22_1 tt_025C_0v65_10nA 0.92 (sigma 56 mV); ao22_1 ss_100C_0v65_10nA 1.07 (sigma 32 mV); ao22_1 tt_025C_0v65_50nA 0.91 (sigma 63 mV); ao22_1 ss_100C_0v65_50nA 0.81 (sigma 48 mV); maj3_1 tt_025C_0v65_10nA 0.77 (sigma 60 mV); maj3_1 ss_100C_0v65_10nA 1.01 (sigma 34 mV); maj3_1 tt_025C_0v65_50nA 0.93 (sigma 65 mV); maj3_1 ss_100C_0v65_50nA 0.67 (sigma 56 mV)
- #5: buf_1 tt_025C_0v65_10nA 1.07 (sigma 49 mV); buf_1 ss_100C_0v65_10nA 0.78 (sigma 45 mV); buf_1 tt_025C_0v65_50nA 1.16 (sigma 43 mV); buf_1 ss_100C_0v65_50nA 0.91 (sigma 39 mV); and2_1 tt_025C_0v65_10nA 1.18 (sigma 42 mV); and2_1 ss_100C_0v65_10nA 0.84 (sigma 39 mV); and2_1 tt_025C_0v65_50nA 0.99 (sigma 48 mV); and2_1 ss_100C_0v65_50nA 0.91 (sigma 39 mV); ao22_1 tt_025C_0v65_10nA 0.91 (sigma 52 mV); ao22_1 ss_100C_0v65_10nA 0.81 (sigma 42 mV); ao22_1 tt_025C_0v65_50nA 1.05 (sigma 44 mV); ao22_1 ss_100C_0v65_50nA 0.79 (sigma 40 mV); maj3_1 tt_025C_0v65_10nA 1.03 (sigma 47 mV); maj3_1 ss_100C_0v65_10nA 0.76 (sigma 42 mV); maj3_1 tt_025C_0v65_50nA 1.02 (sigma 48 mV); maj3_1 ss_100C_0v65_50nA 0.92 (sigma 36 mV)
- #6: buf_1 tt_025C_0v65_10nA 0.69 (sigma 70 mV); buf_1 ss_100C_0v65_10nA 0.95 (sigma 39 mV); buf_1 tt_025C_0v65_50nA 0.91 (sigma 62 mV); buf_1 ss_100C_0v65_50nA 0.73 (sigma 55 mV); and2_1 tt_025C_0v65_10nA 0.63 (sigma 65 mV); and2_1 ss_100C_0v65_10nA 0.94 (sigma 39 mV); and2_1 tt_025C_0v65_50nA 0.76 (sigma 64 mV); and2_1 ss_100C_0v65_50nA 0.66 (sigma 57 mV); ao22_1 tt_025C_0v65_10nA 0.78 (sigma 64 mV); ao22_1 ss_100C_0v65_10nA 0.98 (sigma 38 mV); ao22_1 tt_025C_0v65_50nA 0.83 (sigma 69 mV); ao22_1 ss_100C_0v65_50nA 0.73 (sigma 53 mV); maj3_1 tt_025C_0v65_10nA 0.59 (sigma 68 mV); maj3_1 ss_100C_0v65_10nA 0.94 (sigma 38 mV); maj3_1 tt_025C_0v65_50nA 0.85 (sigma 71 mV); maj3_1 ss_100C_0v65_50nA 0.56 (sigma 64 mV)
- #8: buf_1 tt_025C_0v65_10nA 0.95 (sigma 60 mV); buf_1 ss_100C_0v65_10nA 1.12 (sigma 31 mV); buf_1 tt_025C_0v65_50nA 0.93 (sigma 61 mV); buf_1 ss_100C_0v65_50nA 0.81 (sigma 49 mV); and2_1 tt_025C_0v65_10nA 0.92 (sigma 59 mV); and2_1 ss_100C_0v65_10nA 1.16 (sigma 28 mV); and2_1 tt_025C_0v65_50nA 0.52 (sigma 75 mV); and2_1 ss_100C_0v65_50nA 0.65 (sigma 57 mV); ao22_1 tt_025C_0v65_10nA 0.66 (sigma 66 mV); ao22_1 ss_100C_0v65_10nA 1.13 (sigma 30 mV); ao22_1 tt_025C_0v65_50nA 0.91 (sigma 55 mV); ao22_1 ss_100C_0v65_50nA 0.90 (sigma 43 mV); maj3_1 tt_025C_0v65_10nA 0.87 (sigma 59 mV); maj3_1 ss_100C_0v65_10nA 1.04 (sigma 33 mV); maj3_1 tt_025C_0v65_50nA 0.75 (sigma 65 mV); maj3_1 ss_100C_0v65_50nA 0.78 (sigma 48 mV)
- #9: buf_1 tt_025C_0v65_10nA 1.06 (sigma 57 mV); buf_1 ss_100C_0v65_10nA 1.19 (sigma 26 mV); buf_1 tt_025C_0v65_50nA 0.85 (sigma 61 mV); buf_1 ss_100C_0v65_50nA 0.62 (sigma 55 mV); and2_1 tt_025C_0v65_10nA 0.76 (sigma 66 mV); and2_1 ss_100C_0v65_10nA 1.22 (sigma 25 mV); and2_1 tt_025C_0v65_50nA 0.87 (sigma 56 mV); and2_1 ss_100C_0v65_50nA 0.68 (sigma 55 mV); ao22_1 tt_025C_0v65_10nA 0.78 (sigma 66 mV); ao22_1 ss_100C_0v65_10nA 0.96 (sigma 38 mV); ao22_1 tt_025C_0v65_50nA 0.85 (sigma 59 mV); ao22_1 ss_100C_0v65_50nA 0.52 (sigma 64 mV); maj3_1 tt_025C_0v65_10nA 0.82 (sigma 63 mV); maj3_1 ss_100C_0v65_10nA 1.12 (sigma 29 mV); maj3_1 tt_025C_0v65_50nA 0.74 (sigma 65 mV); maj3_1 ss_100C_0v65_50nA 0.64 (sigma 59 mV)
- #12: buf_1 tt_025C_0v65_10nA 0.86 (sigma 61 mV); buf_1 ss_100C_0v65_10nA 0.65 (sigma 53 mV); buf_1 tt_025C_0v65_50nA 0.96 (sigma 53 mV); buf_1 ss_100C_0v65_50nA 0.77 (sigma 49 mV); and2_1 tt_025C_0v65_10nA 0.97 (sigma 52 mV); and2_1 ss_100C_0v65_10nA 0.73 (sigma 46 mV); and2_1 tt_025C_0v65_50nA 0.74 (sigma 59 mV); and2_1 ss_100C_0v65_50nA 0.78 (sigma 49 mV); ao22_1 tt_025C_0v65_10nA 0.64 (sigma 65 mV); ao22_1 ss_100C_0v65_10nA 0.71 (sigma 50 mV); ao22_1 tt_025C_0v65_50nA 0.83 (sigma 55 mV); ao22_1 ss_100C_0v65_50nA 0.61 (sigma 50 mV); maj3_1 tt_025C_0v65_10nA 0.79 (sigma 59 mV); maj3_1 ss_100C_0v65_10nA 0.64 (sigma 50 mV); maj3_1 tt_025C_0v65_50nA 0.77 (sigma 60 mV); maj3_1 ss_100C_0v65_50nA 0.80 (sigma 44 mV)
- #13: buf_1 tt_025C_0v65_10nA 1.18 (sigma 46 mV); buf_1 ss_100C_0v65_10nA 0.96 (sigma 36 mV); buf_1 tt_025C_0v65_50nA 1.11 (sigma 49 mV); buf_1 ss_100C_0v65_50nA 0.92 (sigma 43 mV); and2_1 tt_025C_0v65_10nA 1.09 (sigma 44 mV); and2_1 ss_100C_0v65_10nA 0.91 (sigma 37 mV); and2_1 tt_025C_0v65_50nA 1.12 (sigma 48 mV); and2_1 ss_100C_0v65_50nA 0.92 (sigma 44 mV); ao22_1 tt_025C_0v65_10nA 1.16 (sigma 44 mV); ao22_1 ss_100C_0v65_10nA 0.93 (sigma 35 mV); ao22_1 tt_025C_0v65_50nA 1.02 (sigma 51 mV); ao22_1 ss_100C_0v65_50nA 0.88 (sigma 38 mV); maj3_1 tt_025C_0v65_10nA 1.10 (sigma 45 mV); maj3_1 ss_100C_0v65_10nA 0.95 (sigma 33 mV); maj3_1 tt_025C_0v65_50nA 1.11 (sigma 48 mV); maj3_1 ss_100C_0v65_50nA 0.99 (sigma 37 mV)
- #14: buf_1 tt_025C_0v65_10nA 1.01 (sigma 50 mV); buf_1 ss_100C_0v65_10nA 0.91 (sigma 38 mV); buf_1 tt_025C_0v65_50nA 0.88 (sigma 51 mV); buf_1 ss_100C_0v65_50nA 0.88 (sigma 44 mV); and2_1 tt_025C_0v65_10nA 0.95 (sigma 51 mV); and2_1 ss_100C_0v65_10nA 0.84 (sigma 41 mV); and2_1 tt_025C_0v65_50nA 0.66 (sigma 60 mV); and2_1 ss_100C_0v65_50nA 0.78 (sigma 46 mV); ao22_1 tt_025C_0v65_10nA 0.84 (sigma 53 mV); ao22_1 ss_100C_0v65_10nA 0.82 (sigma 41 mV); ao22_1 tt_025C_0v65_50nA 0.76 (sigma 55 mV); ao22_1 ss_100C_0v65_50nA 0.69 (sigma 47 mV); maj3_1 tt_025C_0v65_10nA 1.07 (sigma 43 mV); maj3_1 ss_100C_0v65_10nA 0.83 (sigma 41 mV); maj3_1 tt_025C_0v65_50nA 0.95 (sigma 48 mV); maj3_1 ss_100C_0v65_50nA 0.72 (sigma 49 mV)
- #15: buf_1 tt_025C_0v65_10nA 1.04 (sigma 44 mV); buf_1 ss_100C_0v65_10nA 0.97 (sigma 35 mV); buf_1 tt_025C_0v65_50nA 1.03 (sigma 50 mV); buf_1 ss_100C_0v65_50nA 0.89 (sigma 42 mV); and2_1 tt_025C_0v65_10nA 1.06 (sigma 42 mV); and2_1 ss_100C_0v65_10nA 0.95 (sigma 33 mV); and2_1 tt_025C_0v65_50nA 0.95 (sigma 52 mV); and2_1 ss_100C_0v65_50nA 0.78 (sigma 49 mV); ao22_1 tt_025C_0v65_10nA 1.05 (sigma 47 mV); ao22_1 ss_100C_0v65_10nA 0.87 (sigma 39 mV); ao22_1 tt_025C_0v65_50nA 0.93 (sigma 56 mV); ao22_1 ss_100C_0v65_50nA 0.76 (sigma 47 mV); maj3_1 tt_025C_0v65_10nA 0.94 (sigma 49 mV); maj3_1 ss_100C_0v65_10nA 0.95 (sigma 35 mV); maj3_1 tt_025C_0v65_50nA 1.05 (sigma 50 mV); maj3_1 ss_100C_0v65_50nA 0.79 (sigma 43 mV)
- #16: buf_1 tt_025C_0v65_10nA 0.65 (sigma 52 mV); buf_1 ss_100C_0v65_10nA 0.42 (sigma 51 mV); buf_1 tt_025C_0v65_50nA 0.74 (sigma 45 mV); buf_1 ss_100C_0v65_50nA 0.56 (sigma 44 mV); and2_1 tt_025C_0v65_10nA 0.75 (sigma 45 mV); and2_1 ss_100C_0v65_10nA 0.47 (sigma 45 mV); and2_1 tt_025C_0v65_50nA 0.57 (sigma 50 mV); and2_1 ss_100C_0v65_50nA 0.57 (sigma 43 mV); ao22_1 tt_025C_0v65_10nA 0.47 (sigma 55 mV); ao22_1 ss_100C_0v65_10nA 0.45 (sigma 49 mV); ao22_1 tt_025C_0v65_50nA 0.62 (sigma 47 mV); ao22_1 ss_100C_0v65_50nA 0.44 (sigma 43 mV); maj3_1 tt_025C_0v65_10nA 0.59 (sigma 50 mV); maj3_1 ss_100C_0v65_10nA 0.38 (sigma 48 mV); maj3_1 tt_025C_0v65_50nA 0.58 (sigma 50 mV); maj3_1 ss_100C_0v65_50nA 0.58 (sigma 39 mV)
- #17: buf_1 tt_025C_0v65_10nA 1.51 (sigma 46 mV); buf_1 ss_100C_0v65_10nA 1.18 (sigma 35 mV); buf_1 tt_025C_0v65_50nA 1.57 (sigma 42 mV); buf_1 ss_100C_0v65_50nA 1.30 (sigma 33 mV); and2_1 tt_025C_0v65_10nA 1.61 (sigma 39 mV); and2_1 ss_100C_0v65_10nA 1.26 (sigma 30 mV); and2_1 tt_025C_0v65_50nA 1.41 (sigma 47 mV); and2_1 ss_100C_0v65_50nA 1.28 (sigma 33 mV); ao22_1 tt_025C_0v65_10nA 1.35 (sigma 49 mV); ao22_1 ss_100C_0v65_10nA 1.23 (sigma 31 mV); ao22_1 tt_025C_0v65_50nA 1.48 (sigma 43 mV); ao22_1 ss_100C_0v65_50nA 1.18 (sigma 35 mV); maj3_1 tt_025C_0v65_10nA 1.47 (sigma 44 mV); maj3_1 ss_100C_0v65_10nA 1.20 (sigma 32 mV); maj3_1 tt_025C_0v65_50nA 1.45 (sigma 46 mV); maj3_1 ss_100C_0v65_50nA 1.28 (sigma 31 mV)
- #18: buf_1 tt_025C_0v65_10nA 1.32 (sigma 57 mV); buf_1 ss_100C_0v65_10nA 1.09 (sigma 42 mV); buf_1 tt_025C_0v65_50nA 1.40 (sigma 51 mV); buf_1 ss_100C_0v65_50nA 1.20 (sigma 40 mV); and2_1 tt_025C_0v65_10nA 1.44 (sigma 48 mV); and2_1 ss_100C_0v65_10nA 1.19 (sigma 35 mV); and2_1 tt_025C_0v65_50nA 1.19 (sigma 57 mV); and2_1 ss_100C_0v65_50nA 1.19 (sigma 40 mV); ao22_1 tt_025C_0v65_10nA 1.12 (sigma 60 mV); ao22_1 ss_100C_0v65_10nA 1.17 (sigma 36 mV); ao22_1 tt_025C_0v65_50nA 1.29 (sigma 52 mV); ao22_1 ss_100C_0v65_50nA 1.04 (sigma 43 mV); maj3_1 tt_025C_0v65_10nA 1.25 (sigma 55 mV); maj3_1 ss_100C_0v65_10nA 1.11 (sigma 38 mV); maj3_1 tt_025C_0v65_50nA 1.24 (sigma 56 mV); maj3_1 ss_100C_0v65_50nA 1.19 (sigma 37 mV)
- #19: buf_1 tt_025C_0v65_10nA 1.60 (sigma 44 mV); buf_1 ss_100C_0v65_10nA 1.36 (sigma 27 mV); buf_1 tt_025C_0v65_50nA 1.57 (sigma 46 mV); buf_1 ss_100C_0v65_50nA 1.32 (sigma 35 mV); and2_1 tt_025C_0v65_10nA 1.54 (sigma 42 mV); and2_1 ss_100C_0v65_10nA 1.34 (sigma 27 mV); and2_1 tt_025C_0v65_50nA 1.56 (sigma 44 mV); and2_1 ss_100C_0v65_50nA 1.32 (sigma 35 mV); ao22_1 tt_025C_0v65_10nA 1.58 (sigma 42 mV); ao22_1 ss_100C_0v65_10nA 1.35 (sigma 26 mV); ao22_1 tt_025C_0v65_50nA 1.48 (sigma 47 mV); ao22_1 ss_100C_0v65_50nA 1.27 (sigma 33 mV); maj3_1 tt_025C_0v65_10nA 1.53 (sigma 44 mV); maj3_1 ss_100C_0v65_10nA 1.38 (sigma 23 mV); maj3_1 tt_025C_0v65_50nA 1.56 (sigma 45 mV); maj3_1 ss_100C_0v65_50nA 1.36 (sigma 30 mV)
- #20: buf_1 tt_025C_0v65_10nA 1.46 (sigma 46 mV); buf_1 ss_100C_0v65_10nA 1.33 (sigma 27 mV); buf_1 tt_025C_0v65_50nA 1.33 (sigma 49 mV); buf_1 ss_100C_0v65_50nA 1.26 (sigma 37 mV); and2_1 tt_025C_0v65_10nA 1.40 (sigma 48 mV); and2_1 ss_100C_0v65_10nA 1.24 (sigma 32 mV); and2_1 tt_025C_0v65_50nA 1.12 (sigma 57 mV); and2_1 ss_100C_0v65_50nA 1.20 (sigma 38 mV); ao22_1 tt_025C_0v65_10nA 1.30 (sigma 50 mV); ao22_1 ss_100C_0v65_10nA 1.27 (sigma 29 mV); ao22_1 tt_025C_0v65_50nA 1.19 (sigma 53 mV); ao22_1 ss_100C_0v65_50nA 1.10 (sigma 40 mV); maj3_1 tt_025C_0v65_10nA 1.51 (sigma 41 mV); maj3_1 ss_100C_0v65_10nA 1.28 (sigma 28 mV); maj3_1 tt_025C_0v65_50nA 1.40 (sigma 45 mV); maj3_1 ss_100C_0v65_50nA 1.13 (sigma 41 mV)
- #21: buf_1 tt_025C_0v65_10nA 1.47 (sigma 41 mV); buf_1 ss_100C_0v65_10nA 1.42 (sigma 23 mV); buf_1 tt_025C_0v65_50nA 1.48 (sigma 47 mV); buf_1 ss_100C_0v65_50nA 1.28 (sigma 35 mV); and2_1 tt_025C_0v65_10nA 1.48 (sigma 40 mV); and2_1 ss_100C_0v65_10nA 1.41 (sigma 21 mV); and2_1 tt_025C_0v65_50nA 1.40 (sigma 49 mV); and2_1 ss_100C_0v65_50nA 1.19 (sigma 40 mV); ao22_1 tt_025C_0v65_10nA 1.47 (sigma 45 mV); ao22_1 ss_100C_0v65_10nA 1.36 (sigma 25 mV); ao22_1 tt_025C_0v65_50nA 1.39 (sigma 53 mV); ao22_1 ss_100C_0v65_50nA 1.14 (sigma 40 mV); maj3_1 tt_025C_0v65_10nA 1.38 (sigma 46 mV); maj3_1 ss_100C_0v65_10nA 1.40 (sigma 22 mV); maj3_1 tt_025C_0v65_50nA 1.49 (sigma 48 mV); maj3_1 ss_100C_0v65_50nA 1.19 (sigma 37 mV)
- #23: buf_1 tt_025C_0v65_10nA 1.28 (sigma 50 mV); buf_1 ss_100C_0v65_10nA 1.36 (sigma 27 mV); buf_1 tt_025C_0v65_50nA 1.25 (sigma 59 mV); buf_1 ss_100C_0v65_50nA 1.19 (sigma 42 mV); and2_1 tt_025C_0v65_10nA 1.31 (sigma 48 mV); and2_1 ss_100C_0v65_10nA 1.35 (sigma 26 mV); and2_1 tt_025C_0v65_50nA 1.16 (sigma 61 mV); and2_1 ss_100C_0v65_50nA 1.09 (sigma 47 mV); ao22_1 tt_025C_0v65_10nA 1.31 (sigma 54 mV); ao22_1 ss_100C_0v65_10nA 1.30 (sigma 30 mV); ao22_1 tt_025C_0v65_50nA 1.16 (sigma 65 mV); ao22_1 ss_100C_0v65_50nA 1.04 (sigma 47 mV); maj3_1 tt_025C_0v65_10nA 1.18 (sigma 56 mV); maj3_1 ss_100C_0v65_10nA 1.35 (sigma 27 mV); maj3_1 tt_025C_0v65_50nA 1.29 (sigma 59 mV); maj3_1 ss_100C_0v65_50nA 1.08 (sigma 44 mV)
- #24: buf_1 tt_025C_0v65_10nA 1.47 (sigma 42 mV); buf_1 ss_100C_0v65_10nA 1.50 (sigma 19 mV); buf_1 tt_025C_0v65_50nA 1.37 (sigma 53 mV); buf_1 ss_100C_0v65_50nA 1.16 (sigma 43 mV); and2_1 tt_025C_0v65_10nA 1.38 (sigma 47 mV); and2_1 ss_100C_0v65_10nA 1.47 (sigma 20 mV); and2_1 tt_025C_0v65_50nA 1.32 (sigma 52 mV); and2_1 ss_100C_0v65_50nA 1.25 (sigma 37 mV); ao22_1 tt_025C_0v65_10nA 1.32 (sigma 52 mV); ao22_1 ss_100C_0v65_10nA 1.45 (sigma 22 mV); ao22_1 tt_025C_0v65_50nA 1.34 (sigma 54 mV); ao22_1 ss_100C_0v65_50nA 1.20 (sigma 38 mV); maj3_1 tt_025C_0v65_10nA 1.40 (sigma 45 mV); maj3_1 ss_100C_0v65_10nA 1.50 (sigma 19 mV); maj3_1 tt_025C_0v65_50nA 1.34 (sigma 53 mV); maj3_1 ss_100C_0v65_50nA 1.21 (sigma 38 mV)
- #25: buf_1 tt_025C_0v65_10nA 1.44 (sigma 46 mV); buf_1 ss_100C_0v65_10nA 1.33 (sigma 26 mV); buf_1 tt_025C_0v65_50nA 1.35 (sigma 53 mV); buf_1 ss_100C_0v65_50nA 1.24 (sigma 38 mV); and2_1 tt_025C_0v65_10nA 1.42 (sigma 43 mV); and2_1 ss_100C_0v65_10nA 1.31 (sigma 26 mV); and2_1 tt_025C_0v65_50nA 1.36 (sigma 53 mV); and2_1 ss_100C_0v65_50nA 1.30 (sigma 34 mV); ao22_1 tt_025C_0v65_10nA 1.40 (sigma 49 mV); ao22_1 ss_100C_0v65_10nA 1.31 (sigma 27 mV); ao22_1 tt_025C_0v65_50nA 1.24 (sigma 58 mV); ao22_1 ss_100C_0v65_50nA 1.27 (sigma 33 mV); maj3_1 tt_025C_0v65_10nA 1.35 (sigma 48 mV); maj3_1 ss_100C_0v65_10nA 1.29 (sigma 26 mV); maj3_1 tt_025C_0v65_50nA 1.37 (sigma 50 mV); maj3_1 ss_100C_0v65_50nA 1.28 (sigma 32 mV)

## Pareto front (delay, width, 3-sigma margin)

- load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=2.0, vsw=0.35: 449 ns, 122 sites, margin 1.18, PDP 2.916 fJ, score 1.6679
- load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.35: 457 ns, 95 sites, margin 1.14, PDP 2.973 fJ, score 1.5006
- load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.0, tail_l=1.0, vsw=0.35: 460 ns, 95 sites, margin 1.24, PDP 2.991 fJ, score 1.5099
- load_model=pfet_01v8, load_w=0.65, load_l=0.18, tail_w=1.29, tail_l=2.0, vsw=0.35: 461 ns, 122 sites, margin 1.27, PDP 2.997 fJ, score 1.7145

## Choice

Chosen: load_model=pfet_01v8, load_w=0.65, load_l=0.15, tail_w=1.29, tail_l=1.0, vsw=0.35 (lowest score among those meeting the floor).

Written to acscl/cells/sizes.json: every STSCL cell clean through the cell flow with it, and reports/stscl_mismatch (200 samples, rewritten by this run) meets the 3-sigma figure at every gate and corner.

## Time

Wall 36.1 min for 25 candidates (25 evaluated, the rest from the cache). Made by `make size-unit SIZE_ARGS=--write` at commit 95e841c.
