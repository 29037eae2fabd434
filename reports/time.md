# Time per stage

CPU seconds summed over cells, the wall clock of this run, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 0.7 | 0 | 60 | yes |
| layout | 101.6 | 51 | 300 | yes |
| drc | 490.8 | 245 | 600 | yes |
| extract | 28.8 | 14 | 120 | yes |
| lvs | 3.4 | 2 | 60 | yes |
| sim | 488.9 | 244 | 900 | yes |

Wall clock: 184 s on 8 workers. Budgets total 2040 s of the 3600 s landing check on 2 cores.
