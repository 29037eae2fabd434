# Cells

DRC columns: error count lone / between taps / in the array (lone cells may show only nwell.4, LU.2, LU.3). Sim: worst margin per corner (CMOS: fraction of the rail beyond 10%/90%; STSCL: |dV|/V_SW beyond 0.8; DC tests as stated in the record).

| cell | style | sites | access points | Magic DRC | KLayout DRC | LVS | sim | clean |
|---|---|---|---|---|---|---|---|---|
| acscl_cmos__and2_1 | cmos | 6 | A:2, B:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__aoi21_1 | cmos | 5 | A1:2, A2:2, B1:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0995, ss_100C_1v60 ok 0.0996 | yes |
| acscl_cmos__aoi22_1 | cmos | 6 | A1:2, A2:2, B1:2, B2:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0994, ss_100C_1v60 ok 0.0994 | yes |
| acscl_cmos__buf_1 | cmos | 4 | A:2, X:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__buf_2 | cmos | 6 | A:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__conb_1 | cmos | 3 | HI:2, LO:2 | 5/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.01, ss_100C_1v60 ok 0.01 | yes |
| acscl_cmos__fill_1 | cmos | 1 | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__fill_2 | cmos | 2 | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__fill_4 | cmos | 4 | - | 1/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0 | yes |
| acscl_cmos__inv_1 | cmos | 3 | A:2, Y:2 | 5/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_2 | cmos | 3 | A:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_4 | cmos | 5 | A:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__inv_8 | cmos | 9 | A:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__nand2_1 | cmos | 4 | A:2, B:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand2_2 | cmos | 5 | A:2, B:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand2_4 | cmos | 9 | A:2, B:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nand3_1 | cmos | 5 | A:2, B:2, C:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0997, ss_100C_1v60 ok 0.0998 | yes |
| acscl_cmos__nor2_1 | cmos | 4 | A:2, B:2, Y:2 | 7/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor2_2 | cmos | 5 | A:2, B:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor2_4 | cmos | 9 | A:2, B:2, Y:2 | 19/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0999, ss_100C_1v60 ok 0.0999 | yes |
| acscl_cmos__nor3_1 | cmos | 5 | A:2, B:2, C:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0998, ss_100C_1v60 ok 0.0998 | yes |
| acscl_cmos__oai21_1 | cmos | 5 | A1:2, A2:2, B1:2, Y:2 | 9/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0997, ss_100C_1v60 ok 0.0997 | yes |
| acscl_cmos__oai22_1 | cmos | 7 | A1:2, A2:2, B1:2, B2:2, Y:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.0975, ss_100C_1v60 ok 0.0995 | yes |
| acscl_cmos__or2_1 | cmos | 6 | A:2, B:2, X:2 | 11/0/0 | 0/0/0 | match | tt_025C_1v80 ok 0.1, ss_100C_1v60 ok 0.1 | yes |
| acscl_cmos__tap_1 | cmos | 1 | - | 0/0/0 | 0/0/0 | match | tt_025C_1v80 ok 1.0, ss_100C_1v60 ok 1.0, well_ties ok | yes |
| acscl_scl__and2_1 | stscl | 16 | A:2, A_N:2, B:2, B_N:2, Z:2, Z_N:2 | 9/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1561, ss_100C_0v65_10nA ok 0.1382, tt_025C_0v65_50nA ok 0.1557, ss_100C_0v65_50nA ok 0.1251 | yes |
| acscl_scl__and3_1 | stscl | 21 | A:2, A_N:2, B:2, B_N:2, C:2, C_N:2, Z:7, Z_N:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1468, ss_100C_0v65_10nA ok 0.1181, tt_025C_0v65_50nA ok 0.1285, ss_100C_0v65_50nA ok 0.0886 | yes |
| acscl_scl__ao21_1 | stscl | 20 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, Z:2, Z_N:2 | 11/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1495, ss_100C_0v65_10nA ok 0.1287, tt_025C_0v65_50nA ok 0.1326, ss_100C_0v65_50nA ok 0.1023 | yes |
| acscl_scl__ao22_1 | stscl | 24 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, B2:2, B2_N:2, Z:2, Z_N:2 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1454, ss_100C_0v65_10nA ok 0.1202, tt_025C_0v65_50nA ok 0.1088, ss_100C_0v65_50nA ok 0.0856 | yes |
| acscl_scl__bias_1 | stscl | 28 | VREF:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.0496, ss_100C_0v65_10nA ok 0.0461, tt_025C_0v65_50nA ok 0.0487, ss_100C_0v65_50nA ok 0.0456 | yes |
| acscl_scl__buf_1 | stscl | 12 | A:2, A_N:2, Z:2, Z_N:2 | 7/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1657, ss_100C_0v65_10nA ok 0.1545, tt_025C_0v65_50nA ok 0.1785, ss_100C_0v65_50nA ok 0.1542 | yes |
| acscl_scl__decap_4 | stscl | 8 | - | 3/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.9994, ss_100C_0v65_10nA ok 0.9994, tt_025C_0v65_50nA ok 0.9994, ss_100C_0v65_50nA ok 0.9994 | yes |
| acscl_scl__fill_1 | stscl | 1 | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 1.0, ss_100C_0v65_10nA ok 1.0, tt_025C_0v65_50nA ok 1.0, ss_100C_0v65_50nA ok 1.0 | yes |
| acscl_scl__fromcmos_1 | stscl | 18 | A:2, Z:2, Z_N:2 | 8/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1672, ss_100C_0v65_10nA ok 0.1607, tt_025C_0v65_50nA ok 0.1806, ss_100C_0v65_50nA ok 0.1624 | yes |
| acscl_scl__maj3_1 | stscl | 25 | A:2, A_N:2, B:2, B_N:4, C:2, C_N:2, Z:2, Z_N:2 | 11/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1475, ss_100C_0v65_10nA ok 0.1222, tt_025C_0v65_50nA ok 0.1332, ss_100C_0v65_50nA ok 0.0998 | yes |
| acscl_scl__mux2_1 | stscl | 20 | A0:2, A0_N:2, A1:2, A1_N:2, S:2, S_N:2, Z:2, Z_N:2 | 11/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1557, ss_100C_0v65_10nA ok 0.1385, tt_025C_0v65_50nA ok 0.1553, ss_100C_0v65_50nA ok 0.1259 | yes |
| acscl_scl__oa21_1 | stscl | 20 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, Z:2, Z_N:2 | 11/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1495, ss_100C_0v65_10nA ok 0.1287, tt_025C_0v65_50nA ok 0.1325, ss_100C_0v65_50nA ok 0.1023 | yes |
| acscl_scl__oa22_1 | stscl | 24 | A1:2, A1_N:2, A2:2, A2_N:2, B1:2, B1_N:2, B2:2, B2_N:2, Z:2, Z_N:2 | 13/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1454, ss_100C_0v65_10nA ok 0.1202, tt_025C_0v65_50nA ok 0.1089, ss_100C_0v65_50nA ok 0.0856 | yes |
| acscl_scl__or2_1 | stscl | 16 | A:2, A_N:2, B:2, B_N:2, Z:2, Z_N:2 | 9/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1561, ss_100C_0v65_10nA ok 0.1382, tt_025C_0v65_50nA ok 0.1554, ss_100C_0v65_50nA ok 0.1251 | yes |
| acscl_scl__or3_1 | stscl | 21 | A:2, A_N:2, B:2, B_N:2, C:2, C_N:2, Z:2, Z_N:2 | 12/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1468, ss_100C_0v65_10nA ok 0.1181, tt_025C_0v65_50nA ok 0.1286, ss_100C_0v65_50nA ok 0.0886 | yes |
| acscl_scl__spacer_1 | stscl | 1 | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.9998, ss_100C_0v65_10nA ok 0.9998, tt_025C_0v65_50nA ok 0.9998, ss_100C_0v65_50nA ok 0.9998 | yes |
| acscl_scl__tap_1 | stscl | 1 | - | 0/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 1.0, ss_100C_0v65_10nA ok 1.0, tt_025C_0v65_50nA ok 1.0, ss_100C_0v65_50nA ok 1.0, well_ties ok | yes |
| acscl_scl__tocmos_1 | stscl | 18 | A:2, A_N:2, X:3 | 8/0/0 | 0/0/0 | match | tt_025C_0v65_10nA ok 0.1, ss_100C_0v65_10nA ok 0.1, tt_025C_0v65_50nA ok 0.1, ss_100C_0v65_50nA ok 0.1 | yes |

43 of 43 cells clean.
