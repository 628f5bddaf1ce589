* two latch stages on one clock pair, each gate on its own piece of the clock nets, as an
* rc extraction names them; hand-written for tests/test_skew.py
.subckt sync_pieces CLK D Q VGND VNB VPB VPWR
X0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ckp ckb__x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 D ckb__x2 m1__x0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1__x1 ckp__x3 nm1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 mb1 ckp__x4 s1__x0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 s1 ckb__x5 ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 q1 ckb__x6 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m2 ckp__x7 nm2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 mb2__x1 ckp__x8
+ s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 s2 ckb__x9 ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 ckp ckp__x3 10
.ends sync_pieces
