# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 1.0 | 1 | 60 | yes |
| layout | 108.5 | 54 | 300 | yes |
| drc | 743.6 | 372 | 600 | yes |
| extract | 42.0 | 21 | 120 | yes |
| lvs | 6.5 | 3 | 60 | yes |
| sim | 1179.2 | 590 | 900 | yes |

Wall clock: 393 s on 6 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
