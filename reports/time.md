# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 0.9 | 0 | 60 | yes |
| layout | 104.9 | 52 | 300 | yes |
| drc | 526.5 | 263 | 600 | yes |
| extract | 29.2 | 15 | 120 | yes |
| lvs | 4.1 | 2 | 60 | yes |
| sim | 497.6 | 249 | 900 | yes |

Wall clock: 191 s on 8 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
