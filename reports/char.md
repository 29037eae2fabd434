# Liberty characterization: time and accuracy

`make bench-char`: every clean cell at each corner on 2 worker(s) (one ngspice process per cell and corner: the model load is paid once per cell, and the grid runs in it as a loop of small transients, one copy of the cell per arc, sources and loads altered between runs). Seconds per cell: the job's wall time in its worker (model load, transients, measurement). Measured with `taskset -c 0,1`; the STSCL arcs' off-grid check runs a deck of its own per cell.

Total: 266 s for 2 corner(s) on 2 worker(s).

| corner | cells | wall s | sum of cell s | slowest cell |
|---|---|---|---|---|
| tt_025C_1v80 | 13 | 115 | 215 | acscl_cmos__oai22_1 (34 s) |
| tt_025C_0v65_10nA | 8 | 151 | 287 | acscl_scl__ao22_1 (75 s) |

## Seconds per cell per corner

| cell | tt_025C_1v80 | tt_025C_0v65_10nA |
|---|---|---|
| acscl_cmos__aoi21_1 | 18.2 | - |
| acscl_cmos__aoi22_1 | 31.3 | - |
| acscl_cmos__buf_2 | 13.0 | - |
| acscl_cmos__conb_1 | 7.5 | - |
| acscl_cmos__inv_1 | 9.3 | - |
| acscl_cmos__inv_2 | 11.1 | - |
| acscl_cmos__inv_4 | 12.1 | - |
| acscl_cmos__nand2_1 | 11.5 | - |
| acscl_cmos__nand2_2 | 17.2 | - |
| acscl_cmos__nor2_1 | 10.6 | - |
| acscl_cmos__nor2_2 | 19.5 | - |
| acscl_cmos__oai21_1 | 20.0 | - |
| acscl_cmos__oai22_1 | 33.8 | - |
| acscl_scl__and2_1 | - | 28.5 |
| acscl_scl__ao21_1 | - | 47.2 |
| acscl_scl__ao22_1 | - | 74.9 |
| acscl_scl__buf_1 | - | 20.0 |
| acscl_scl__fromcmos_1 | - | 12.7 |
| acscl_scl__oa21_1 | - | 46.8 |
| acscl_scl__or2_1 | - | 31.0 |
| acscl_scl__tocmos_1 | - | 25.4 |

## Accuracy against direct simulation

Each table's bilinear interpolation beside a simulation of the same extracted netlist at points off the grid. Ideal sources (ramps; STSCL pairs: the buffer edges the tables are made with): every arc at the geometric midpoints of grid cells [(0, 0), (1, 2), (2, 1), (3, 3)] (slew index, load index). Driven: every arc with its input driven by a library cell (CMOS inv_1; STSCL buf_1; tocmos_1 for fromcmos) whose own extra load sits between points (1, 2) of its load axis, the cell's load between points (2, 3): the slew index is the slew measured at the pin (a real waveform, not a ramp). Errors in %, median / largest of |lib - sim| / sim; the check in the tests is the driven delay within 10%.

| corner | ideal: delay | ideal: transition | driven: delay | driven: transition | driven slews outside the axis |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.2 / 7.1 | 0.9 / 3.4 | 2.0 / 5.9 | 1.8 / 7.1 | 0 of 104 |
| tt_025C_0v65_10nA | 1.1 / 14.3 | 0.9 / 15.1 | 0.7 / 4.3 | 1.2 / 14.1 | 0 of 132 |

Largest errors:

| cell | arc | table | slew | load | sim | lib | error % |
|---|---|---|---|---|---|---|---|
| acscl_scl__and2_1 | A->Z_N | fall_transition | 1.4e-07 | 1.53e-15 | 1.086e-07 | 1.25e-07 | 15.1 |
| acscl_scl__ao22_1 | A1->Z | fall_transition | 2.364e-07 | 7.708e-15 | 2.91e-07 | 3.347e-07 | 15.0 |
| acscl_scl__oa21_1 | A1->Z_N | fall_transition | 1.341e-07 | 1.465e-15 | 1.062e-07 | 1.219e-07 | 14.8 |
| acscl_cmos__nor2_1 | B->Y | fall_transition | 1.232e-10 | 7.649e-15 | 8.6e-11 | 7.986e-11 | -7.1 |
| acscl_cmos__inv_2 | A->Y | cell_fall | 4.648e-10 | 4.561e-14 | 2.142e-10 | 1.99e-10 | -7.1 |
| acscl_cmos__inv_1 | A->Y | cell_fall | 4.648e-10 | 2.28e-14 | 2.144e-10 | 1.993e-10 | -7.0 |

## Open: driven accuracy away from the recording point

The STSCL tables drive each pair with the edges buf_1 gives it while loaded at index 2 of its
own load axis; the driven check above sits next to that point (driver load between indices 1
and 2). Moved to a light driver load and a light cell load (both between indices 0 and 1), the
same driven check misses by up to 23% (ao22_1 A1->Z, tt 10 nA) and 30% (or3_1 A->Z, tt 50 nA):
the table underestimates the delay. One recorded edge shape per cell does not hold over the
driver's load range; the shape has to become a function of the driving slew (or the tables a
function of a second input-edge parameter). Not yet done.
