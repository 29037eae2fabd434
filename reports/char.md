# Liberty characterization: time and accuracy

`make bench-char`: every clean cell at each corner on 2 worker(s) (one ngspice process per cell and corner: the model load is paid once per cell, and the grid runs in it as a loop of small transients, one copy of the cell per arc, sources and loads altered between runs). Seconds per cell: the job's wall time in its worker (model load, transients, measurement). Measured with `taskset -c 0,1`; the STSCL arcs' off-grid check runs a deck of its own per cell.

Total: 600 s for 6 corner(s) on 2 worker(s).

| corner | cells | wall s | sum of cell s | slowest cell |
|---|---|---|---|---|
| tt_025C_1v80 | 16 | 64 | 124 | acscl_cmos__oai22_1 (13 s) |
| ss_100C_1v60 | 16 | 71 | 136 | acscl_cmos__aoi22_1 (14 s) |
| tt_025C_0v65_10nA | 11 | 104 | 197 | acscl_scl__oa22_1 (29 s) |
| ss_100C_0v65_10nA | 11 | 139 | 274 | acscl_scl__ao22_1 (40 s) |
| tt_025C_0v65_50nA | 11 | 115 | 222 | acscl_scl__ao22_1 (33 s) |
| ss_100C_0v65_50nA | 11 | 106 | 204 | acscl_scl__oa22_1 (30 s) |

## Seconds per cell per corner

| cell | tt_025C_1v80 | ss_100C_1v60 | tt_025C_0v65_10nA | ss_100C_0v65_10nA | tt_025C_0v65_50nA | ss_100C_0v65_50nA |
|---|---|---|---|---|---|---|
| acscl_cmos__aoi21_1 | 9.0 | 10.2 | - | - | - | - |
| acscl_cmos__aoi22_1 | 12.7 | 14.3 | - | - | - | - |
| acscl_cmos__buf_1 | 5.5 | 5.7 | - | - | - | - |
| acscl_cmos__buf_2 | 6.4 | 6.8 | - | - | - | - |
| acscl_cmos__conb_1 | 3.2 | 3.1 | - | - | - | - |
| acscl_cmos__inv_1 | 4.3 | 4.8 | - | - | - | - |
| acscl_cmos__inv_2 | 5.1 | 5.6 | - | - | - | - |
| acscl_cmos__inv_4 | 7.4 | 7.5 | - | - | - | - |
| acscl_cmos__nand2_1 | 6.2 | 6.5 | - | - | - | - |
| acscl_cmos__nand2_2 | 9.0 | 10.0 | - | - | - | - |
| acscl_cmos__nand3_1 | 8.5 | 9.6 | - | - | - | - |
| acscl_cmos__nor2_1 | 5.9 | 6.5 | - | - | - | - |
| acscl_cmos__nor2_2 | 9.6 | 10.8 | - | - | - | - |
| acscl_cmos__nor3_1 | 8.8 | 10.5 | - | - | - | - |
| acscl_cmos__oai21_1 | 8.8 | 9.9 | - | - | - | - |
| acscl_cmos__oai22_1 | 13.2 | 13.9 | - | - | - | - |
| acscl_scl__and2_1 | - | - | 13.5 | 17.8 | 16.5 | 13.6 |
| acscl_scl__and3_1 | - | - | 19.7 | 32.3 | 23.4 | 20.3 |
| acscl_scl__ao21_1 | - | - | 21.1 | 28.7 | 22.6 | 22.0 |
| acscl_scl__ao22_1 | - | - | 26.5 | 40.5 | 33.4 | 30.0 |
| acscl_scl__buf_1 | - | - | 9.3 | 11.8 | 12.2 | 9.4 |
| acscl_scl__fromcmos_1 | - | - | 12.0 | 16.2 | 11.1 | 11.8 |
| acscl_scl__oa21_1 | - | - | 19.7 | 30.6 | 22.5 | 19.9 |
| acscl_scl__oa22_1 | - | - | 28.9 | 38.9 | 30.0 | 30.5 |
| acscl_scl__or2_1 | - | - | 13.6 | 17.2 | 16.0 | 14.3 |
| acscl_scl__or3_1 | - | - | 21.1 | 26.0 | 23.1 | 21.0 |
| acscl_scl__tocmos_1 | - | - | 11.3 | 14.3 | 11.5 | 11.2 |

## Accuracy against direct simulation

Each table's bilinear interpolation beside a simulation of the same extracted netlist at points off the grid. Ideal sources (ramps; STSCL pairs: the buffer edges the tables are made with): every arc at the geometric midpoints of grid cells [(0, 0), (1, 2), (2, 1), (3, 3)] (slew index, load index). Driven: every arc with its input driven by a library cell (CMOS inv_1; STSCL buf_1; tocmos_1 for fromcmos), its input a ramp at the middle of its own slew axis, at each case of the table below (the driver's extra load and the cell's load, each between two points of its own load axis): the slew index is the slew measured at the pin (a real waveform, not a ramp; for a pair, of its differential voltage). Errors in %, median / largest of |lib - sim| / sim; the check in the tests is the driven delay within 10% at every case.

| corner | ideal: delay | ideal: transition | driven: delay | driven: transition | driven slews outside the axis |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.2 / 7.1 | 0.8 / 3.4 | 2.1 / 8.1 | 1.4 / 10.4 | 0 of 528 |
| ss_100C_1v60 | 0.2 / 6.2 | 0.9 / 3.4 | 2.0 / 8.5 | 1.7 / 14.0 | 0 of 528 |
| tt_025C_0v65_10nA | 1.2 / 4.3 | 1.2 / 7.0 | 1.3 / 6.7 | 1.5 / 11.1 | 0 of 848 |
| ss_100C_0v65_10nA | 1.2 / 7.7 | 1.3 / 5.4 | 1.8 / 8.6 | 1.6 / 10.0 | 0 of 848 |
| tt_025C_0v65_50nA | 1.5 / 3.0 | 1.3 / 5.2 | 1.8 / 6.7 | 1.9 / 10.0 | 0 of 848 |
| ss_100C_0v65_50nA | 1.3 / 2.6 | 1.5 / 4.6 | 1.9 / 7.5 | 1.6 / 9.0 | 0 of 848 |

Driven delay by case (driver's load indices, cell's load indices), median / largest %:

| corner | (0, 1) / (0, 1) | (1, 2) / (2, 3) | (0, 1) / (3, 4) | (3, 4) / (1, 2) |
|---|---|---|---|---|
| tt_025C_1v80 | 1.8 / 7.4 | 1.6 / 6.2 | 1.0 / 6.2 | 4.1 / 8.1 |
| ss_100C_1v60 | 2.1 / 6.8 | 2.5 / 7.1 | 1.1 / 6.7 | 4.1 / 8.5 |
| tt_025C_0v65_10nA | 0.6 / 4.6 | 1.0 / 3.3 | 1.2 / 5.4 | 3.2 / 6.7 |
| ss_100C_0v65_10nA | 0.9 / 2.8 | 1.1 / 3.1 | 1.5 / 4.9 | 4.1 / 8.6 |
| tt_025C_0v65_50nA | 1.6 / 4.7 | 1.0 / 2.9 | 1.3 / 4.1 | 3.4 / 6.7 |
| ss_100C_0v65_50nA | 1.2 / 4.4 | 1.1 / 3.0 | 1.5 / 4.1 | 3.9 / 7.5 |

Largest errors:

| cell | arc | table | slew | load | sim | lib | error % |
|---|---|---|---|---|---|---|---|
| acscl_cmos__inv_4 | A->Y | rise_transition | 1.33e-10 | 3.464e-15 | 8.245e-11 | 7.087e-11 | -14.0 |
| acscl_scl__ao22_1 | A2->Z | rise_transition | 1.135e-06 | 2.985e-15 | 6.368e-07 | 5.661e-07 | -11.1 |
| acscl_scl__ao22_1 | A2->Z_N | fall_transition | 1.135e-06 | 2.985e-15 | 6.368e-07 | 5.661e-07 | -11.1 |
| acscl_cmos__nor3_1 | B->Y | fall_transition | 1.307e-10 | 8.66e-16 | 7.255e-11 | 6.47e-11 | -10.8 |
| acscl_cmos__aoi21_1 | B1->Y | fall_transition | 1.224e-10 | 8.66e-16 | 7.73e-11 | 6.911e-11 | -10.6 |
| acscl_cmos__inv_4 | A->Y | rise_transition | 9.034e-11 | 3.464e-15 | 5.85e-11 | 5.243e-11 | -10.4 |
| acscl_scl__or2_1 | A->Z | rise_transition | 2.28e-07 | 2.922e-15 | 1.301e-07 | 1.171e-07 | -10.0 |
| acscl_scl__or2_1 | A->Z_N | fall_transition | 2.28e-07 | 2.922e-15 | 1.301e-07 | 1.171e-07 | -10.0 |
| acscl_scl__ao22_1 | A2->Z | rise_transition | 1.149e-06 | 2.985e-15 | 6.761e-07 | 6.086e-07 | -10.0 |
| acscl_scl__ao22_1 | A2->Z_N | fall_transition | 1.149e-06 | 2.985e-15 | 6.761e-07 | 6.086e-07 | -10.0 |
