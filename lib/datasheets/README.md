# acscl datasheets

| cell | function | in the library views |
|---|---|---|
| [acscl_cmos__tap_1](acscl_cmos__tap_1.md) | `well tap (no logic)` | yes |
| [acscl_cmos__inv_1](acscl_cmos__inv_1.md) | `assign Y = ~A` | yes |
| [acscl_cmos__inv_2](acscl_cmos__inv_2.md) | `assign Y = ~A` | yes |
| [acscl_cmos__inv_4](acscl_cmos__inv_4.md) | `assign Y = ~A` | yes |
| [acscl_cmos__inv_8](acscl_cmos__inv_8.md) | `assign Y = ~A` | yes |
| [acscl_cmos__buf_1](acscl_cmos__buf_1.md) | `assign X = A` | yes |
| [acscl_cmos__buf_2](acscl_cmos__buf_2.md) | `assign X = A` | yes |
| [acscl_cmos__and2_1](acscl_cmos__and2_1.md) | `assign X = A & B` | yes |
| [acscl_cmos__or2_1](acscl_cmos__or2_1.md) | `assign X = A | B` | yes |
| [acscl_cmos__nand2_1](acscl_cmos__nand2_1.md) | `assign Y = ~(A & B)` | yes |
| [acscl_cmos__nand2_2](acscl_cmos__nand2_2.md) | `assign Y = ~(A & B)` | yes |
| [acscl_cmos__nand2_4](acscl_cmos__nand2_4.md) | `assign Y = ~(A & B)` | yes |
| [acscl_cmos__nor2_1](acscl_cmos__nor2_1.md) | `assign Y = ~(A | B)` | yes |
| [acscl_cmos__nor2_2](acscl_cmos__nor2_2.md) | `assign Y = ~(A | B)` | yes |
| [acscl_cmos__nor2_4](acscl_cmos__nor2_4.md) | `assign Y = ~(A | B)` | yes |
| [acscl_cmos__nand3_1](acscl_cmos__nand3_1.md) | `assign Y = ~(A & B & C)` | yes |
| [acscl_cmos__nor3_1](acscl_cmos__nor3_1.md) | `assign Y = ~(A | B | C)` | yes |
| [acscl_cmos__aoi21_1](acscl_cmos__aoi21_1.md) | `assign Y = ~((A1 & A2) | B1)` | yes |
| [acscl_cmos__oai21_1](acscl_cmos__oai21_1.md) | `assign Y = ~((A1 | A2) & B1)` | yes |
| [acscl_cmos__aoi22_1](acscl_cmos__aoi22_1.md) | `assign Y = ~((A1 & A2) | (B1 & B2))` | yes |
| [acscl_cmos__oai22_1](acscl_cmos__oai22_1.md) | `assign Y = ~((A1 | A2) & (B1 | B2))` | yes |
| [acscl_cmos__conb_1](acscl_cmos__conb_1.md) | `assign HI = 1'b1; assign LO = 1'b0` | yes |
| [acscl_cmos__fill_1](acscl_cmos__fill_1.md) | `filler (no logic)` | yes |
| [acscl_cmos__fill_2](acscl_cmos__fill_2.md) | `filler (no logic)` | yes |
| [acscl_cmos__fill_4](acscl_cmos__fill_4.md) | `filler (no logic)` | yes |
| [acscl_scl__tap_1](acscl_scl__tap_1.md) | `well tap (no logic)` | yes |
| [acscl_scl__fill_1](acscl_scl__fill_1.md) | `filler (no logic)` | yes |
| [acscl_scl__decap_4](acscl_scl__decap_4.md) | `bias decoupling (no logic)` | yes |
| [acscl_scl__spacer_1](acscl_scl__spacer_1.md) | `spacer between an STSCL and a CMOS region (no logic)` | yes |
| [acscl_scl__buf_1](acscl_scl__buf_1.md) | `assign Z   = ok ? A  : 1'bx; assign Z_N = ok ? ~A : 1'bx` | yes |
| [acscl_scl__and2_1](acscl_scl__and2_1.md) | `wire f = A & B; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__or2_1](acscl_scl__or2_1.md) | `wire f = A | B; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__and3_1](acscl_scl__and3_1.md) | `wire f = A & B & C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__or3_1](acscl_scl__or3_1.md) | `wire f = A | B | C; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__ao21_1](acscl_scl__ao21_1.md) | `wire f = (A1 & A2) | B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__oa21_1](acscl_scl__oa21_1.md) | `wire f = (A1 | A2) & B1; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__ao22_1](acscl_scl__ao22_1.md) | `wire f = (A1 & A2) | (B1 & B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__oa22_1](acscl_scl__oa22_1.md) | `wire f = (A1 | A2) & (B1 | B2); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__mux2_1](acscl_scl__mux2_1.md) | `wire f = S ? A1 : A0; assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__maj3_1](acscl_scl__maj3_1.md) | `wire f = (A & B) | (A & C) | (B & C); assign Z   = ok ? f  : 1'bx; assign Z_N = ok ? ~f : 1'bx` | yes |
| [acscl_scl__fromcmos_1](acscl_scl__fromcmos_1.md) | `assign Z = A; assign Z_N = ~A` | yes |
| [acscl_scl__tocmos_1](acscl_scl__tocmos_1.md) | `assign X = (A ^ A_N) ? A : 1'bx` | yes |
| [acscl_scl__bias_1](acscl_scl__bias_1.md) | `bias` | yes |
