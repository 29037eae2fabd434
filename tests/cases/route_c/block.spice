* a small hierarchical netlist written for tests/test_09_block.py: two STSCL buffers in a chain fed by a
* CMOS-to-STSCL converter and read by an STSCL-to-CMOS converter, with routing capacitors on the top cell
.subckt acscl_scl__buf_1 A A_N Z Z_N VPWR VGND VBN VBP VNB a_209_145#
C0 A VGND 0.1f
.ends
.subckt acscl_scl__fromcmos_1 A Z Z_N VPWR VGND VBN VBP VNB a_285_47# a_591_221#
.ends
.subckt acscl_scl__tocmos_1 A A_N X VPWR VGND VBN VBP VNB a_849_427# a_367_479# a_290_47#
.ends
.subckt top in z0 z0n z1 z1n out VPWR VGND VBN VBP
Xf in s0 s0n VPWR VGND VBN VBP VGND f/a f/b acscl_scl__fromcmos_1
Xb0 s0 s0n z0 z0n VPWR VGND VBN VBP VGND b0/a acscl_scl__buf_1
Xb1 z0 z0n z1 z1n VPWR VGND VBN VBP VGND b1/a acscl_scl__buf_1
Xt z1 z1n out VPWR VGND VBN VBP VGND t/a t/b t/c acscl_scl__tocmos_1
C1 s0 VGND 1f
C2 s0n VGND 1.5f
C3 z0 z0n 0.5f
C4 z1 VGND 2f
C5 in VGND 9f
C6 out VGND 9f
C7 VBN VGND 9f
C8 z1n.n0 VPWR 3e-15
.ends
