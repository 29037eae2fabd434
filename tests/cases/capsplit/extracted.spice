* A small netlist in the form of Magic's R+C extraction (tests/test_20_capsplit.py): every kind of
* element the output capacitance editor (acscl/char/stscl_cap.py:cap_variant) must edit or leave.

.subckt planted_gate A A_N Z Z_N VPWR VGND VNB VBN VBP
* load on Z: drain on VPWR, source and bulk on Z (its VPWR side is the island junction)
X0 VPWR.t1 VBP.t1 Z.t1 Z.t0 sky130_fd_pr__pfet_01v8 ad=0.169 pd=1.82 as=0.195 ps=1.9 w=0.65 l=0.15
* load on Z the other way round, its parameters on a continuation line
X1 Z.t4 VBP.t2 VPWR.t2 Z.t5 sky130_fd_pr__pfet_01v8
+ ad=0.195 pd=1.9 as=0.17 ps=1.83 w=0.65 l=0.15
* load on Z_N: left alone
X2 VPWR.t0 VBP.t0 Z_N.t2 Z_N.t1 sky130_fd_pr__pfet_01v8 ad=0.169 pd=1.82 as=0.195 ps=1.9 w=0.65 l=0.15
* pair devices: drain on Z, source on Z, and one on Z_N
X3 Z.t2 A_N.t0 tail.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.208 pd=2.12 as=0.19125 ps=1.615 w=0.8 l=0.65
X4 tail.t0 A.t0 Z.t3 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.61 as=0.21 ps=2.13 w=0.8 l=0.65
X5 tail.t2 A.t1 Z_N.t0 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.19125 pd=1.615 as=0.208 ps=2.12 w=0.8 l=0.65
* tail, and a device on a net whose name starts with Z
X6 VGND.t1 VBN.t1 tail.t3 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.17415 pd=1.56 as=0.19125 ps=1.615 w=1.29 l=1
X7 ZZ.t0 A.t2 tail.t4 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.5
R0 Z.n0 Z.t1 345.539
R1 Z Z.n0 29.46
C0 VGND Z 0.01523f
C1 Z Z_N 0.01036f
C2 A_N Z.t2 0.12299f
C3 Z VNB 0.25978f
C4 Z.n0 VNB 0.13291f
C5 Z_N VNB 0.25781f
C6 ZZ VNB 0.05f
C7 tail.t1 VNB 0.02638f
.ends

.subckt other_cell Z VNB
X0 Z.t0 Z.t0 VNB.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.5 l=0.5
C0 Z VNB 0.3f
.ends
