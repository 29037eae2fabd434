# Sizing acscl_cmos__aoi21_1

Search: round 0 evaluates the start point and INITIAL seeded random grid points; every later round evaluates the unvisited neighbours of the best candidate so far: one grid step in one knob, and with two knobs (STSCL) also one step in both, so the search can slide along the pair's area floor (a diagonal on the W-L grid); it stops when the best's neighbourhood is all visited or the budget of candidates is spent. A round's candidates run in parallel over the workers; which candidates are visited depends on the seed, the grids and the results only (not on the number of workers), so a rerun visits the same candidates in the same order.
Score (lower is better), relative to the start point (index 0): S = (t / t0) * (w / w0) ** 0.5 * (a0 / a) ** 0.25 t: the worst delay over every input pin and both edges at the nominal corner (tt 25 C; STSCL at 10 nA), the cell driven by a copy of itself and driving FO4 copies of itself, on the extracted R+C netlists; w: width in sites; a: access points of the pin with fewest. The Pareto front is over (t, w, -a).

Weights: alpha = 0.5 (width), beta = 0.25 (access points).

What is sized: CMOS (a gate from a pull-down expression): the pull-down finger width WN, the pull-up finger width WP and the finger count. STSCL (a series-gated gate): the input pair's W and L. The tail and the loads stay the replica's: every gate's tail mirrors the replica-bias cell's tail through VBN, so I_SS of a gate is I_REF x (its tail W/L over the replica's); VBP is set so the replica's load drops V_SW at I_SS, so a gate keeps V_SW only with the replica's load. Tail W and load W/L are therefore row-wide sizes (the replica and every gate together), not per-cell ones: sizing them per cell would change the cell's current or swing, not size it at a fixed I_SS. The pair keeps at least the start's gate area W*L: its offset sigma goes as 1/sqrt(WL) and the loop runs no Monte Carlo, so it may not buy speed with mismatch.

Grids: wn in [0.42, 0.52, 0.65, 0.8, 1.0]; wp in [0.64, 0.8, 1.0]; fingers in [1, 2].

Seed 1, budget 10 candidates, 4 workers. Every candidate passes Magic and KLayout DRC alone, between taps and in the array, and LVS, is extracted (R+C) and passes every input vector at every corner of its style in the sizing bench before it is scored; a failing one is listed with the stage that stopped it.

## Candidates

| # | sizes | sites | min AP/pin | delay ns (tt_025C_1v80) | delay ns (ss_100C_1v60) | energy fJ (tt) | score | front | status |
|---|---|---|---|---|---|---|---|---|
| 1 | wn=0.65, wp=1.0, fingers=1 | 5 | 2 | 0.206 | 0.31 | 17.47 | 1.000 |  | start |
| 2 | wn=0.52, wp=1.0, fingers=1 | 5 | 2 | 0.199 | 0.3 | 16.43 | 0.965 |  |  |
| 3 | wn=0.65, wp=0.64, fingers=2 | - | - | - | - | - | - | | discarded (layout: acscl_cmos__aoi21_1: layout: no routing in the first 150 placements; first: acscl_cmos__aoi21_1: layout: no channel routing gives every pin ) |
| 4 | wn=0.8, wp=0.8, fingers=2 | - | - | - | - | - | - | | discarded (layout: acscl_cmos__aoi21_1: layout: no routing in the first 150 placements; first: acscl_cmos__aoi21_1: layout: no channel routing gives every pin ) |
| 5 | wn=0.42, wp=1.0, fingers=1 | 5 | 2 | 0.195 | 0.298 | 15.79 | 0.944 | yes |  chosen |
| 6 | wn=0.52, wp=0.8, fingers=1 | 5 | 2 | 0.221 | 0.334 | 15.02 | 1.072 |  |  |
| 7 | wn=0.52, wp=1.0, fingers=2 | - | - | - | - | - | - | | discarded (layout: acscl_cmos__aoi21_1: layout: no routing in the first 150 placements; first: acscl_cmos__aoi21_1: layout: no channel routing gives every pin ) |
| 8 | wn=0.42, wp=0.8, fingers=1 | 5 | 2 | 0.214 | 0.327 | 14.38 | 1.038 |  |  |
| 9 | wn=0.42, wp=1.0, fingers=2 | - | - | - | - | - | - | | discarded (layout: acscl_cmos__aoi21_1: layout: no routing in the first 150 placements; first: acscl_cmos__aoi21_1: layout: no channel routing gives every pin ) |

## Pareto front (delay, width, access points)

- wn=0.42, wp=1.0, fingers=1: 0.195 ns, 5 sites, 2 AP on the worst pin, score 0.944

## Choice

Start: wn=0.65, wp=1.0, fingers=1. Chosen: wn=0.42, wp=1.0, fingers=1 (lowest score).
Gain over the start: delay +5.6% (0.206 -> 0.195 ns), width 5 -> 5 sites, score 1.000 -> 0.944 (+5.6%).
Energy per transition 17.47 -> 15.79 fJ.

Written to the sizes table and verified clean through the whole check flow.

## Time

Wall 335 s for 9 candidates (9 evaluated, 0 from the cache), 4 workers; library layouts for the DRC contexts 43 s. Bench: 10 ngspice runs (one model load each) for 10 candidate-corners.

| where | worker-seconds |
|---|---|
| layout | 335.3 |
| magic (DRC + extraction) | 25.3 |
| klayout (DRC) | 78.3 |
| netgen (LVS) | 0.7 |
| ngspice (bench) | 327.0 |
| other | 0.6 |
