# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 0.6 | 0 | 60 | yes |
| layout | 100.5 | 50 | 300 | yes |
| drc | 505.1 | 253 | 600 | yes |
| extract | 28.7 | 14 | 120 | yes |
| lvs | 4.1 | 2 | 60 | yes |
| sim | 1364.8 | 682 | 900 | yes |

Wall clock: 1010 s on 2 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
