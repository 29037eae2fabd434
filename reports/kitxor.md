# No cell of ours equals a kit cell

`make kitxor`: XOR of diff, poly, li1 and met1 (65/20, 66/20, 67/20, 68/20) of each of our cells against every cell of every library in `$PDK_ROOT/sky130A/libs.ref/*/gds/*.gds` and of every sky130 standard-cell GDS found under `$PDK_ROOT` (file named `sky130_<source>_sc_<library>[__<cell>].gds`), at the origin and at every offset inside our cell, in all 8 orientations. A kit cell is found when the XOR inside its bounding box is empty on all four layers.

| kit library | GDS file(s), under `$PDK_ROOT` | cells | compared | of which drawn as in an earlier file |
|---|---|---:|---:|---:|
| sky130_fd_io | `sky130A/libs.ref/sky130_fd_io/gds/`: 8 files | 2565 | 1016 | 0 |
| sky130_fd_pr | `sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds` | 290 | 191 | 0 |
| sky130_fd_sc_hd | `sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `skywater-pdk/libraries/sky130_fd_sc_hd/latest/cells/dlxtn/sky130_fd_sc_hd__dlxtn_1.gds` | 447 | 439 | 1 |
| sky130_sram_macros | `sky130A/libs.ref/sky130_sram_macros/gds/`: 4 files | 633 | 274 | 137 |
| sky130_fd_sc_hdll | `sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds` | 334 | 317 | 15 |

- kit: 16 GDS files, 4269 cells; 181 without a shape on the four layers, 980 larger than our largest cell, 835 primitive pieces (at most one rectangle per layer: contacts, vias, strips; any contact of ours would equal one) not compared; 36 with an edge off the axes, which no window of our Manhattan cells can equal, not searched; 2237 compared as 1507 distinct drawings (70 with no edge inside their box, searched along our edge lines)
- `skywater-pdk/libraries/sky130_fd_sc_hd/latest/cells/dlxtn/sky130_fd_sc_hd__dlxtn_1.gds` is a copy: every cell of it that is compared (1) is drawn on the four layers as in an earlier file (searched once)
- index 1.9 s, whole check 15.2 s
- result: 43 of 43 cells of ours checked contain no kit cell

| cell | kit cells found | candidate offsets | XORs | s |
|---|---|---:|---:|---:|
| acscl_cmos__tap_1 | none | 0 | 0 | 0.1 |
| acscl_cmos__inv_1 | none | 50 | 0 | 0.1 |
| acscl_cmos__inv_2 | none | 1028 | 852 | 0.1 |
| acscl_cmos__inv_4 | none | 3262 | 3066 | 0.2 |
| acscl_cmos__inv_8 | none | 6034 | 5658 | 0.3 |
| acscl_cmos__buf_1 | none | 782 | 726 | 0.1 |
| acscl_cmos__buf_2 | none | 2088 | 2028 | 0.2 |
| acscl_cmos__and2_1 | none | 1134 | 948 | 0.1 |
| acscl_cmos__or2_1 | none | 1134 | 974 | 0.1 |
| acscl_cmos__nand2_1 | none | 996 | 940 | 0.1 |
| acscl_cmos__nand2_2 | none | 3608 | 3124 | 0.2 |
| acscl_cmos__nand2_4 | none | 11414 | 10682 | 0.5 |
| acscl_cmos__nor2_1 | none | 182 | 0 | 0.1 |
| acscl_cmos__nor2_2 | none | 4056 | 3372 | 0.2 |
| acscl_cmos__nor2_4 | none | 11052 | 9620 | 0.3 |
| acscl_cmos__nand3_1 | none | 1560 | 1400 | 0.1 |
| acscl_cmos__nor3_1 | none | 244 | 0 | 0.0 |
| acscl_cmos__aoi21_1 | none | 1752 | 1340 | 0.1 |
| acscl_cmos__oai21_1 | none | 1460 | 1344 | 0.1 |
| acscl_cmos__aoi22_1 | none | 4388 | 3816 | 0.1 |
| acscl_cmos__oai22_1 | none | 2186 | 1984 | 0.1 |
| acscl_cmos__conb_1 | none | 28 | 0 | 0.0 |
| acscl_cmos__fill_1 | none | 0 | 0 | 0.0 |
| acscl_cmos__fill_2 | none | 0 | 0 | 0.0 |
| acscl_cmos__fill_4 | none | 0 | 0 | 0.0 |
| acscl_scl__tap_1 | none | 0 | 0 | 0.0 |
| acscl_scl__fill_1 | none | 0 | 0 | 0.0 |
| acscl_scl__decap_4 | none | 124 | 0 | 0.0 |
| acscl_scl__spacer_1 | none | 0 | 0 | 0.0 |
| acscl_scl__buf_1 | none | 7860 | 7424 | 0.2 |
| acscl_scl__and2_1 | none | 10078 | 9264 | 0.2 |
| acscl_scl__or2_1 | none | 10078 | 9264 | 0.2 |
| acscl_scl__and3_1 | none | 19688 | 18808 | 0.4 |
| acscl_scl__or3_1 | none | 22270 | 21360 | 1.0 |
| acscl_scl__ao21_1 | none | 20510 | 19474 | 1.0 |
| acscl_scl__oa21_1 | none | 20510 | 19474 | 0.6 |
| acscl_scl__ao22_1 | none | 45376 | 43836 | 1.0 |
| acscl_scl__oa22_1 | none | 45376 | 43836 | 1.0 |
| acscl_scl__mux2_1 | none | 35352 | 34092 | 0.9 |
| acscl_scl__maj3_1 | none | 86950 | 84084 | 1.9 |
| acscl_scl__fromcmos_1 | none | 10760 | 9632 | 0.3 |
| acscl_scl__tocmos_1 | none | 10794 | 9754 | 0.3 |
| acscl_scl__bias_1 | none | 24996 | 23200 | 0.5 |
