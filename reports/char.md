# Liberty characterization: time and accuracy

`make bench-char`: every clean cell at each corner on 6 worker(s): a job per share of a cell's arcs (1 arc each, every sensitizing state of every input an arc; a CMOS cell's leakage states a job of their own), each one ngspice process whose grid runs as a loop of small transients, sources and loads altered between runs. Seconds per cell: the sum of its jobs' wall times in their workers (model load, transients, measurement). The off-grid check runs the same shares, each a deck of its own.

Total: 536 s for 6 corner(s) on 6 worker(s).

| corner | cells | wall s | sum of cell s | slowest cell |
|---|---|---|---|---|
| tt_025C_1v80 | 21 | 49 | 281 | acscl_cmos__aoi22_1 (55 s) |
| ss_100C_1v60 | 21 | 48 | 281 | acscl_cmos__aoi22_1 (56 s) |
| tt_025C_0v65_10nA | 13 | 84 | 454 | acscl_scl__oa22_1 (97 s) |
| ss_100C_0v65_10nA | 13 | 146 | 826 | acscl_scl__ao22_1 (198 s) |
| tt_025C_0v65_50nA | 13 | 118 | 655 | acscl_scl__ao22_1 (169 s) |
| ss_100C_0v65_50nA | 13 | 89 | 498 | acscl_scl__oa22_1 (104 s) |

## Seconds per cell per corner

| cell | tt_025C_1v80 | ss_100C_1v60 | tt_025C_0v65_10nA | ss_100C_0v65_10nA | tt_025C_0v65_50nA | ss_100C_0v65_50nA |
|---|---|---|---|---|---|---|
| acscl_cmos__and2_1 | 6.7 | 6.3 | - | - | - | - |
| acscl_cmos__aoi21_1 | 18.6 | 19.8 | - | - | - | - |
| acscl_cmos__aoi22_1 | 54.7 | 56.2 | - | - | - | - |
| acscl_cmos__buf_1 | 2.0 | 2.4 | - | - | - | - |
| acscl_cmos__buf_2 | 4.5 | 3.5 | - | - | - | - |
| acscl_cmos__conb_1 | 0.5 | 0.3 | - | - | - | - |
| acscl_cmos__inv_1 | 2.3 | 2.6 | - | - | - | - |
| acscl_cmos__inv_2 | 2.6 | 3.1 | - | - | - | - |
| acscl_cmos__inv_4 | 3.6 | 4.4 | - | - | - | - |
| acscl_cmos__inv_8 | 11.2 | 10.0 | - | - | - | - |
| acscl_cmos__nand2_1 | 5.7 | 5.0 | - | - | - | - |
| acscl_cmos__nand2_2 | 9.0 | 10.3 | - | - | - | - |
| acscl_cmos__nand2_4 | 18.3 | 21.6 | - | - | - | - |
| acscl_cmos__nand3_1 | 12.9 | 9.4 | - | - | - | - |
| acscl_cmos__nor2_1 | 6.1 | 5.0 | - | - | - | - |
| acscl_cmos__nor2_2 | 10.9 | 9.7 | - | - | - | - |
| acscl_cmos__nor2_4 | 24.2 | 21.6 | - | - | - | - |
| acscl_cmos__nor3_1 | 11.0 | 10.4 | - | - | - | - |
| acscl_cmos__oai21_1 | 18.3 | 20.1 | - | - | - | - |
| acscl_cmos__oai22_1 | 51.1 | 52.6 | - | - | - | - |
| acscl_cmos__or2_1 | 7.0 | 6.3 | - | - | - | - |
| acscl_scl__and2_1 | - | - | 13.0 | 23.6 | 19.2 | 17.1 |
| acscl_scl__and3_1 | - | - | 20.0 | 36.1 | 29.0 | 24.7 |
| acscl_scl__ao21_1 | - | - | 32.3 | 52.5 | 54.6 | 42.6 |
| acscl_scl__ao22_1 | - | - | 95.0 | 198.4 | 169.0 | 103.8 |
| acscl_scl__buf_1 | - | - | 6.4 | 7.4 | 8.5 | 4.4 |
| acscl_scl__fromcmos_1 | - | - | 6.3 | 8.0 | 7.4 | 7.1 |
| acscl_scl__maj3_1 | - | - | 57.3 | 93.8 | 57.4 | 61.9 |
| acscl_scl__mux2_1 | - | - | 49.1 | 77.3 | 52.0 | 42.4 |
| acscl_scl__oa21_1 | - | - | 34.5 | 67.8 | 55.5 | 46.0 |
| acscl_scl__oa22_1 | - | - | 96.9 | 196.2 | 149.8 | 104.3 |
| acscl_scl__or2_1 | - | - | 16.6 | 19.5 | 18.9 | 13.4 |
| acscl_scl__or3_1 | - | - | 19.2 | 37.8 | 28.7 | 24.0 |
| acscl_scl__tocmos_1 | - | - | 7.5 | 7.3 | 5.4 | 5.7 |

## Accuracy against direct simulation

Each table's bilinear interpolation beside a simulation of the same extracted netlist at points off the grid. Ideal sources (ramps; STSCL pairs: the buffer edges the tables are made with): every arc at the geometric midpoints of grid cells [(0, 0), (1, 2), (2, 1), (3, 3)] (slew index, load index). Driven: every arc with its input driven by a library cell (CMOS inv_1; STSCL buf_1; tocmos_1 for fromcmos), its input a ramp at the middle of its own slew axis, at each case of the table below (the driver's extra load and the cell's load, each between two points of its own load axis): the slew index is the slew measured at the pin (a real waveform, not a ramp; for a pair, of its differential voltage). Errors in %, median / largest of |lib - sim| / sim; the check in the tests is the driven delay within 10% at every case.

| corner | ideal: delay | ideal: transition | driven: delay | driven: transition | driven slews outside the axis |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.3 / 7.1 | 0.6 / 3.4 | 2.1 / 9.7 | 1.4 / 10.8 | 0 of 672 |
| ss_100C_1v60 | 0.2 / 6.2 | 0.8 / 3.4 | 2.1 / 8.6 | 1.7 / 14.0 | 0 of 672 |
| tt_025C_0v65_10nA | 1.4 / 3.0 | 0.8 / 14.2 | 0.8 / 3.5 | 1.3 / 10.3 | 0 of 1040 |
| ss_100C_0v65_10nA | 1.0 / 4.2 | 0.6 / 5.8 | 0.9 / 4.6 | 0.7 / 10.2 | 0 of 1040 |
| tt_025C_0v65_50nA | 1.9 / 3.9 | 1.1 / 7.5 | 3.5 / 8.5 | 3.5 / 12.8 | 0 of 1040 |
| ss_100C_0v65_50nA | 1.6 / 3.2 | 1.0 / 9.6 | 1.1 / 4.3 | 2.2 / 9.6 | 0 of 1040 |

Driven delay by case (driver's load indices, cell's load indices), median / largest %:

| corner | (0, 1) / (0, 1) | (1, 2) / (2, 3) | (0, 1) / (3, 4) | (3, 4) / (1, 2) |
|---|---|---|---|---|
| tt_025C_1v80 | 2.1 / 9.7 | 1.8 / 7.2 | 1.1 / 6.2 | 3.9 / 7.4 |
| ss_100C_1v60 | 2.3 / 6.8 | 2.6 / 8.6 | 1.4 / 6.9 | 4.0 / 7.2 |
| tt_025C_0v65_10nA | 1.4 / 3.3 | 0.5 / 1.5 | 1.3 / 3.5 | 0.9 / 2.6 |
| ss_100C_0v65_10nA | 2.4 / 4.6 | 0.5 / 1.5 | 0.8 / 2.2 | 0.9 / 3.4 |
| tt_025C_0v65_50nA | 3.8 / 6.1 | 1.3 / 2.2 | 2.9 / 4.8 | 6.1 / 8.5 |
| ss_100C_0v65_50nA | 0.8 / 4.3 | 0.8 / 1.7 | 1.7 / 4.3 | 2.1 / 4.1 |

Cells whose bench failed (left out above): none

Largest errors (each the slowest state's simulation at its point):

| cell | arc | state | table | slew | load | sim | lib | error % |
|---|---|---|---|---|---|---|---|---|
| acscl_scl__oa22_1 | A1->Z | !A2&B1&B2 | rise_transition | 2.181e-07 | 1.703e-15 | 3.326e-07 | 3.799e-07 | 14.2 |
| acscl_scl__oa22_1 | A1->Z_N | !A2&B1&B2 | fall_transition | 2.181e-07 | 1.703e-15 | 3.326e-07 | 3.799e-07 | 14.2 |
| acscl_cmos__inv_4 | A->Y | - | rise_transition | 1.33e-10 | 3.464e-15 | 8.245e-11 | 7.087e-11 | -14.0 |
| acscl_cmos__nand2_4 | A->Y | B | rise_transition | 1.314e-10 | 3.464e-15 | 9.65e-11 | 8.303e-11 | -14.0 |
| acscl_scl__ao21_1 | A1->Z | A2&!B1 | rise_transition | 3.786e-07 | 3.025e-15 | 2.486e-07 | 2.169e-07 | -12.8 |
| acscl_scl__ao21_1 | A1->Z_N | A2&!B1 | fall_transition | 3.786e-07 | 3.025e-15 | 2.486e-07 | 2.169e-07 | -12.8 |
| acscl_scl__or2_1 | A->Z | !B | rise_transition | 3.798e-07 | 2.922e-15 | 2.399e-07 | 2.097e-07 | -12.6 |
| acscl_cmos__nand2_4 | B->Y | A | rise_transition | 1.26e-10 | 3.464e-15 | 1.137e-10 | 1.006e-10 | -11.5 |
| acscl_scl__oa22_1 | A1->Z | !A2&B1&B2 | fall_transition | 2.178e-07 | 1.703e-15 | 3.15e-07 | 3.498e-07 | 11.1 |
| acscl_cmos__nand2_4 | A->Y | B | rise_transition | 8.925e-11 | 3.464e-15 | 6.85e-11 | 6.109e-11 | -10.8 |

Made by `make bench-char` at commit c176161 with uncommitted changes.
