# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 1.2 | 1 | 60 | yes |
| layout | 320.1 | 160 | 300 | yes |
| drc | 637.8 | 319 | 600 | yes |
| extract | 35.5 | 18 | 120 | yes |
| lvs | 5.8 | 3 | 60 | yes |
| sim | 577.5 | 289 | 900 | yes |

Wall clock: 382 s on 8 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
