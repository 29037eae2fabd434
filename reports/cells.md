# Cells

DRC columns: error count lone / between taps / in the array (lone cells may show only nwell.4, LU.2, LU.3). Sim: worst margin per corner (CMOS: fraction of the rail beyond 10%/90%; STSCL: |dV|/V_SW beyond 0.8; DC tests as stated in the record). Floor: a cell's width floor in sites from the rule table alone (acscl/layout/floor.py: contacted poly pitch per gate, row ends per run of diffusion, width steps, a site column per signal pin; STSCL: the least over every split of its NMOS devices into the lower row and an upper row beside or between its nwell islands, the islands side by side with nwell.2a between them when the upper row is empty).

| cell | style | sites | floor | access points | Magic DRC | KLayout DRC | LVS | sim | clean |
|---|---|---|---|---|---|---|---|---|---|
| acscl_cmos__and2_1 | cmos | 4 | 4 | A:2, B:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__aoi21_1 | cmos | 4 | 4 | A1:2, A2:2, B1:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0996, ss_100C_1v60 ok 0.0996 | yes |
| acscl_cmos__aoi22_1 | cmos | 5 | 5 | A1:2, A2:2, B1:2, B2:2, Y:3 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0995, ss_100C_1v60 ok 0.0995 | yes |
| acscl_cmos__buf_1 | cmos | 3 | 3 | A:2, X:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__buf_2 | cmos | 4 | 4 | A:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__conb_1 | cmos | 3 | 3 | HI:2, LO:2 | 5/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.01, ss_100C_1v60 ok 0.01 | yes |
| acscl_cmos__fill_1 | cmos | 1 | - | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__fill_2 | cmos | 2 | - | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__fill_4 | cmos | 4 | - | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__inv_1 | cmos | 3 | 3 | A:2, Y:2 | 5/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_2 | cmos | 3 | 3 | A:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_4 | cmos | 5 | 5 | A:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_8 | cmos | 9 | 9 | A:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__nand2_1 | cmos | 3 | 3 | A:2, B:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand2_2 | cmos | 5 | 5 | A:2, B:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand2_4 | cmos | 9 | 9 | A:2, B:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand3_1 | cmos | 4 | 4 | A:2, B:2, C:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0998, ss_100C_1v60 ok 0.0998 | yes |
| acscl_cmos__nor2_1 | cmos | 3 | 3 | A:2, B:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor2_2 | cmos | 5 | 5 | A:2, B:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor2_4 | cmos | 9 | 9 | A:2, B:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor3_1 | cmos | 4 | 4 | A:2, B:2, C:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0998, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__oai21_1 | cmos | 4 | 4 | A1:2, A2:2, B1:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0998, ss_100C_1v60 ok 0.0998 | yes |
| acscl_cmos__oai22_1 | cmos | 5 | 5 | A1:2, A2:2, B1:2, B2:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0983, ss_100C_1v60 ok 0.0996 | yes |
| acscl_cmos__or2_1 | cmos | 4 | 4 | A:2, B:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__tap_1 | cmos | 1 | - | - | 0/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0, well_ties ok | yes |
| acscl_scl__and2_1 | stscl | 13 | 13 | A:2, A_N:2, B:2, B_N:2, Z:2, Z_N:2 | 9/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.206, ss_100C_0v65_10nA ok 0.1801, tt_025C_0v65_50nA ok 0.213, ss_100C_0v65_50nA ok 0.1934 | yes |
| acscl_scl__and3_1 | stscl | 17 | 15 | A:2, A_N:2, B:2, B_N:2, C:2, C_N:2, Z:5, Z_N:2 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2027, ss_100C_0v65_10nA ok 0.1758, tt_025C_0v65_50nA ok 0.2034, ss_100C_0v65_50nA ok 0.1822 | yes |
| acscl_scl__ao21_1 | stscl | 16 | 15 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, Z:2, Z_N:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2025, ss_100C_0v65_10nA ok 0.1776, tt_025C_0v65_50nA ok 0.1925, ss_100C_0v65_50nA ok 0.184 | yes |
| acscl_scl__ao22_1 | stscl | 18 | 17 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, B2:2, B2_N:2, Z:2, Z_N:3 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2005, ss_100C_0v65_10nA ok 0.1745, tt_025C_0v65_50nA ok 0.1845, ss_100C_0v65_50nA ok 0.1751 | yes |
| acscl_scl__bias_1 | stscl | 33 | 23 | VREF:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.049, ss_100C_0v65_10nA ok 0.0421, tt_025C_0v65_50nA ok 0.0476, ss_100C_0v65_50nA ok 0.0433 | yes |
| acscl_scl__buf_1 | stscl | 11 | 11 | A:2, A_N:2, Z:3, Z_N:3 | 7/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2101, ss_100C_0v65_10nA ok 0.1838, tt_025C_0v65_50nA ok 0.2264, ss_100C_0v65_50nA ok 0.2033 | yes |
| acscl_scl__decap_4 | stscl | 8 | - | - | 3/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.9994, ss_100C_0v65_10nA ok 0.9994, tt_025C_0v65_50nA ok 0.9994, ss_100C_0v65_50nA ok 0.9994 | yes |
| acscl_scl__fill_1 | stscl | 1 | - | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 1.0, ss_100C_0v65_10nA ok 1.0, tt_025C_0v65_50nA ok 1.0, ss_100C_0v65_50nA ok 1.0 | yes |
| acscl_scl__fromcmos_1 | stscl | 18 | 15 | A:2, Z:2, Z_N:2 | 10/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2103, ss_100C_0v65_10nA ok 0.1849, tt_025C_0v65_50nA ok 0.2283, ss_100C_0v65_50nA ok 0.2046 | yes |
| acscl_scl__maj3_1 | stscl | 19 | 15 | A:2, A_N:2, B:2, B_N:2, C:2, C_N:2, Z:2, Z_N:2 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2014, ss_100C_0v65_10nA ok 0.1722, tt_025C_0v65_50nA ok 0.1707, ss_100C_0v65_50nA ok 0.1841 | yes |
| acscl_scl__mux2_1 | stscl | 17 | 16 | A0:2, A0_N:2, A1:2, A1_N:2, S:2, S_N:2, Z:2, Z_N:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.204, ss_100C_0v65_10nA ok 0.1776, tt_025C_0v65_50nA ok 0.2016, ss_100C_0v65_50nA ok 0.1871 | yes |
| acscl_scl__oa21_1 | stscl | 16 | 15 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, Z:2, Z_N:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2028, ss_100C_0v65_10nA ok 0.1776, tt_025C_0v65_50nA ok 0.2024, ss_100C_0v65_50nA ok 0.1838 | yes |
| acscl_scl__oa22_1 | stscl | 18 | 17 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, B2:2, B2_N:2, Z:3, Z_N:2 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2004, ss_100C_0v65_10nA ok 0.1743, tt_025C_0v65_50nA ok 0.1837, ss_100C_0v65_50nA ok 0.1751 | yes |
| acscl_scl__or2_1 | stscl | 13 | 13 | A:2, A_N:2, B:2, B_N:2, Z:2, Z_N:2 | 9/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2062, ss_100C_0v65_10nA ok 0.1801, tt_025C_0v65_50nA ok 0.2124, ss_100C_0v65_50nA ok 0.1941 | yes |
| acscl_scl__or3_1 | stscl | 17 | 15 | A:2, A_N:2, B:2, B_N:2, C:2, C_N:2, Z:2, Z_N:5 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.2029, ss_100C_0v65_10nA ok 0.1758, tt_025C_0v65_50nA ok 0.2024, ss_100C_0v65_50nA ok 0.1832 | yes |
| acscl_scl__spacer_1 | stscl | 1 | - | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.9998, ss_100C_0v65_10nA ok 0.9998, tt_025C_0v65_50nA ok 0.9998, ss_100C_0v65_50nA ok 0.9998 | yes |
| acscl_scl__tap_1 | stscl | 1 | - | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 1.0, ss_100C_0v65_10nA ok 1.0, tt_025C_0v65_50nA ok 1.0, ss_100C_0v65_50nA ok 1.0, well_ties ok | yes |
| acscl_scl__tocmos_1 | stscl | 17 | 15 | A:2, A_N:2, X:2 | 8/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1, ss_100C_0v65_10nA ok 0.1, tt_025C_0v65_50nA ok 0.1, ss_100C_0v65_50nA ok 0.1 | yes |

43 of 43 cells clean.
