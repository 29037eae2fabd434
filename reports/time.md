# Time

Each part below is rewritten by the command its heading names; the landing check's own time (`.ci/run`) is in reports/ci.md.

<!-- make -->
## `make`

Wall clock of every stage of `make` (each reruns from scratch) on 8 worker(s), one per core the run was given (`taskset -c 0,1 make` gives the 2-core figure).

| stage of `make` | wall clock (s) |
|---|---|
| cell layouts | 102 |
| cell DRC | 14 |
| cell checks | 26 |
| pin access | 12 |
| device facts | 2 |
| STSCL report | 143 |
| kit comparison | not rerun (report current) |
| **total** | **298** |

### Cell flow by stage

CPU seconds summed over the 43 cells (a DRC sheet's seconds shared among its cells), that sum over 2 cores, the same grown to 70 cells, and the stage's budget there (wall clock on 2 cores within the 30-minute landing check).

| stage | cell-seconds | on 2 cores (s) | at 70 cells (s) | budget (s) | within |
|---|---|---|---|---|---|
| netlist | 1.4 | 1 | 1 | 30 | yes |
| layout | 370.0 | 185 | 301 | 400 | yes |
| drc | 102.9 | 51 | 84 | 150 | yes |
| extract | 43.7 | 22 | 36 | 100 | yes |
| lvs | 9.8 | 5 | 8 | 30 | yes |
| sim | 120.3 | 60 | 98 | 300 | yes |

Budgets total 1010 s of the 1800 s landing check on 2 cores.
<!-- /make -->

<!-- bench-flow -->
## The cell flow (`make bench-flow`)

The whole library from an empty build on 2 worker(s), one per core given (`taskset -c 0,1 make bench-flow` gives the 2-core figure), run as `make` and the landing check run it: every layout, then DRC on one sheet per worker, then each cell's extraction, LVS and simulation. Starting a tool is its null run timed here (Magic with the kit's rc file; the kit's KLayout deck on an empty layout; ngspice loading a corner's models), times its runs; the rest of a tool's time is working; what a stage spends outside tools is our Python.

| | commit | cells | workers | layouts (s) | DRC (s) | other stages (s) | cell flow (s) | per cell (s) | cell flow at 70 cells (s) |
|---|---|---|---|---|---|---|---|---|---|
| before | e541a90 | 43 | 2 | 214 | with the others | 776 | 990 | 23.0 | 1612 |
| after | 9a8a441 | 43 | 2 | 99 | 22 | 76 | 197 | 4.6 | 321 |

Cost per cell: 23.0 s before, 4.6 s after (5.0x less).
Before: measured on e541a90 from an empty build on cores 0-1 of an otherwise idle machine, by the same driver as `make` then (layouts, then every other stage per cell); its tool runs analysed by this module, its starts timed with that code's deck head (ngspice given the kit's whole library).

### Before (e541a90): where the time goes

A tool's start: klayout 3.25 s, magic 0.35 s, ngspice 4.79 s. DRC: 129 contexts (3 per cell), 129 magic runs (1.0 contexts a run), 129 klayout runs (1.0 contexts a run).

| stage | cell-seconds | tool runs | runs per cell | starting tools (s) | tools working (s) | our Python (s) |
|---|---|---|---|---|---|---|
| netlist | 1 | 64 (iverilog 32, vvp 32) | 1.5 | 0 | 0 | 1 |
| layout | 291 | 0 | 0.0 | 0 | 0 | 291 |
| drc | 726 | 258 (klayout 129, magic 129) | 6.0 | 464 | 260 | 1 |
| extract | 38 | 86 (magic 86) | 2.0 | 30 | 8 | 0 |
| lvs | 9 | 43 (netgen 43) | 1.0 | 0 | 9 | 0 |
| sim | 761 | 203 (iverilog 33, magic 15, ngspice 122, vvp 33) | 4.7 | 590 | 169 | 2 |

### After (9a8a441): where the time goes

A tool's start: klayout 3.87 s, magic 0.36 s, ngspice 0.25 s. DRC: 129 contexts (3 per cell), 2 magic runs (64.5 contexts a run), 2 klayout runs (64.5 contexts a run).

| stage | cell-seconds | tool runs | runs per cell | starting tools (s) | tools working (s) | our Python (s) |
|---|---|---|---|---|---|---|
| netlist | 1 | 64 (iverilog 32, vvp 32) | 1.5 | 0 | 0 | 1 |
| layout | 167 | 0 | 0.0 | 0 | 0 | 167 |
| drc | 42 | 4 (klayout 2, magic 2) | 0.1 | 8 | 34 | 0 |
| extract | 38 | 86 (magic 86) | 2.0 | 31 | 8 | 0 |
| lvs | 9 | 43 (netgen 43) | 1.0 | 0 | 10 | 0 |
| sim | 102 | 203 (iverilog 33, magic 15, ngspice 122, vvp 33) | 4.7 | 36 | 65 | 2 |

### The landing check at 70 cells

From the test run of 9a8a441 on 2 worker(s) (43 cells, tests 558 s): the files that grow with the library (tests/test_04_cells.py, tests/test_06_views.py, tests/test_07_liberty.py, tests/test_09_block.py, tests/test_10_kitxor.py) scaled by 70/43, the others as they are: **13.8 min** at 70 cells (within the 30-minute goal).

| test file | s | grows with cells |
|---|---|---|
| tests/test_00_parsers.py | 0 | no |
| tests/test_01_rules.py | 0 | no |
| tests/test_02_stick.py | 0 | no |
| tests/test_03_specs.py | 0 | no |
| tests/test_04_cells.py | 254 | yes |
| tests/test_05_faults.py | 33 | no |
| tests/test_06_views.py | 9 | yes |
| tests/test_07_liberty.py | 98 | yes |
| tests/test_08_size.py | 16 | no |
| tests/test_09_block.py | 48 | yes |
| tests/test_10_kitxor.py | 16 | yes |
| tests/test_11_brief.py | 1 | no |
| tests/test_12_repro.py | 52 | no |
| tests/test_13_flow_time.py | 28 | no |
<!-- /bench-flow -->
