# The landing check on 2 cores

`.ci/run` on a clean clone, pinned to two cores (`taskset -c 0,1`), machine otherwise idle.

| run | commit | set-up (venv) | tests | total | result |
|---|---|---|---|---|---|
| 1 | 10d7bad (cell flow and faults only) | 110 s | 4560 s | 78 min | 182 passed; machine shared with other runs (load 9-14), not a timing |
| 2 | 7751dbd (all suites) | 60 s | 3101 s | 52 min 40 s | 227 passed, 6 failed, 6 known failures |
| 3 | 6027a83 (all suites) | 66 s | 2090 s | 35 min 56 s | 232 passed, 1 failed, 6 known failures |
| 4 | 3eb9929 (all suites) | 53 s | 1688 s | 29 min 1 s | 239 passed, 0 failed, no known failures; the other six cores busy with other work (load 6-8) |
| 5 | 2a3db09 (all suites) | 33 s | 1252 s | 21 min 25 s | 240 passed, 0 failed, no known failures; machine otherwise idle |
| 6 | b2750fe (all suites) | 32 s | 1703 s | 28 min 56 s | 270 passed, 0 failed, no known failures; 36 cells; other cores busy with sizing runs |
| 7 | 6a9becc (all suites) | 38 s | 1929 s | 32 min 47 s | 270 passed, 0 failed, no known failures; 36 cells, sized and3/or3/oa22; machine otherwise idle |
| 8 | ef8838e (all suites) | 40 s | 2771 s | 46 min 51 s | 307 passed, 0 failed, no known failures; 43 cells; bench-char on two other cores and a Liberty regeneration on the rest for most of the run (not an idle timing) |
| 9 | 3b128e0 (all suites) | 48 s | 2835 s | 48 min 3 s | 307 passed, 0 failed, no known failures; 43 cells; bench-char on two other cores for the first 33 minutes |
| 10 | 1750fc7 (all suites, brief.toml) | 34 s | 2003 s | 33 min 57 s | 325 passed, 0 failed; empty HOME; the unmet list printed after the summary: 82 of 188 rows; a make run on six other cores for part of it |
| 11 | 28f2713 (all suites, brief.toml) | 34 s | 2227 s | 37 min 42 s | 326 passed, 0 failed; empty HOME; machine otherwise idle; unmet list: 81 of 188 rows |
| 12 | c251fa0 (all suites, brief.toml) | 34 s | 1960 s | 33 min 16 s | 333 passed, 0 failed; empty HOME; machine otherwise idle; unmet list: 81 of 188 rows |
| 13 | c44b83f (all suites, brief.toml) | 36 s | 2119 s | 35 min 58 s | 351 passed, 0 failed; empty HOME; machine otherwise idle; unmet list: 81 of 188 rows |
| 14 | f924a24 (all suites, one-thread runner, tests/cases and fixtures) | 65 s | 3183 s | 54 min 13 s | 390 passed, 0 failed; empty HOME; a 2-core `make` ran on two other cores throughout; unmet list: 94 of 193 rows, 13 of them stale twins that `make` was regenerating (80 once they were committed) |
| 15 | 92b9f2d (DRC sheets, one-section models, one island aim, layouts reused by sizing) | 61 s | 926 s | 16 min 30 s | 435 passed, 0 failed; empty HOME; light work on other cores (a 4-core test run for part of it); projected at 70 cells: 1394 s; unmet list: 89 of 196 rows (the STSCL report twin stale until `make` regenerates it, the cost-per-cell row until `make bench-flow` writes its report) |
| 16 | 6cd8a79 (the head that resolves the landing-check-time issue) | 47 s | 569 s | 10 min 18 s | 436 passed, 0 failed; empty HOME; machine otherwise idle; projected at 70 cells: 831 s; unmet list: 80 of 196 rows |
| 17 | 082e06b (a DRC sheet's failure recorded for its cells, not rerun; STSCL report twin regenerated) | 47 s | 617 s | 11 min 7 s | 437 passed, 0 failed; empty HOME; machine otherwise idle; projected at 70 cells: 901 s; unmet list: 80 of 196 rows, none stale |
| 18 | 5ece980 (STSCL mismatch: make mismatch and its report, the short form in CI) | 44 s | 528 s | 9 min 32 s | 473 passed, 0 failed; empty HOME; machine otherwise idle; projected at 70 cells: 753 s; unmet list: 91 of 211 rows, none stale (the 11 mismatch figures among them, measured) |
| 19 | 8d556f5 (mismatch report rerun from a clean clone; the LEF fault's edit moved into its test) | 38 s | 482 s | 8 min 40 s | 484 passed, 0 failed; empty HOME; machine otherwise idle; projected at 70 cells: 677 s; unmet list: 91 of 211 rows, none stale |
| 20 | 74adf2b (LVS sees sizes, ports and empty layouts; every cell verdict a pure function tested at its limits; physical DRC cases; reports rerun for their code) | 52 s | 650 s | 11 min 42 s | 790 passed, 0 failed; empty HOME; machine otherwise idle; 43 cells clean, 40 faults caught, 13 verdict gates with every required case; projected at 70 cells: 923 s; unmet list: 91 of 237 rows, none stale |
| 21 | 494a3cc (after a second read: one .subckt parser, a DRC listing of count 0 garbled, reports naming their run, reports rerun) | 49 s | 604 s | 10 min 53 s | 790 passed, 0 failed; empty HOME; machine otherwise idle; 43 cells clean, 40 faults caught, 13 verdict gates with every required case; projected at 70 cells: 846 s; unmet list: 91 of 237 rows, none stale |
| 22 | b66515b (the STSCL unit loop, the unit chosen, reports and views rerun) | 44 s | 684 s | 12 min 8 s | 813 passed, 4 failed: the Verilog views (written before the Liberty they read), tocmos's driven arc (12-13% off at tt 50 nA, past its table at ss 10 nA), test_08's tail; empty HOME; a 6-core test run on the other cores; unmet list: 80 of 238 rows |
| 23 | fe44cc7 (tocmos's Liberty from a recording of its driver's edge at every load, views after the Liberty) | 37 s | 653 s | 11 min 30 s | 817 passed, 0 failed; empty HOME; machine otherwise idle; 43 cells clean, 40 faults caught, 14 verdict gates with every required case; projected at 70 cells: 833 s; unmet list: 77 of 238 rows, none stale |
| 24 | 4fdb9e3 (run 23's row) | 36 s | 662 s | 11 min 38 s | 817 passed, 0 failed; empty HOME; machine otherwise idle; unmet list: 77 of 238 rows, none stale |
| 25 | c0e5693 (after a read of the whole change: leader and miss list tested, runs named) | 39 s | 710 s | 12 min 29 s | 825 passed, 0 failed; empty HOME; machine otherwise idle; 43 cells clean, 40 faults caught, 14 verdict gates with every required case; unmet list: 77 of 238 rows, none stale |
| 26 | 49ce830 (Liberty at the slowest sensitizing state, every arc driven, the Liberty gates, the draw's faults) | 112 s | 2036 s | 35 min 48 s | 941 passed, 0 failed; empty HOME; `make bench-char` on six other cores throughout (not an idle timing); 43 cells clean, 51 faults caught, 19 verdict gates with every required case; unmet list: 78 of 253 rows, none stale |
| 27 | c491c5e (run 26's head, the regeneration's AOI compound aoi21_1 at every corner) | 68 s | 2306 s | 39 min 34 s | 941 passed, 0 failed; empty HOME; `make`, `make liberty`, `make views`, `make compare` and `make kitxor` on six other cores throughout (not an idle timing); 43 cells clean, 51 faults caught, 19 verdict gates with every required case; unmet list: 78 of 253 rows, none stale |
| 28 | 144c81b (issue 50's first part: narrower CMOS cells, the width floor) | 88 s | 1781 s | 31 min 9 s | 957 passed, 1 failed: test_13's record of aoi22_1 against its reference (its drawing changed at 5eedf65 from the same devices: ss margin 0.0994 -> 0.0995; fixed in 3836c7c by a reference that names the drawing); empty HOME; machine otherwise idle; 43 cells clean, 51 faults caught, 20 verdict gates with every required case; unmet list: 93 of 274 rows, 20 of them stale twins (reports/stscl_cells and stscl_mismatch, whose hashes cover flow.py and verdicts.py) until their commands rerun |
| 29 | bc1dda2 (run 28's fix, reports/stscl_cells and stscl_mismatch rerun) | 60 s | 1643 s | 28 min 23 s | 958 passed, 0 failed; empty HOME; machine otherwise idle; 43 cells clean, 51 faults caught, 20 verdict gates with every required case; unmet list: 71 of 274 rows, none stale |
| 30 | 77e19ba (issue 35's head, issue 50's first part) | - | - | 26 min 48 s | 958 passed, 0 failed; empty HOME; 2 cores of an otherwise idle machine; 51 faults caught, 20 verdict gates with every required case; unmet list: 71 of 274 rows, none stale |
| 31 | f724654 (issue 50: tap pitch 65 sites, nor3_1/buf_2/or2_1 4 sites, oai22_1/aoi22_1 5, block LVS finger by finger) | - | 2120 s | 36 min 20 s | 972 passed, 0 failed; empty HOME; 2 cores while flows ran on the other six; 52 faults caught, 20 verdict gates with every required case; unmet list: 68 of 275 rows, none stale |
| 32 | 8e73f0a (issue 51: STSCL gates on two rows) | - | 2123 s | about 38 min | 983 passed, 4 failed: the LEF against Magic's (VNB pin under the upper row), the Liberty driven check at ss 10 nA (or2_1's slew axis), two test_15 cases (buf_1's load L off ends as a pin-matching failure); 50 of 52 faults caught; fixed at b0dd320 and a20ba68 |
| 36 | a706ab0 (issue 51's first part with run 32's fixes; runs 33 to 35 were cut off with their session) | 55 s | 1880 s | 32 min 15 s | 987 passed, 0 failed; empty HOME; 2 cores while layout trials ran on others; 52 faults caught, 20 verdict gates with every required case; unmet list: 75 of 289 rows |
| 37 | f4526cd (issue 51: and2_1/or2_1 13 sites, and3_1/or3_1 17, tocmos_1 17; issue 52's part) | 53 s | 2990 s | 50 min 43 s | 1020 passed, 1 failed: test_06's committed views against regenerated (the datasheets read the renamed delay column of reports/stscl_cells as None; fixed in e267c16); empty HOME; 2 cores while `make views` and layout timings ran on others; 52 faults caught; unit loop 1327 s (605 in run 36): every candidate unit rebuilds the STSCL layouts, whose searches e267c16 bounds tighter; unmet list 75 of 289 rows |
| 39 | 9358d39 (issue 50: buf_1 at 3 sites, one width per row; views, Liberty, kit comparison and block regenerated) | 42 s | 1414 s | 24 min 16 s | 1028 passed, 0 failed; empty HOME; 2 cores (`taskset -c 0,1`) while flows and helpers' runs used the other six; 52 faults caught, 20 verdict gates; unmet list: 73 of 289 rows, no CMOS width row |
| 40 | a052e0b (issue 51: ao22_1/oa22_1/mux2_1 at 18 sites, the block's bias rails as followpins; issue 52: the C_L split, the unit loop's below-floor count and mirror knob) | 67 s | 2078 s | 35 min 45 s | 1154 passed, 0 failed; empty HOME; 2 cores while `make`, Liberty and the mismatch run used the other six; 52 faults caught, 21 verdict gates; unmet list: 68 of 290 rows |
| 41 | 317c36e (issue 51: maj3_1 at 19 sites with met1 over the rows) | 38 s | 1485 s | 25 min 23 s | 1154 passed, 1 failed: test_13's reference record of maj3_1, whose drawing changed (tt 50 nA margin 0.1977 -> 0.1707; fixed in 88930f1 by a reference for the new drawing); empty HOME; 2 cores while reports were rerun on four others |
| 42 | bda79bd (run 41's fix; one reader for extracted netlists, reports rerun on it) | 37 s | 1702 s | 28 min 59 s | 1155 passed, 0 failed; empty HOME; 2 cores of an otherwise idle machine; 52 faults caught, 21 verdict gates with every required case; unmet list: 68 of 290 rows; projected at 70 cells 36.5 min (time.check_at_70 listed) |
| 43 | 2fd1096 (the previous session's work, recovered as uncommitted changes and committed whole) | - | 1214 s | 20 min 53 s | 1155 passed, 0 failed; empty HOME; 2 cores while `make` ran on six others; 52 faults caught, 21 verdict gates with every required case; unmet list: 67 of 290 rows |
| 44 | 7f4e0e6 (issue 52: the unit and pair loops rerun, the library regenerated on them) | 51 s | 3140 s | 53 min 11 s | 1163 passed, 2 failed: test_03 still held that the committed unit had no mirror field (the unit loop's write step writes it, same values); test_06 found mux2_1's datasheet and three Verilog specify blocks written before the Liberty (`make views` ran before `make liberty`); both fixed in 82703e2; empty HOME; 2 cores while reports were rerun on six others; test_18's short unit loop 1886 s (its random candidate 1378 s) |
| 45 | 82703e2 (run 44's fixes, the views after the Liberty) | 51 s | 3230 s | 54 min 41 s | 1165 passed, 0 failed; empty HOME; 2 cores, the other six idle but for a run of test_18 on another branch in its first 40 min; 52 faults caught, 21 verdict gates with every required case; unmet list: 67 of 290 rows; test_18's short unit loop 1953 s (the start 519 s, the random candidate 1434 s), the whole run within 60 min but not well within it |
| 46 | fe2dbc2 (issue 59: extracted loads, the routed column, the chain of four, the unit's pair; the reports regenerated) | 90 s | 3011 s | 51 min 41 s | 1260 passed, 1 failed: test_21's licon.14 case built issue 52's unit without the pair the unit now requires (fixed in 5a99558); empty HOME; 2 cores while a unit loop ran on the six others; 52 faults caught, 23 verdict gates with every required case; unmet list: 81 of 334 rows (15 of them the chain rows added here); test_18 361 s (its short loop now copies the start's gate layouts), test_04 741 s, test_07 965 s |
| 47 | 5a99558 (run 46's fix) | 94 s | 3087 s | 53 min 1 s | 1261 passed, 0 failed; empty HOME; 2 cores, the other six idle but for about 5 min of layout runs; 52 faults caught, 23 verdict gates with every required case; unmet list: 81 of 334 rows; test_04 857 s (the report benches now carry extracted loads), test_07 906 s, test_18 356 s; within 60 min but not well within it; projected at 70 cells 71.6 min (time.check_at_70 listed) |
| 48 | 8cdcd1e (issue 59: the pair loop judged by the chain, the narrow pair's access count, two-finger loads, the Liberty guard) | 85 s | 3297 s | 56 min 22 s | 1286 passed, 0 failed; empty HOME; 2 cores while helpers ran layout and flow runs on four to six others; 52 faults caught, 23 verdict gates with every required case; unmet list: 81 of 334 rows; test_07 990 s, test_04 867 s, test_18 417 s, test_08 70 s (34 s in run 47: the short loop now runs each candidate's chain); within 60 min but not well within it |
| 49 | bd1c7de (issue 59: small-pair layouts, four replicas, the front's starts) | 79 s | 3544 s | 60 min 23 s | 1315 passed, 0 failed; empty HOME; 2 cores while unit-candidate runs and layout comparisons kept the six other cores busy the whole time; 52 faults caught, 23 verdict gates with every required case; unmet list: 81 of 334 rows; test_07 1012 s, test_04 982 s, test_18 400 s, test_13 283 s; over 60 min under this load (run 48, 56 min, had four to six cores busy) |

Run 2, time per test file (s): cells 1789 (the session's whole cell flow: layout 579, DRC 843,
extraction 42, LVS 5, simulation 1951 cell-seconds over 30 cells), faults 750, views 10,
Liberty 192, sizing 172, block 161, kit XOR 24. Its 6 failures were one test, the committed
Liberty against a regeneration: the comparison read the library's closing brace as part of the
last cell (fixed), and STSCL tables at 10 nA differ from a regeneration by about 2% (the files
were regenerated from the current cells). The fault file has since stopped laying the library
out a second time for the array-without-taps fault (about 6 of its 12.5 minutes).

Summary of run 2: 30 cells checked, 30 clean; 15 planted faults, 15 caught (each by name, with
the check that caught it); block: route DRC 0, antenna 0, Magic DRC 0, KLayout DRC 0, LVS match,
extracted simulation adds; known failures listed with their reasons (STSCL driven arcs against
their tables, oa21_1 missing from the 50 nA Liberty files).

Run 3: the fault file no longer lays the library out twice, and the Liberty files match a
regeneration but for one entry: fall_transition of the STSCL tt 10 nA file at the 1063 ns input
slew comes out 60.47 ps on 2 cores and 61.95 ps on 8 (ngspice threads its device evaluation).
That comparison is now a reported known failure (not strict) until the bench is made
independent of the thread count.

Run 4: the STSCL Liberty is characterized with the edges a library buffer gives each cell's
pair (driven arcs within 4.3%), oa21_1 is back in the 50 nA files (its grid had stalled on the
KLU solver), and the regenerated files match the committed ones written on four cores (the
thread-count difference of run 3 is gone with KLU). Time per test file (s): cells 1299 (layout
554, DRC 600, extraction 32, LVS 5, simulation 1333 cell-seconds), faults 62, views 5, Liberty
139, sizing 92, block 76, kit XOR 12. Summary: 30 cells checked, 30 clean; 15 planted faults,
15 caught; block route DRC 0, antenna 0, Magic DRC 0, KLayout DRC 0, LVS match, simulation adds;
'239 passed, 0 failed'.

Run 5: the sized cells and the faster channel search (layouts byte-identical for the cells that
existed before it). Time per test file (s): cells 920, faults 41, views 4, Liberty 120, sizing
72, block 79, kit XOR 12; '240 passed, 0 failed'.

Run 6: 36 cells (CMOS buf_1, nand3_1, nor3_1; STSCL and3_1, or3_1, oa22_1 added, all in the
block). Time per test file (s): cells 1203, faults 44, views 8, Liberty 160, sizing 118, block
138, kit XOR 29; '270 passed, 0 failed'.

Run 7: the head with every STSCL logic gate sized. Time per test file (s): cells 1446 (36 cells),
faults 59, views 8, Liberty 177, sizing 103, block 106, kit XOR 25; summary: 36 cells checked,
36 clean; 15 planted faults, 15 caught; block route DRC 0, antenna 0, Magic DRC 0, KLayout DRC 0,
LVS match, simulation adds; '270 passed, 0 failed'.

Run 8: STSCL Liberty timed on the differential of each pair, the driven check at four cases of
driver and cell load, and seven new cells (STSCL mux2_1, maj3_1; CMOS and2_1, or2_1, inv_8,
nand2_4, nor2_4), the STSCL adder on mux2 and maj3. Time per test file (s): cells 2056 (layout
375, DRC 663, extraction 39, LVS 7, simulation 2742 cell-seconds over 43 cells), faults 36,
views 8, Liberty 216, sizing 328, block 102, kit XOR 20; summary: 43 cells checked, 43 clean;
15 planted faults, 15 caught; block route DRC 0, antenna 0, Magic DRC 0, KLayout DRC 0, LVS
match, simulation adds; '307 passed, 0 failed'. The machine was not idle (bench-char pinned to
two other cores, then a Liberty regeneration on six), so the times are an upper bound.

Run 9: the off-grid and driven decks on ngspice's default solver. Time per test file (s): cells
2119, faults 41, views 8, Liberty 250, sizing 305, block 89, kit XOR 20; summary as run 8
('307 passed, 0 failed'). Again not idle: bench-char ran on two other cores for most of it.

Run 10: brief.toml and its unmet list, skips and xfails counted as failures, the block always
biased by its replica cell. Run from an empty HOME (`HOME=$(mktemp -d)`). Time per test file (s):
cells 1480, faults 31, views 8, Liberty 197, sizing 200, block 72, kit XOR 13, brief 1; summary:
43 cells checked, 43 clean; 15 planted faults, 15 caught; block route DRC 0, antenna 0, Magic
DRC 0, KLayout DRC 0, LVS match, simulation adds; '325 passed, 0 failed'; then `make unmet`:
82 of 188 rows unmet (23 cells of the next release not built, the study's 4 rows and the 4 next-release
rows, the loop's load and tail tuning, 11 CMOS cells wider than the kit's, every
compared CMOS cell slower than the kit at equal input capacitance, 8 leakage ratios above 1, every
STSCL gate wider than its target, 4 STSCL PDPs above 1.2, buf_1 at 166 ns, no tests/fixtures).
One row was a false listing of that commit (the Liberty view row looked for quoted cell names),
fixed in the next.

Run 11: the head that resolves the brief-as-data issue, from an empty HOME, machine otherwise
idle. Time per test file (s): cells 1683, faults 30, views 9, Liberty 212, sizing 204, block 73,
kit XOR 12, brief 2; summary as run 10 ('326 passed, 0 failed': the skip/xfail case was added).
`make unmet` after the summary: 81 of 188 rows unmet: 23 next-release cells not built (13 second
drives, 4 source followers, the latch, 5 latch-merged gates), the study's 4 rows and the next
release's 4, the loop's load and tail tuning, 11 CMOS widths over the kit's, 12 CMOS
delays at equal input capacitance (1.08x to 1.86x, worst oai21_1 B1 FO4 tpHL at 0.4 V), 8 CMOS
leakages over the kit's (1.0003x to 1.32x), 11 STSCL widths over their targets, 4 STSCL PDPs
over 1.2 ln2 VDD V_SW C_L (or3 1.32, ao21 1.22, ao22 1.23, maj3 2.19), buf_1 at 166 ns against
120 ns, and no tests/fixtures yet.

Run 12: the head that resolves the brief-as-data issue (the skip/xfail gate tested on the reports
pytest makes, the kit's LEF read in one place, kit_compare regenerated for that code). From an
empty HOME, machine otherwise idle. Time per test file (s): cells 1435, faults 29, views 7,
Liberty 202, sizing 199, block 71, kit XOR 14, brief 1; summary as run 11 ('333 passed, 0
failed'); the unmet list after it holds the same 81 of 188 rows as run 11, none of them stale.

Run 13: every measure of the brief tested just inside and just past its limit (18 cases added).
From an empty HOME, machine otherwise idle. Time per test file (s): cells 1568, faults 29, views 7,
Liberty 220, sizing 204, block 76, kit XOR 12, brief 1; '351 passed, 0 failed'; the unmet list
after it: the same 81 of 188 rows, none stale.

Run 14: the head that resolves the reproducible-runs issue, less the reports `make` then regenerated
and a fix of a parser test (the waveform file it read is now made at test time). From an empty HOME
(`HOME=$(mktemp -d)`), `make tools` first (Python 3.11, the nine tools, sky130A), the venv from pip
with no cache. Not a timing: `make` ran on a fresh clone on two other cores for the whole run
(the first contended run of this issue, 43 min, had the other cores busy too). Time per test file
(s): cells 1781, faults 73, views 16, Liberty 602, sizing 434, block 122, kit XOR 39 (now every
sky130 standard-cell library, hdll included), brief 2, reproducible runs 92, parsers 0; '390
passed, 0 failed'. The same commit's `make` on two cores took 48 min 25 s (reports/time.md). The
unmet list measured from this run's records against the reports committed after it: 80 of 193
rows (the 23 next-release cells, the study's 4 rows and the next release's 4, the loop's load and
tail tuning, 11 CMOS widths, 12 CMOS delays, 8 CMOS leakage ratios, 11 STSCL widths, 4 STSCL PDPs,
buf_1 at 166 ns); tests/fixtures and the five rows of reproducible runs are met.

Run 15: the cell flow with DRC of many cells' contexts on one sheet per worker (one Magic and one
KLayout run per sheet), ngspice loading one section of the kit's models, the STSCL generator trying
one island aim where no island is aimed, and the sizing loop reusing the library's current layouts.
From an empty HOME on cores 0-1. Time per test file (s): cells 304 (layout 231, DRC 59, extraction 52,
LVS 11, simulation 133 cell-seconds over 43 cells), faults 38, views 11, Liberty 315, sizing 26,
block 100, kit XOR 27, brief 1, reproducible runs 62, flow time 34; '435 passed, 0 failed'; 43 cells
clean, 15 faults caught. The summary's projection to 70 cells (the files that grow with the library
scaled): 1394 s. The unmet list: 89 of 196 rows, 9 more than run 14: the STSCL report's twin is stale
(its hash covers verify/sim.py and flow.py, both changed), so its 13 rows are listed, 8 of them met in
run 14, until `make` rewrites it; and reports/bench_flow.json is not yet written. The two other new
rows are met: the records, DRC sheets and one-section models unchanged, and the projection.

Run 16: the head that resolves the landing-check-time issue, with the reports `make`, `make test`
and `make bench-flow` wrote on a fresh clone on 2 cores. From an empty HOME on cores 0-1, the machine
otherwise idle. Time per test file (s): cells 223, faults 30, views 9, Liberty 104 (the driven check
now one ngspice run per cell and corner), sizing 21, block 67, kit XOR 25, brief 1, reproducible runs
50, flow time 34; '436 passed, 0 failed'; 43 cells clean, 15 faults caught, the block signed off. The
summary's projection to 70 cells: 831 s (13.9 min). The unmet list: 80 of 196 rows, none stale: the
80 of run 14, with the three new rows of the check's time met (records unchanged, cost per cell 0.20x
e541a90's, the check at 70 cells 13.9 min).

Run 17: the head after the review of the landing-check-time change: a sheet whose deck fails or hangs
saves the failure for each of its cells, and check() records it (hung marked) instead of running the
hung deck again cell by cell; the STSCL report's twin regenerated for the flow.py its hash covers. From
an empty HOME on cores 0-1, the machine otherwise idle. Time per test file (s): cells 256, faults 39,
views 11, Liberty 117, sizing 22, block 60, kit XOR 18, brief 1, reproducible runs 56, flow time 32;
'437 passed, 0 failed'; 43 cells clean, 15 faults caught, the block signed off; projection to 70 cells
901 s (15.0 min); the unmet list: 80 of 196 rows, none stale, the three rows of the check's time met.

Runs 26 and 27: the Liberty at the slowest sensitizing state (issue 35). Time per test file (s),
run 26 / 27: cells 341 / 359, faults 51 / 50, views 18 / 18, Liberty 901 / 896, sizing 27 / 25,
block 92 / 130, kit XOR 29 / 38, reproducible runs 44 / 57, flow time 32 / 41, mismatch 95 / 104,
LVS 11 / 12, unit loop 377 / 558. Both ran beside heavy jobs on the other six cores, so every file
is slower than on an idle machine (run 25's whole suite took 710 s idle). The Liberty file grew from
about 150 s: every arc of every timed cell is driven at every corner (each sensitizing state of
every input, 121 arcs against 33 first-state arcs before) and the regeneration covers a cell of
each function kind at every corner and each regeneration fault's cell at its corner. Outside the
suite, on `make`'s build with the code of 49ce830, each on two cores of its own while other jobs
used the rest, the driven check took 254 s and the regeneration 372 s (with aoi22_1 then at both
CMOS corners). The summary's projection to 70 cells rose with it: 48.3 min (run 26) and
53.4 min (run 27) against the row's 30 min, so time.check_at_70 is a row of the unmet list again.

Run 28, on an otherwise idle machine, time per test file (s): cells 314, faults 32, views 14, Liberty
714, sizing 26, block 81, kit XOR 32, reproducible runs 29, flow time 31, mismatch 83, LVS 10,
unit loop 399; projection to 70 cells 2496 s (41.6 min), time.check_at_70 unmet. Seven CMOS width
rows left the unmet list by measurement (nand2_1, nor2_1, nand3_1, aoi21_1, oai21_1, and2_1,
or2_1); the 21 rows of the width floor (fig.width.floor) are met.

Run 29, machine otherwise idle, time per test file (s): cells 268, Liberty 640, unit loop 394; the
projection to 70 cells 38.1 min, time.check_at_70 unmet. The unmet list: run 27's 78 rows less
the seven CMOS width rows that left it by measurement. This machine ran `make mismatch` in 38.3 min
(305 min of ngspice) where the one of 2587506 took 17.5 (139 min) for the same decks, so times here
are not comparable with runs before 26 file by file.
