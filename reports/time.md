# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 0.9 | 0 | 60 | yes |
| layout | 108.9 | 54 | 300 | yes |
| drc | 582.9 | 291 | 600 | yes |
| extract | 33.1 | 17 | 120 | yes |
| lvs | 4.2 | 2 | 60 | yes |
| sim | 764.3 | 382 | 900 | yes |

Wall clock: 238 s on 8 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
