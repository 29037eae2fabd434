# Sizing acscl_scl__or3_1

Search: round 0 evaluates the start point and INITIAL seeded random grid points; every later round evaluates the unvisited neighbours of the best candidate so far: one grid step in one knob, and with two knobs (STSCL) also one step in both, so the search can slide along the pair's area floor (a diagonal on the W-L grid); it stops when the best's neighbourhood is all visited or the budget of candidates is spent. A round's candidates run in parallel over the workers; which candidates are visited depends on the seed, the grids and the results only (not on the number of workers), so a rerun visits the same candidates in the same order.
Score (lower is better), relative to the start point (index 0): S = (t / t0) * (w / w0) ** 0.5 * (a0 / a) ** 0.25 t: the worst delay over every input pin and both edges at the nominal corner (tt 25 C; STSCL at 10 nA), the cell driven by a copy of itself and driving FO4 copies of itself, on the extracted R+C netlists; w: width in sites; a: access points of the pin with fewest. The Pareto front is over (t, w, -a).

Weights: alpha = 0.5 (width), beta = 0.25 (access points).

What is sized: CMOS (a gate from a pull-down expression): the pull-down finger width WN, the pull-up finger width WP and the finger count. STSCL (a series-gated gate): the input pair's W and L. The tail and the loads stay the replica's: every gate's tail mirrors the replica-bias cell's tail through VBN, so I_SS of a gate is I_REF x (its tail W/L over the replica's); VBP is set so the replica's load drops V_SW at I_SS, so a gate keeps V_SW only with the replica's load. Tail W and load W/L are therefore row-wide sizes (the replica and every gate together), not per-cell ones: sizing them per cell would change the cell's current or swing, not size it at a fixed I_SS. The unit loop (size/unit.py) chooses them, with V_SW, once for the library. The pair keeps at least the start's gate area W*L: its offset sigma goes as 1/sqrt(WL) and the loop runs no Monte Carlo, so it may not buy speed with mismatch.

Grids: pair_w in [0.42, 0.5, 0.65, 0.8, 1.0]; pair_l in [0.5, 0.65, 0.8, 1.0].

Seed 1, budget 16 candidates, 8 workers. Every candidate passes Magic and KLayout DRC alone, between taps and in the array, and LVS, is extracted (R+C) and passes every input vector at every corner of its style in the sizing bench before it is scored; a failing one is listed with the stage that stopped it.

## Candidates

| # | sizes | sites | min AP/pin | delay ns (tt_025C_0v65_10nA) | delay ns (ss_100C_0v65_10nA) | delay ns (tt_025C_0v65_50nA) | delay ns (ss_100C_0v65_50nA) | swing margin (min over corners, of V_SW) | score | front | status |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pair_w=0.8, pair_l=0.65 | 17 | 2 | 457 | 469 | 119 | 109 | +0.175 | 1.000 | yes | start chosen |
| 2 | pair_w=0.8, pair_l=1.0 | 19 | 2 | 601 | 612 | 158 | 147 | +0.176 | 1.390 |  |  |
| 3 | pair_w=0.8, pair_l=0.8 | 18 | 2 | 524 | 533 | 136 | 126 | +0.175 | 1.180 |  |  |
| 4 | pair_w=1.0, pair_l=0.65 | 17 | 2 | 527 | 540 | 134 | 124 | +0.176 | 1.154 |  |  |
| 5 | pair_w=0.65, pair_l=0.8 | 18 | 2 | 468 | 482 | 124 | 115 | +0.172 | 1.054 |  |  |
| 6 | pair_w=1.0, pair_l=0.8 | 18 | 2 | 599 | 603 | 153 | 141 | +0.177 | 1.350 |  |  |

## Pareto front (delay, width, access points)

- pair_w=0.8, pair_l=0.65: 457 ns, 17 sites, 2 AP on the worst pin, score 1.000

## Choice

Start: pair_w=0.8, pair_l=0.65. Chosen: pair_w=0.8, pair_l=0.65 (lowest score).
Gain over the start: delay +0.0% (457 -> 457 ns), width 17 -> 17 sites, score 1.000 -> 1.000 (+0.0%).

Written to the sizes table and verified clean through the whole check flow.

## Time

Wall 41 s for 6 candidates (6 evaluated, 0 from the cache), 8 workers; library layouts for the DRC contexts 0 s. Bench: 16 ngspice runs (one model load each) for 24 candidate-corners.

| where | worker-seconds |
|---|---|
| layout | 37.3 |
| magic (DRC + extraction) | 3.6 |
| klayout (DRC) | 0.0 |
| netgen (LVS) | 0.8 |
| ngspice (bench) | 57.0 |
| other | 28.0 |
