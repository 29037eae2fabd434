# Sizing acscl_scl__buf_1

Search: round 0 evaluates the start point and INITIAL seeded random grid points; every later round evaluates the unvisited neighbours of the best candidate so far: one grid step in one knob, and with two knobs (STSCL) also one step in both, so the search can slide along the pair's area (a diagonal on the W-L grid); it stops when the best's neighbourhood is all visited or the budget of candidates is spent. A round's candidates run in parallel over the workers; which candidates are visited depends on the seed, the grids and the results only (not on the number of workers), so a rerun visits the same candidates in the same order.
Yield (STSCL): a smaller pair is faster for the stage that drives it and has a larger input offset, which meets its driver's worst swing in a chain. A candidate that passes the bench goes through the Monte Carlo chain of reports/stscl_mismatch (char/mismatch.py, chain mode: SIM.mc_chain_stages copies of the candidate in series, each its own draw, on the sample's mismatched replica-bias cell) at every STSCL corner, SAMPLES samples each, with the floor 4 n U_T of the candidate's own pair. It is scored only when its chain meets the figure as the unit loop judges it (verdicts.unit_yield: mean - 3 sigma of the least stage, less one standard error, above the floor, and no sample below the floor or resolving the wrong way, at every corner); otherwise it is listed with where it missed. While none is scored, the best is the measured candidate with the greatest margin, so the search climbs towards yield first.
Score (lower is better), relative to the start point (or the first candidate that passed the bench): S = (t / t0) * (w / w0) ** 0.5 * (a0 / a) ** 0.25 t: the worst delay over every input pin and both edges at the nominal corner (tt 25 C; STSCL at 10 nA), the cell driven by a copy of itself and driving FO4 copies of itself, on the extracted R+C netlists; w: width in sites; a: access points of the pin with fewest. The Pareto front is over (t, w, -a) among the scored.

Weights: alpha = 0.5 (width), beta = 0.25 (access points).

What is sized: CMOS (a gate from a pull-down expression): the pull-down finger width WN, the pull-up finger width WP and the finger count. STSCL (a series-gated gate): the input pair's W and L. The tail and the loads stay the replica's: every gate's tail mirrors the replica-bias cell's tail through VBN, so I_SS of a gate is I_REF x (its tail W/L over the replica's); VBP is set so the replica's load drops V_SW at I_SS, so a gate keeps V_SW only with the replica's load. Tail W and load W/L are therefore row-wide sizes (the replica and every gate together), not per-cell ones: sizing them per cell would change the cell's current or swing, not size it at a fixed I_SS. The unit loop (size/unit.py) chooses them, with V_SW, once for the library. The pair's W and L run from the kit's minimum up: its offset sigma goes as 1/sqrt(WL), and the loop judges each candidate by the chain yield (size/loop.py), so a pair buys speed with mismatch only as far as the chain allows.

Grids: pair_w in [0.42, 0.5, 0.65, 0.8, 1.0]; pair_l in [0.15, 0.25, 0.3, 0.5, 0.65, 0.8, 1.0].

Seed 1, budget 8 candidates, 2 workers. Every candidate passes Magic and KLayout DRC alone, between taps and in the array, and LVS, is extracted (R+C) and passes every input vector at every corner of its style in the sizing bench before it is scored; a failing one is listed with the stage that stopped it. An STSCL candidate that passes the bench is scored only when its chain meets the yield figure (40 samples per corner); the chain column gives its least mean - 3 sigma over the floor.

## Candidates

| # | sizes | sites | min AP/pin | delay ns (tt_025C_0v65_10nA) | delay ns (ss_100C_0v65_10nA) | delay ns (tt_025C_0v65_50nA) | delay ns (ss_100C_0v65_50nA) | swing margin (min over corners, of V_SW) | chain margin | score | front | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pair_l=0.65, pair_w=0.8 | 11 | 2 | 386 | 369 | 97.3 | 83.1 | +0.184 | 1.05 | 1.000 |  | start not scored (chain yield: margin 1.05 at ss_100C_0v65_50nA; less its error 0.98, not above 1, at ss_100C_0v65_50nA) |
| 2 | pair_l=0.65, pair_w=0.5 | 11 | 2 | 295 | 289 | 76.3 | 65.6 | +0.182 | 0.98 | 0.763 |  | not scored (chain yield: margin 0.98 at ss_100C_0v65_50nA; less its error 0.91, not above 1, at ss_100C_0v65_50nA) |
| 3 | pair_l=0.3, pair_w=0.42 | 11 | 2 | 178 | 183 | 44.7 | 39.3 | +0.182 | 0.96 | 0.462 |  | not scored (chain yield: margin 0.96 at ss_100C_0v65_50nA; less its error 0.89, not above 1, at ss_100C_0v65_50nA) |
| 4 | pair_l=0.5, pair_w=0.42 | 11 | 2 | 235 | 235 | 61.7 | 53.1 | +0.180 | 0.91 | 0.610 |  | not scored (chain yield: margin 0.91 at ss_100C_0v65_50nA; less its error 0.85, not above 1, at ss_100C_0v65_50nA; 1 samples below 4 n U_T at ss_100C_0v65_50nA) |
| 5 | pair_l=0.65, pair_w=0.65 | 11 | 2 | 335 | 323 | 85.5 | 73.2 | +0.183 | 1.03 | 0.869 |  | not scored (chain yield: margin 1.03 at ss_100C_0v65_50nA; less its error 0.96, not above 1, at ss_100C_0v65_50nA) |
| 6 | pair_l=0.65, pair_w=1.0 | 11 | 2 | 446 | 423 | 111 | 94.9 | +0.184 | 1.05 | 1.155 |  | not scored (chain yield: margin 1.05 at ss_100C_0v65_50nA; less its error 0.98, not above 1, at ss_100C_0v65_50nA) |
| 7 | pair_l=0.5, pair_w=0.8 | 11 | 2 | 329 | 316 | 84 | 70.5 | +0.183 | 1.01 | 0.854 |  | not scored (chain yield: margin 1.01 at ss_100C_0v65_50nA; less its error 0.94, not above 1, at ss_100C_0v65_50nA) |
| 8 | pair_l=0.8, pair_w=0.8 | 12 | 2 | 440 | 420 | 111 | 95.5 | +0.184 | 1.05 | 1.191 |  | not scored (chain yield: margin 1.05 at ss_100C_0v65_50nA; less its error 0.97, not above 1, at ss_100C_0v65_50nA) |

## Pareto front (delay, width, access points)

None: no candidate was scored.

## Choice

No choice: no candidate was scored, so nothing is written.

## Time

Wall 0 s for 8 candidates (0 evaluated, 8 from the cache), 2 workers; library layouts for the DRC contexts 0 s. Bench: 0 ngspice runs (one model load each) for 0 candidate-corners.

| where | worker-seconds |
|---|---|
| layout | 0.0 |
| magic (DRC + extraction) | 0.0 |
| klayout (DRC) | 0.0 |
| netgen (LVS) | 0.0 |
| ngspice (bench) | 0.0 |
| other | 0.0 |
