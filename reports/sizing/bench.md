# Sizing loop benchmark

`make bench-size`: the loop of acscl_scl__ao22_1 from an empty cache (budget 16, seed 1) on 2 workers. Layouts of the library cells the DRC contexts place beside the candidate are made first (10 s, not part of the loop; reused across loops).

- candidates: 6 in 484 s of loop wall time: 0.74 candidates per minute
- ngspice: 8 runs, one model load each, for 24 candidate-corners

| where | worker-seconds | share |
|---|---|---|
| layout | 2.8 | 0% |
| magic (DRC + extraction) | 29.3 | 3% |
| klayout (DRC) | 78.9 | 8% |
| netgen (LVS) | 1.4 | 0% |
| ngspice (bench) | 842.2 | 88% |
| other | 0.5 | 0% |

Worker-seconds 955 over 484 s wall on 2 workers (99% busy).
