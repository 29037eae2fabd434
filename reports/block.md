# The routed block

`make block`: acscl_block, a 4-bit ripple-carry adder with carry out in static CMOS and again in STSCL (CMOS-to-STSCL converters at its inputs, STSCL-to-CMOS converters at its outputs), and a side block with every other logic, tie and decap cell; taps, fill and the spacer placed by the flow.

Verdict: **clean**

Bias: the replica-bias cell acscl_scl__bias_1 in the STSCL rows drives VBN/VBP; I_REF enters at the block pin VBN, VREF is a block pin.

## Floorplan, placement, routing (OpenROAD)

| item | value |
|---|---|
| die | 69.92 x 48.96 um (3423 um2) |
| core | 65.32 x 40.80 um (2665 um2) |
| rows | 10 of 142 sites: 2 CMOS (below, on VPWR 1.8 V), 8 STSCL (on VPWR_S 0.65 V, VBN/VBP); a shared VGND rail between them |
| cell area (logic, tie, bias; no decap, tap, fill or spacer: LEF class CORE SPACER or WELLTAP) | 1537.1 um2 |
| core utilisation | 57.7% |
| signal wire length (routed) | 1885.4 um |
| fill cells | 468 |
| detailed-route DRC violations | 0 |
| antenna violations (check_antennas) | 0 |
| DRT-0073 (pin without access) | 0 |

Rows are fences (CMOS rows, STSCL rows) that global and detailed placement keep. Taps stand in the same columns of every row; the met1 rails come from the cells by abutment (recorded as followpins, the STSCL rows' VBN and VBP bias rails too, so the router keeps m1.2 from them where fill cells stand), met2 straps join the rails of a net between rows with via1, VBN and VBP have straps of their own with a via1 onto each row's bias rail above tap cells (the via's met1 kept m1.2 from the supply rail). Power and bias are special nets; the router takes met1-met3.

### Area per part

Each part's cells (LEF widths times the row height; the decap cells of the side block included) and the core area it takes at its style's row fill in flow/block.json (cell area / fill): the figure to compare between two runs of the library at the same utilisation.

| part | style | instances | cell area (um2) | row fill | core area at that fill (um2) |
|---|---|---|---|---|---|
| CMOS 4-bit adder | cmos | 24 | 165.2 | 0.75 | 220.2 |
| STSCL 4-bit adder with its converters | stscl | 26 | 861.5 | 0.62 | 1389.4 |
| side block | cmos | 17 | 155.8 | 0.75 | 207.7 |
| side block | stscl | 15 | 414.8 | 0.62 | 669.0 |

### Instances per master

| master | count |
|---|---|
| acscl_cmos__and2_1 | 1 |
| acscl_cmos__aoi21_1 | 8 |
| acscl_cmos__aoi22_1 | 4 |
| acscl_cmos__buf_1 | 1 |
| acscl_cmos__buf_2 | 1 |
| acscl_cmos__conb_1 | 1 |
| acscl_cmos__fill_1 | 14 |
| acscl_cmos__fill_2 | 15 |
| acscl_cmos__fill_4 | 15 |
| acscl_cmos__inv_1 | 4 |
| acscl_cmos__inv_2 | 1 |
| acscl_cmos__inv_4 | 1 |
| acscl_cmos__inv_8 | 1 |
| acscl_cmos__nand2_1 | 1 |
| acscl_cmos__nand2_2 | 1 |
| acscl_cmos__nand2_4 | 1 |
| acscl_cmos__nand3_1 | 1 |
| acscl_cmos__nor2_1 | 8 |
| acscl_cmos__nor2_2 | 1 |
| acscl_cmos__nor2_4 | 1 |
| acscl_cmos__nor3_1 | 1 |
| acscl_cmos__oai21_1 | 1 |
| acscl_cmos__oai22_1 | 1 |
| acscl_cmos__or2_1 | 1 |
| acscl_cmos__tap_1 | 8 |
| acscl_scl__and2_1 | 1 |
| acscl_scl__and3_1 | 1 |
| acscl_scl__ao21_1 | 1 |
| acscl_scl__ao22_1 | 1 |
| acscl_scl__bias_1 | 1 |
| acscl_scl__buf_1 | 1 |
| acscl_scl__decap_4 | 4 |
| acscl_scl__fill_1 | 424 |
| acscl_scl__fromcmos_1 | 9 |
| acscl_scl__maj3_1 | 4 |
| acscl_scl__mux2_1 | 8 |
| acscl_scl__oa21_1 | 1 |
| acscl_scl__oa22_1 | 1 |
| acscl_scl__or2_1 | 1 |
| acscl_scl__or3_1 | 1 |
| acscl_scl__spacer_1 | 1 |
| acscl_scl__tap_1 | 32 |
| acscl_scl__tocmos_1 | 6 |

Every library cell used: yes

### Pin access (OpenROAD, per master pin in use)

| master/pin | access points |
|---|---|
| acscl_cmos__and2_1/A | 3 |
| acscl_cmos__and2_1/B | 3 |
| acscl_cmos__and2_1/X | 5 |
| acscl_cmos__aoi21_1/A1 | 6 |
| acscl_cmos__aoi21_1/A2 | 10 |
| acscl_cmos__aoi21_1/B1 | 10 |
| acscl_cmos__aoi21_1/Y | 8 |
| acscl_cmos__aoi22_1/A1 | 5 |
| acscl_cmos__aoi22_1/A2 | 5 |
| acscl_cmos__aoi22_1/B1 | 3 |
| acscl_cmos__aoi22_1/B2 | 3 |
| acscl_cmos__aoi22_1/Y | 6 |
| acscl_cmos__buf_1/A | 5 |
| acscl_cmos__buf_1/X | 6 |
| acscl_cmos__buf_2/A | 5 |
| acscl_cmos__buf_2/X | 7 |
| acscl_cmos__conb_1/HI | 4 |
| acscl_cmos__conb_1/LO | 3 |
| acscl_cmos__inv_1/A | 3 |
| acscl_cmos__inv_1/Y | 9 |
| acscl_cmos__inv_2/A | 5 |
| acscl_cmos__inv_2/Y | 6 |
| acscl_cmos__inv_4/A | 3 |
| acscl_cmos__inv_4/Y | 4 |
| acscl_cmos__inv_8/A | 3 |
| acscl_cmos__inv_8/Y | 4 |
| acscl_cmos__nand2_1/A | 3 |
| acscl_cmos__nand2_1/B | 3 |
| acscl_cmos__nand2_1/Y | 6 |
| acscl_cmos__nand2_2/A | 3 |
| acscl_cmos__nand2_2/B | 3 |
| acscl_cmos__nand2_2/Y | 6 |
| acscl_cmos__nand2_4/A | 3 |
| acscl_cmos__nand2_4/B | 3 |
| acscl_cmos__nand2_4/Y | 4 |
| acscl_cmos__nand3_1/A | 3 |
| acscl_cmos__nand3_1/B | 3 |
| acscl_cmos__nand3_1/C | 5 |
| acscl_cmos__nand3_1/Y | 6 |
| acscl_cmos__nor2_1/A | 13 |
| acscl_cmos__nor2_1/B | 13 |
| acscl_cmos__nor2_1/Y | 12 |
| acscl_cmos__nor2_2/A | 5 |
| acscl_cmos__nor2_2/B | 3 |
| acscl_cmos__nor2_2/Y | 4 |
| acscl_cmos__nor2_4/A | 3 |
| acscl_cmos__nor2_4/B | 3 |
| acscl_cmos__nor2_4/Y | 6 |
| acscl_cmos__nor3_1/A | 5 |
| acscl_cmos__nor3_1/B | 3 |
| acscl_cmos__nor3_1/C | 5 |
| acscl_cmos__nor3_1/Y | 4 |
| acscl_cmos__oai21_1/A1 | 5 |
| acscl_cmos__oai21_1/A2 | 3 |
| acscl_cmos__oai21_1/B1 | 5 |
| acscl_cmos__oai21_1/Y | 6 |
| acscl_cmos__oai22_1/A1 | 5 |
| acscl_cmos__oai22_1/A2 | 3 |
| acscl_cmos__oai22_1/B1 | 5 |
| acscl_cmos__oai22_1/B2 | 3 |
| acscl_cmos__oai22_1/Y | 7 |
| acscl_cmos__or2_1/A | 5 |
| acscl_cmos__or2_1/B | 3 |
| acscl_cmos__or2_1/X | 7 |
| acscl_scl__and2_1/A | 5 |
| acscl_scl__and2_1/A_N | 5 |
| acscl_scl__and2_1/B | 5 |
| acscl_scl__and2_1/B_N | 5 |
| acscl_scl__and2_1/Z | 5 |
| acscl_scl__and2_1/Z_N | 4 |
| acscl_scl__and3_1/A | 5 |
| acscl_scl__and3_1/A_N | 5 |
| acscl_scl__and3_1/B | 5 |
| acscl_scl__and3_1/B_N | 5 |
| acscl_scl__and3_1/C | 5 |
| acscl_scl__and3_1/C_N | 5 |
| acscl_scl__and3_1/Z | 11 |
| acscl_scl__and3_1/Z_N | 4 |
| acscl_scl__ao21_1/A1 | 5 |
| acscl_scl__ao21_1/A1_N | 5 |
| acscl_scl__ao21_1/A2 | 3 |
| acscl_scl__ao21_1/A2_N | 5 |
| acscl_scl__ao21_1/B1 | 5 |
| acscl_scl__ao21_1/B1_N | 5 |
| acscl_scl__ao21_1/Z | 3 |
| acscl_scl__ao21_1/Z_N | 3 |
| acscl_scl__ao22_1/A1 | 3 |
| acscl_scl__ao22_1/A1_N | 2 |
| acscl_scl__ao22_1/A2 | 2 |
| acscl_scl__ao22_1/A2_N | 2 |
| acscl_scl__ao22_1/B1 | 4 |
| acscl_scl__ao22_1/B1_N | 4 |
| acscl_scl__ao22_1/B2 | 3 |
| acscl_scl__ao22_1/B2_N | 5 |
| acscl_scl__ao22_1/Z | 4 |
| acscl_scl__ao22_1/Z_N | 4 |
| acscl_scl__bias_1/VREF | 3 |
| acscl_scl__buf_1/A | 5 |
| acscl_scl__buf_1/A_N | 3 |
| acscl_scl__buf_1/Z | 8 |
| acscl_scl__buf_1/Z_N | 8 |
| acscl_scl__fromcmos_1/A | 8 |
| acscl_scl__fromcmos_1/Z | 6 |
| acscl_scl__fromcmos_1/Z_N | 10 |
| acscl_scl__maj3_1/A | 8 |
| acscl_scl__maj3_1/A_N | 9 |
| acscl_scl__maj3_1/B | 8 |
| acscl_scl__maj3_1/B_N | 9 |
| acscl_scl__maj3_1/C | 9 |
| acscl_scl__maj3_1/C_N | 9 |
| acscl_scl__maj3_1/Z | 12 |
| acscl_scl__maj3_1/Z_N | 9 |
| acscl_scl__mux2_1/A0 | 9 |
| acscl_scl__mux2_1/A0_N | 15 |
| acscl_scl__mux2_1/A1 | 12 |
| acscl_scl__mux2_1/A1_N | 11 |
| acscl_scl__mux2_1/S | 15 |
| acscl_scl__mux2_1/S_N | 7 |
| acscl_scl__mux2_1/Z | 6 |
| acscl_scl__mux2_1/Z_N | 7 |
| acscl_scl__oa21_1/A1 | 5 |
| acscl_scl__oa21_1/A1_N | 5 |
| acscl_scl__oa21_1/A2 | 5 |
| acscl_scl__oa21_1/A2_N | 3 |
| acscl_scl__oa21_1/B1 | 5 |
| acscl_scl__oa21_1/B1_N | 5 |
| acscl_scl__oa21_1/Z | 3 |
| acscl_scl__oa21_1/Z_N | 3 |
| acscl_scl__oa22_1/A1 | 2 |
| acscl_scl__oa22_1/A1_N | 3 |
| acscl_scl__oa22_1/A2 | 2 |
| acscl_scl__oa22_1/A2_N | 2 |
| acscl_scl__oa22_1/B1 | 4 |
| acscl_scl__oa22_1/B1_N | 4 |
| acscl_scl__oa22_1/B2 | 5 |
| acscl_scl__oa22_1/B2_N | 3 |
| acscl_scl__oa22_1/Z | 4 |
| acscl_scl__oa22_1/Z_N | 4 |
| acscl_scl__or2_1/A | 5 |
| acscl_scl__or2_1/A_N | 5 |
| acscl_scl__or2_1/B | 5 |
| acscl_scl__or2_1/B_N | 5 |
| acscl_scl__or2_1/Z | 4 |
| acscl_scl__or2_1/Z_N | 5 |
| acscl_scl__or3_1/A | 5 |
| acscl_scl__or3_1/A_N | 5 |
| acscl_scl__or3_1/B | 5 |
| acscl_scl__or3_1/B_N | 5 |
| acscl_scl__or3_1/C | 5 |
| acscl_scl__or3_1/C_N | 3 |
| acscl_scl__or3_1/Z | 4 |
| acscl_scl__or3_1/Z_N | 10 |
| acscl_scl__tocmos_1/A | 10 |
| acscl_scl__tocmos_1/A_N | 6 |
| acscl_scl__tocmos_1/X | 4 |

Pins without an access point: 0

## Sign-off on the merged GDS

Our cells' GDS from the build with the routing and special wiring of the DEF (KLayout's LEF/DEF reader).

| check | result |
|---|---|
| Magic DRC, drc(full) | 0 errors  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors  |
| netgen LVS, Magic extraction vs the powered Verilog (MOS fingers one by one) | match |

The powered Verilog has every instance (the flow's taps, fill and spacer too) with VPWR, VPWR_S, VGND, VBN and VBP explicit; the cells' modules are their schematic netlists.

## Simulation of the extracted block (ngspice)

Devices and wiring capacitance from Magic; CMOS half at tt_025C_1v80, STSCL half at tt_025C_0v65_50nA, each vector held 10 ns (CMOS run) and 1.5 us (STSCL run, in a second ngspice run beside the first, the other half's inputs held low); expected values from Icarus on the block's Verilog with the cells' models. An output passes beyond 10% / 90% of its own supply.

Result: **pass** (worst margin 0.1 of the supply)

| vector a, b, cin | CMOS sum, cout (expected) | measured V | STSCL sum, cout (expected) | measured V |
|---|---|---|---|---|
| 0, 0, 0 | 0 0000 | 0.00 0.00 0.00 0.00 0.00 | 0 0000 | 0.00 0.00 0.00 0.00 0.00 |
| 10, 5, 0 | 0 1111 | 0.00 1.80 1.80 1.80 1.80 | 0 1111 | 0.00 0.65 0.65 0.65 0.65 |
| 15, 0, 1 | 1 0000 | 1.80 0.00 0.00 0.00 0.00 | 1 0000 | 0.65 0.00 0.00 0.00 0.00 |
| 7, 1, 1 | 0 1001 | 0.00 1.80 0.00 0.00 1.80 | 0 1001 | 0.00 0.65 0.00 0.00 0.65 |
| 12, 6, 1 | 1 0011 | 1.80 0.00 -0.00 1.80 1.80 | 1 0011 | 0.65 0.00 0.00 0.65 0.65 |
| 15, 15, 1 | 1 1111 | 1.80 1.80 1.80 1.80 1.80 | 1 1111 | 0.65 0.65 0.65 0.65 0.65 |
| 9, 2, 0 | 0 1011 | 0.00 1.80 -0.00 1.80 1.80 | 0 1011 | 0.00 0.65 0.00 0.65 0.65 |

The side block's outputs (q0, q1, q2, ys) are checked in the same run. STSCL supply current: 1.86 uA.

### Routing capacitance of the STSCL nets

From the same extraction (hierarchical: the routing is the top cell's own), every C element of the top cell on each of the 60 nets on a differential pin of an STSCL logic cell: mean 2.959 fF per net, least 0.740, greatest 7.330. reports/block_route_c.json holds it; the STSCL report's routed column adds the mean to each net it drives.

## Timing (OpenSTA)

Each half with its own style's Liberty; no wire parasitics (pin loads only). The critical path of each half, and (rows marked carry) the longest path to its adder's carry out.

| half, corner | path | arrival |
|---|---|---|
| cmos tt_025C_1v80 | ca0 -> cco | 1.1414 ns |
| cmos tt_025C_1v80 carry | ca0 -> cco | 1.1414 ns |
| cmos ss_100C_1v60 | ca0 -> cco | 1.8159 ns |
| cmos ss_100C_1v60 carry | ca0 -> cco | 1.8159 ns |
| stscl tt_025C_0v65_10nA | sa0 -> ys | 3291.63 ns |
| stscl tt_025C_0v65_10nA carry | sb0 -> sco | 2216.22 ns |
| stscl ss_100C_0v65_10nA | sa0 -> ys | 3659.05 ns |
| stscl ss_100C_0v65_10nA carry | sb0 -> sco | 2437.83 ns |
| stscl tt_025C_0v65_50nA | sa0 -> ys | 935.755 ns |
| stscl tt_025C_0v65_50nA carry | sb0 -> sco | 602.727 ns |
| stscl ss_100C_0v65_50nA | sa0 -> ys | 801.593 ns |
| stscl ss_100C_0v65_50nA carry | sb0 -> sco | 517.6 ns |

## Run time

| step | s |
|---|---|
| cell layouts | 0.0 |
| openroad | 32.2 |
| merge | 0.1 |
| drc | 14.0 |
| lvs | 40.4 |
| sim | 72.3 |
| sta | 0.8 |
| total | 119.3 |

OpenROAD stages: floorplan 0.03 s, place 0.16 s, fill 0.01 s, pdn 0.0 s, route 30.4 s
