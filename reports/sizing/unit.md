# The STSCL unit

The STSCL unit loop (`make size-unit`): the load (model, W, L), the tail finger (W, L) and the swing V_SW that every STSCL gate and the replica-bias cell share, and the replica-bias cell's amplifier mirror (W, L).

One VBN and one VBP serve a row, set by the replica from its own tail and load copies, so these sizes are one choice for the library (the "unit"), not per cell; the pair stays per cell (loop.py). The loads carry most of a gate's swing variance under mismatch (reports/stscl_mismatch), so the unit is where yield is bought, against output capacitance (delay), headroom (VBP in range at 0.65 V) and width. The bias cell's mirror moves every gate's swing of a row at once (the bias cell alone mismatched: swing sigma 19-36 mV), so it is a knob too; the converter's mirror is not.

Search: as the pair loop (round 0: the start and INITIAL seeded random grid points; then the unvisited one-step neighbours of the best so far), over the grids below, until the budget of candidates is spent or the best's neighbourhood is visited. Best: the lowest score among the scored; while none is scored, the greatest 3-sigma margin among the measured, so the search climbs towards yield first.

A candidate: the bias cell and SET rebuilt with its unit go through the cell flow as `make` runs it (netlist, layout, both DRC decks in the three contexts, extraction, LVS, simulation at every corner with the candidate's bias cell in the loop). Then, with that bias cell in the loop, the sizing bench (size/bench.py) gives each gate's FO4 delay and settled swing at every corner, and the Monte Carlo bench of reports/stscl_mismatch (char/mismatch.py, loop mode: every gate and its own bias copy mismatched) gives mean - 3 sigma of the swing against 4 n U_T, and the count of samples whose swing is below 4 n U_T, from SAMPLES samples per gate and corner. A candidate that fails a check, or whose 3-sigma margin less its sampling error (one standard error of mean - 3 sigma) is not above 1 at every gate and corner (missed, or not decided by SAMPLES samples), or that has any sample below 4 n U_T at any gate and corner (the swing is skewed towards low values at ss, so mean - 3 sigma can read better than the samples), is listed with the reason, where and how many, and not scored.

Score (lower is better), relative to the start (or the first measured candidate): S = (t / t0) * (w / w0) ** ALPHA * (a0 / a) ** BETA t: the mean over SET's gates of each gate's worst FO4 delay at the nominal corner; w: SET's width in sites; a: access points of the worst pin of SET. The Pareto front is over (t, w, -3-sigma margin); PDP (VDD I_SS t) stands beside it.

Weights: ALPHA = 0.5 (width), BETA = 0.25 (access points). Set: acscl_scl__buf_1, acscl_scl__and2_1, acscl_scl__ao22_1, acscl_scl__maj3_1, acscl_scl__tocmos_1 and the replica-bias cell. Grids: load_model in ['pfet_01v8', 'pfet_01v8_hvt']; load_w in [0.5, 0.65]; load_l in [0.15, 0.18, 0.2, 0.24, 0.25, 0.35]; tail_w in [0.65, 1.0, 1.29]; tail_l in [1.0, 2.0]; vsw in [0.25, 0.3, 0.35]; mirror_w in [0.65, 0.665]; mirror_l in [0.15, 0.2, 0.25, 0.3, 0.4].

Seed 1, budget 12 candidates, 8 workers. The Monte Carlo runs 40 samples per gate and corner: a mean - 3 sigma from n samples is known to about sqrt(1 + 3^2 / 2) sigma / sqrt(n) = 0.37 sigma (one standard error): a candidate is scored only when its margin less that error is above 1 at every gate and corner and none of its samples is below 4 n U_T at any; reports/stscl_mismatch (200 samples) decides the figure.

## Candidates

| # | unit | set sites | bias sites | min AP/pin | delay ns (tt_025C_0v65_10nA) | PDP fJ | least swing / V_SW (nominal) | 3-sigma margin (least, where) | samples below 4 n U_T (of 40 per gate and corner) | score | front | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 | 78 | 33 | 2 | 451 | 2.933 | 0.97 | 1.12 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | 1.0 | yes | start chosen |
| 2 | load_l=0.2, load_model=pfet_01v8, load_w=0.5, mirror_l=0.3, mirror_w=0.665, tail_l=2.0, tail_w=0.65, vsw=0.3 | 99 | 47 | 2 | 345 | 2.243 | 0.93 | 0.55 (acscl_scl__and2_1@ss_100C_0v65_50nA) | 1 at and2_1 ss_100C_0v65_10nA, 4 at and2_1 ss_100C_0v65_50nA, 5 at ao22_1 ss_100C_0v65_50nA, 1 at ao22_1 tt_025C_0v65_10nA, 1 at buf_1 ss_100C_0v65_10nA, 2 at buf_1 ss_100C_0v65_50nA, 1 at maj3_1 ss_100C_0v65_10nA, 2 at maj3_1 ss_100C_0v65_50nA | - |  | not scored: 3-sigma margin less its error 0.44, not above 1, at acscl_scl__and2_1@ss_100C_0v65_50nA; 17 samples below 4 n U_T (1 at and2_1 ss_100C_0v65_10nA, 4 at and2_1 ss_100C_0v65_50nA, 5 at ao22_1 ss_100C_0v65_50nA, 1 at ao22_1 tt_025C_0v65_10nA, 1 at buf_1 ss_100C_0v65_10nA, 2 at buf_1 ss_100C_0v65_50nA, 1 at maj3_1 ss_100C_0v65_10nA, 2 at maj3_1 ss_100C_0v65_50nA) |
| 3 | load_l=0.24, load_model=pfet_01v8, load_w=0.5, mirror_l=0.3, mirror_w=0.65, tail_l=2.0, tail_w=0.65, vsw=0.3 | 108 | 47 | - | - | - | - | - | - | - | | failed (acscl_scl__buf_1: DRC not clean) |
| 4 | load_l=0.25, load_model=pfet_01v8_hvt, load_w=0.5, mirror_l=0.15, mirror_w=0.65, tail_l=2.0, tail_w=0.65, vsw=0.25 | 120 | 47 | - | - | - | - | - | - | - | | failed (acscl_scl__bias_1: sim tt_025C_0v65_10nA: margin -0.0901; sim tt_025C_0v65_50nA: margin -0.7875; sim ss_100C_0v65_50nA: margin -0.0629) |
| 5 | load_l=0.15, load_model=pfet_01v8_hvt, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 | 78 | 33 | - | - | - | - | - | - | - | | failed (acscl_scl__buf_1: sim ss_100C_0v65_10nA: margin -0.0141) |
| 6 | load_l=0.15, load_model=pfet_01v8, load_w=0.5, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 | 83 | 33 | 2 | 435 | 2.828 | 0.99 | 1.00 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | - |  | not scored: 3-sigma margin less its error 0.91, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA |
| 7 | load_l=0.18, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 | 78 | 33 | 2 | 464 | 3.014 | 0.99 | 1.22 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | 1.0278 | yes |  |
| 8 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.0, vsw=0.35 | 78 | 35 | 2 | 453 | 2.947 | 0.97 | 1.18 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | 1.005 | yes |  |
| 9 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=2.0, tail_w=1.29, vsw=0.35 | 102 | 46 | 2 | 443 | 2.876 | 0.98 | 1.19 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | 1.1216 | yes |  |
| 10 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.3 | 78 | 33 | 2 | 359 | 2.330 | 0.95 | 0.73 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 1 at and2_1 ss_100C_0v65_10nA, 3 at and2_1 ss_100C_0v65_50nA, 1 at ao22_1 ss_100C_0v65_10nA, 3 at ao22_1 ss_100C_0v65_50nA, 1 at maj3_1 ss_100C_0v65_10nA, 1 at maj3_1 ss_100C_0v65_50nA | - |  | not scored: 3-sigma margin less its error 0.64, not above 1, at acscl_scl__ao22_1@ss_100C_0v65_50nA; 10 samples below 4 n U_T (1 at and2_1 ss_100C_0v65_10nA, 3 at and2_1 ss_100C_0v65_50nA, 1 at ao22_1 ss_100C_0v65_10nA, 3 at ao22_1 ss_100C_0v65_50nA, 1 at maj3_1 ss_100C_0v65_10nA, 1 at maj3_1 ss_100C_0v65_50nA) |
| 11 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.665, tail_l=1.0, tail_w=1.29, vsw=0.35 | 78 | 33 | 2 | 452 | 2.936 | 0.97 | 1.13 (acscl_scl__ao22_1@ss_100C_0v65_50nA) | 0 | 1.0012 | yes |  |
| 12 | load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.2, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 | 78 | 33 | 2 | 429 | 2.792 | 0.94 | 0.91 (acscl_scl__and2_1@ss_100C_0v65_50nA) | 1 at and2_1 ss_100C_0v65_50nA, 1 at buf_1 ss_100C_0v65_50nA, 1 at maj3_1 tt_025C_0v65_50nA | - |  | not scored: 3-sigma margin less its error 0.82, not above 1, at acscl_scl__and2_1@ss_100C_0v65_50nA; 3 samples below 4 n U_T (1 at and2_1 ss_100C_0v65_50nA, 1 at buf_1 ss_100C_0v65_50nA, 1 at maj3_1 tt_025C_0v65_50nA) |

## Monte Carlo of the measured candidates: mean - 3 sigma / 4 n U_T and the samples below 4 n U_T, gate by corner

- #1: and2_1 ss_100C_0v65_10nA 1.40 (sigma 23 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.16 (sigma 41 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.47 (sigma 45 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.49 (sigma 48 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.35 (sigma 26 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.12 (sigma 39 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.46 (sigma 44 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.41 (sigma 49 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.42 (sigma 22 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.19 (sigma 40 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.54 (sigma 38 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.42 (sigma 50 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.42 (sigma 21 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.20 (sigma 36 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.37 (sigma 47 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.48 (sigma 47 mV, 0 of 40 below)
- #2: and2_1 ss_100C_0v65_10nA 0.91 (sigma 36 mV, 1 of 40 below); and2_1 ss_100C_0v65_50nA 0.55 (sigma 58 mV, 4 of 40 below); and2_1 tt_025C_0v65_10nA 0.76 (sigma 58 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 0.84 (sigma 55 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 0.91 (sigma 39 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 0.57 (sigma 54 mV, 5 of 40 below); ao22_1 tt_025C_0v65_10nA 0.77 (sigma 54 mV, 1 of 40 below); ao22_1 tt_025C_0v65_50nA 0.89 (sigma 51 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 0.93 (sigma 37 mV, 1 of 40 below); buf_1 ss_100C_0v65_50nA 0.65 (sigma 53 mV, 2 of 40 below); buf_1 tt_025C_0v65_10nA 1.00 (sigma 48 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.04 (sigma 47 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 0.89 (sigma 37 mV, 1 of 40 below); maj3_1 ss_100C_0v65_50nA 0.59 (sigma 53 mV, 2 of 40 below); maj3_1 tt_025C_0v65_10nA 0.85 (sigma 53 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 0.92 (sigma 53 mV, 0 of 40 below)
- #6: and2_1 ss_100C_0v65_10nA 1.38 (sigma 25 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.07 (sigma 48 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.28 (sigma 54 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.11 (sigma 64 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.30 (sigma 31 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.00 (sigma 47 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.29 (sigma 52 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.18 (sigma 60 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.36 (sigma 26 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.09 (sigma 48 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.36 (sigma 47 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.19 (sigma 62 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.35 (sigma 27 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.08 (sigma 44 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.18 (sigma 56 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.29 (sigma 59 mV, 0 of 40 below)
- #7: and2_1 ss_100C_0v65_10nA 1.49 (sigma 19 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.26 (sigma 37 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.41 (sigma 46 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.31 (sigma 53 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.44 (sigma 22 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.22 (sigma 37 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.38 (sigma 50 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.56 (sigma 42 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.52 (sigma 18 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.27 (sigma 36 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.52 (sigma 40 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.32 (sigma 55 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.47 (sigma 20 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.30 (sigma 33 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.31 (sigma 48 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.42 (sigma 48 mV, 0 of 40 below)
- #8: and2_1 ss_100C_0v65_10nA 1.31 (sigma 27 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.25 (sigma 35 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.32 (sigma 51 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.41 (sigma 46 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.34 (sigma 25 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.18 (sigma 37 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.38 (sigma 47 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.47 (sigma 47 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.33 (sigma 26 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.24 (sigma 38 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.38 (sigma 47 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.37 (sigma 52 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.26 (sigma 28 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.27 (sigma 32 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.38 (sigma 46 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.41 (sigma 49 mV, 0 of 40 below)
- #9: and2_1 ss_100C_0v65_10nA 1.25 (sigma 30 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.25 (sigma 37 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.54 (sigma 41 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.35 (sigma 47 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.27 (sigma 29 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.19 (sigma 37 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.49 (sigma 45 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.49 (sigma 45 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.22 (sigma 32 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.31 (sigma 32 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.49 (sigma 44 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.55 (sigma 42 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.20 (sigma 32 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.28 (sigma 31 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.47 (sigma 44 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.45 (sigma 46 mV, 0 of 40 below)
- #10: and2_1 ss_100C_0v65_10nA 0.93 (sigma 36 mV, 1 of 40 below); and2_1 ss_100C_0v65_50nA 0.77 (sigma 48 mV, 3 of 40 below); and2_1 tt_025C_0v65_10nA 1.04 (sigma 47 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.05 (sigma 51 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 0.90 (sigma 40 mV, 1 of 40 below); ao22_1 ss_100C_0v65_50nA 0.73 (sigma 45 mV, 3 of 40 below); ao22_1 tt_025C_0v65_10nA 1.04 (sigma 46 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 0.95 (sigma 52 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 0.96 (sigma 35 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 0.78 (sigma 50 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.12 (sigma 40 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 0.96 (sigma 53 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 0.97 (sigma 33 mV, 1 of 40 below); maj3_1 ss_100C_0v65_50nA 0.81 (sigma 43 mV, 1 of 40 below); maj3_1 tt_025C_0v65_10nA 0.93 (sigma 50 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.02 (sigma 50 mV, 0 of 40 below)
- #11: and2_1 ss_100C_0v65_10nA 1.41 (sigma 23 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 1.16 (sigma 41 mV, 0 of 40 below); and2_1 tt_025C_0v65_10nA 1.47 (sigma 44 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.50 (sigma 48 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.35 (sigma 26 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.13 (sigma 39 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.47 (sigma 44 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.41 (sigma 49 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.42 (sigma 22 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.20 (sigma 40 mV, 0 of 40 below); buf_1 tt_025C_0v65_10nA 1.55 (sigma 38 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.42 (sigma 50 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.42 (sigma 21 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.21 (sigma 36 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.37 (sigma 47 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.49 (sigma 47 mV, 0 of 40 below)
- #12: and2_1 ss_100C_0v65_10nA 1.33 (sigma 26 mV, 0 of 40 below); and2_1 ss_100C_0v65_50nA 0.91 (sigma 51 mV, 1 of 40 below); and2_1 tt_025C_0v65_10nA 1.43 (sigma 45 mV, 0 of 40 below); and2_1 tt_025C_0v65_50nA 1.29 (sigma 50 mV, 0 of 40 below); ao22_1 ss_100C_0v65_10nA 1.30 (sigma 28 mV, 0 of 40 below); ao22_1 ss_100C_0v65_50nA 1.03 (sigma 40 mV, 0 of 40 below); ao22_1 tt_025C_0v65_10nA 1.34 (sigma 49 mV, 0 of 40 below); ao22_1 tt_025C_0v65_50nA 1.35 (sigma 49 mV, 0 of 40 below); buf_1 ss_100C_0v65_10nA 1.29 (sigma 28 mV, 0 of 40 below); buf_1 ss_100C_0v65_50nA 1.08 (sigma 43 mV, 1 of 40 below); buf_1 tt_025C_0v65_10nA 1.37 (sigma 46 mV, 0 of 40 below); buf_1 tt_025C_0v65_50nA 1.23 (sigma 54 mV, 0 of 40 below); maj3_1 ss_100C_0v65_10nA 1.29 (sigma 27 mV, 0 of 40 below); maj3_1 ss_100C_0v65_50nA 1.00 (sigma 44 mV, 0 of 40 below); maj3_1 tt_025C_0v65_10nA 1.32 (sigma 46 mV, 0 of 40 below); maj3_1 tt_025C_0v65_50nA 1.15 (sigma 57 mV, 1 of 40 below)

## Pareto front (delay, width, 3-sigma margin)

- load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=2.0, tail_w=1.29, vsw=0.35: 443 ns, 102 sites, margin 1.19, PDP 2.876 fJ, score 1.1216
- load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35: 451 ns, 78 sites, margin 1.12, PDP 2.933 fJ, score 1.0
- load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.665, tail_l=1.0, tail_w=1.29, vsw=0.35: 452 ns, 78 sites, margin 1.13, PDP 2.936 fJ, score 1.0012
- load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.0, vsw=0.35: 453 ns, 78 sites, margin 1.18, PDP 2.947 fJ, score 1.005
- load_l=0.18, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35: 464 ns, 78 sites, margin 1.22, PDP 3.014 fJ, score 1.0278

## Choice

Chosen: load_l=0.15, load_model=pfet_01v8, load_w=0.65, mirror_l=0.15, mirror_w=0.65, tail_l=1.0, tail_w=1.29, vsw=0.35 (lowest score among those meeting the floor, no sample below it).

Written to acscl/cells/sizes.json: every STSCL cell clean through the cell flow with it, and reports/stscl_mismatch (200 samples, rewritten by this run) meets the 3-sigma figure at every gate and corner.

## Time

Wall 0.0 min for 12 candidates (0 evaluated, the rest from the cache). Made by `make size-unit SIZE_ARGS=--write` at commit 763eb3c.
