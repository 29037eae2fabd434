# Time of `make`

Wall clock of every stage of `make` (each reruns from scratch) on 2 worker(s), one per core the run was given (`taskset -c 0,1 make` gives the 2-core figure). The landing check's own time (`.ci/run`) is in reports/ci.md.

| stage of `make` | wall clock (s) |
|---|---|
| cell layouts | 419 |
| cell checks | 1227 |
| pin access | 22 |
| device facts | 64 |
| STSCL report | 727 |
| kit comparison | 447 |
| **total** | **2905** |

## Cell flow by stage

CPU seconds summed over cells, that sum over 2 cores, and the stage's budget (wall clock on 2 cores for the complete library, within the 60-minute landing check).

| stage | cell-seconds | on 2 cores (s) | budget (s) | within |
|---|---|---|---|---|
| netlist | 1.5 | 1 | 60 | yes |
| layout | 545.2 | 273 | 300 | yes |
| drc | 1185.4 | 593 | 600 | yes |
| extract | 64.7 | 32 | 120 | yes |
| lvs | 13.4 | 7 | 60 | yes |
| sim | 1149.8 | 575 | 900 | yes |

Budgets total 2040 s of the 3600 s landing check on 2 cores.
