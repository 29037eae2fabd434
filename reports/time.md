# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 1.3 | 1 | 60 | yes |
| layout | 315.1 | 158 | 300 | yes |
| drc | 657.6 | 329 | 600 | yes |
| extract | 38.1 | 19 | 120 | yes |
| lvs | 6.4 | 3 | 60 | yes |
| sim | 647.4 | 324 | 900 | yes |

Wall clock: 401 s on 8 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
