# Liberty characterization: time and accuracy

`make bench-char`: every clean cell at each corner on 2 worker(s) (one ngspice process per cell and corner: the model load is paid once per cell, and the grid runs in it as a loop of small transients, one copy of the cell per arc, sources and loads altered between runs). Seconds per cell: the job's wall time in its worker (model load, transients, measurement). Measured with `taskset -c 0,1`; the STSCL arcs' off-grid check runs a deck of its own per cell.

Total: 956 s for 6 corner(s) on 2 worker(s).

| corner | cells | wall s | sum of cell s | slowest cell |
|---|---|---|---|---|
| tt_025C_1v80 | 21 | 146 | 290 | acscl_cmos__nor2_4 (32 s) |
| ss_100C_1v60 | 21 | 161 | 320 | acscl_cmos__nor2_4 (31 s) |
| tt_025C_0v65_10nA | 13 | 189 | 361 | acscl_scl__ao22_1 (44 s) |
| ss_100C_0v65_10nA | 13 | 206 | 402 | acscl_scl__oa22_1 (48 s) |
| tt_025C_0v65_50nA | 13 | 132 | 255 | acscl_scl__ao22_1 (29 s) |
| ss_100C_0v65_50nA | 13 | 120 | 230 | acscl_scl__ao22_1 (28 s) |

## Seconds per cell per corner

| cell | tt_025C_1v80 | ss_100C_1v60 | tt_025C_0v65_10nA | ss_100C_0v65_10nA | tt_025C_0v65_50nA | ss_100C_0v65_50nA |
|---|---|---|---|---|---|---|
| acscl_cmos__and2_1 | 10.1 | 13.4 | - | - | - | - |
| acscl_cmos__aoi21_1 | 14.4 | 14.7 | - | - | - | - |
| acscl_cmos__aoi22_1 | 20.5 | 22.4 | - | - | - | - |
| acscl_cmos__buf_1 | 8.2 | 9.7 | - | - | - | - |
| acscl_cmos__buf_2 | 8.3 | 11.0 | - | - | - | - |
| acscl_cmos__conb_1 | 5.0 | 5.7 | - | - | - | - |
| acscl_cmos__inv_1 | 6.8 | 7.0 | - | - | - | - |
| acscl_cmos__inv_2 | 8.4 | 8.7 | - | - | - | - |
| acscl_cmos__inv_4 | 9.2 | 12.1 | - | - | - | - |
| acscl_cmos__inv_8 | 20.4 | 24.1 | - | - | - | - |
| acscl_cmos__nand2_1 | 7.5 | 10.4 | - | - | - | - |
| acscl_cmos__nand2_2 | 12.8 | 15.6 | - | - | - | - |
| acscl_cmos__nand2_4 | 28.5 | 30.7 | - | - | - | - |
| acscl_cmos__nand3_1 | 15.0 | 12.6 | - | - | - | - |
| acscl_cmos__nor2_1 | 9.5 | 9.5 | - | - | - | - |
| acscl_cmos__nor2_2 | 15.1 | 14.8 | - | - | - | - |
| acscl_cmos__nor2_4 | 31.6 | 31.3 | - | - | - | - |
| acscl_cmos__nor3_1 | 14.6 | 14.7 | - | - | - | - |
| acscl_cmos__oai21_1 | 14.1 | 15.0 | - | - | - | - |
| acscl_cmos__oai22_1 | 20.0 | 22.8 | - | - | - | - |
| acscl_cmos__or2_1 | 9.8 | 13.7 | - | - | - | - |
| acscl_scl__and2_1 | - | - | 21.1 | 26.4 | 16.1 | 12.8 |
| acscl_scl__and3_1 | - | - | 29.0 | 37.6 | 22.8 | 18.5 |
| acscl_scl__ao21_1 | - | - | 30.5 | 30.5 | 22.8 | 19.0 |
| acscl_scl__ao22_1 | - | - | 43.7 | 47.4 | 29.2 | 27.8 |
| acscl_scl__buf_1 | - | - | 15.4 | 17.9 | 11.5 | 9.3 |
| acscl_scl__fromcmos_1 | - | - | 18.6 | 18.0 | 11.0 | 10.8 |
| acscl_scl__maj3_1 | - | - | 35.4 | 40.2 | 23.6 | 23.5 |
| acscl_scl__mux2_1 | - | - | 28.1 | 35.6 | 19.7 | 20.2 |
| acscl_scl__oa21_1 | - | - | 30.4 | 31.4 | 20.3 | 19.5 |
| acscl_scl__oa22_1 | - | - | 42.1 | 48.2 | 28.0 | 27.4 |
| acscl_scl__or2_1 | - | - | 20.9 | 23.0 | 16.7 | 12.6 |
| acscl_scl__or3_1 | - | - | 28.6 | 30.2 | 22.7 | 17.6 |
| acscl_scl__tocmos_1 | - | - | 17.8 | 15.0 | 10.7 | 10.6 |

## Accuracy against direct simulation

Each table's bilinear interpolation beside a simulation of the same extracted netlist at points off the grid. Ideal sources (ramps; STSCL pairs: the buffer edges the tables are made with): every arc at the geometric midpoints of grid cells [(0, 0), (1, 2), (2, 1), (3, 3)] (slew index, load index). Driven: every arc with its input driven by a library cell (CMOS inv_1; STSCL buf_1; tocmos_1 for fromcmos), its input a ramp at the middle of its own slew axis, at each case of the table below (the driver's extra load and the cell's load, each between two points of its own load axis): the slew index is the slew measured at the pin (a real waveform, not a ramp; for a pair, of its differential voltage). Errors in %, median / largest of |lib - sim| / sim; the check in the tests is the driven delay within 10% at every case.

| corner | ideal: delay | ideal: transition | driven: delay | driven: transition | driven slews outside the axis |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.2 / 7.1 | 0.6 / 3.4 | 2.2 / 9.7 | 1.4 / 10.8 | 0 of 672 |
| ss_100C_1v60 | 0.2 / 6.2 | 0.8 / 3.4 | 2.1 / 8.6 | 1.7 / 14.0 | 0 of 672 |
| tt_025C_0v65_10nA | 1.2 / 4.3 | 1.2 / 7.0 | 1.3 / 6.7 | 1.5 / 11.1 | 0 of 1040 |
| ss_100C_0v65_10nA | 1.2 / 7.7 | 1.3 / 5.4 | 1.8 / 8.6 | 1.6 / 10.0 | 0 of 1040 |
| tt_025C_0v65_50nA | 1.5 / 3.0 | 1.3 / 5.2 | 1.8 / 6.7 | 1.9 / 10.0 | 0 of 1040 |
| ss_100C_0v65_50nA | 1.3 / 2.6 | 1.5 / 4.6 | 1.9 / 7.5 | 1.6 / 9.0 | 0 of 1040 |

Driven delay by case (driver's load indices, cell's load indices), median / largest %:

| corner | (0, 1) / (0, 1) | (1, 2) / (2, 3) | (0, 1) / (3, 4) | (3, 4) / (1, 2) |
|---|---|---|---|---|
| tt_025C_1v80 | 2.1 / 9.7 | 1.8 / 7.2 | 1.1 / 6.2 | 3.9 / 8.1 |
| ss_100C_1v60 | 2.4 / 6.8 | 2.6 / 8.6 | 1.4 / 6.9 | 3.9 / 8.5 |
| tt_025C_0v65_10nA | 0.6 / 4.6 | 1.0 / 3.3 | 1.4 / 5.4 | 3.1 / 6.7 |
| ss_100C_0v65_10nA | 0.9 / 2.8 | 1.1 / 3.1 | 1.6 / 4.9 | 4.1 / 8.6 |
| tt_025C_0v65_50nA | 1.5 / 4.7 | 1.0 / 2.9 | 1.4 / 4.1 | 3.4 / 6.7 |
| ss_100C_0v65_50nA | 1.2 / 4.4 | 1.1 / 3.0 | 1.6 / 4.1 | 3.9 / 7.5 |

Cells whose bench failed (left out above): none

Largest errors:

| cell | arc | table | slew | load | sim | lib | error % |
|---|---|---|---|---|---|---|---|
| acscl_cmos__inv_4 | A->Y | rise_transition | 1.33e-10 | 3.464e-15 | 8.245e-11 | 7.087e-11 | -14.0 |
| acscl_cmos__nand2_4 | A->Y | rise_transition | 1.314e-10 | 3.464e-15 | 9.65e-11 | 8.303e-11 | -14.0 |
| acscl_cmos__nand2_4 | B->Y | rise_transition | 1.26e-10 | 3.464e-15 | 1.137e-10 | 1.006e-10 | -11.5 |
| acscl_scl__ao22_1 | A2->Z | rise_transition | 1.135e-06 | 2.985e-15 | 6.368e-07 | 5.661e-07 | -11.1 |
| acscl_scl__ao22_1 | A2->Z_N | fall_transition | 1.135e-06 | 2.985e-15 | 6.368e-07 | 5.661e-07 | -11.1 |
| acscl_cmos__nand2_4 | A->Y | rise_transition | 8.925e-11 | 3.464e-15 | 6.85e-11 | 6.11e-11 | -10.8 |
| acscl_cmos__inv_4 | A->Y | rise_transition | 9.034e-11 | 3.464e-15 | 5.85e-11 | 5.243e-11 | -10.4 |
| acscl_scl__or2_1 | A->Z | rise_transition | 2.28e-07 | 2.922e-15 | 1.301e-07 | 1.171e-07 | -10.0 |
| acscl_scl__or2_1 | A->Z_N | fall_transition | 2.28e-07 | 2.922e-15 | 1.301e-07 | 1.171e-07 | -10.0 |
| acscl_scl__ao22_1 | A2->Z | rise_transition | 1.149e-06 | 2.985e-15 | 6.761e-07 | 6.086e-07 | -10.0 |
