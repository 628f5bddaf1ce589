* one clocked device between the latches of both stages; hand-written for tests/test_skew.py
.subckt sync_crossed CLK D Q VGND VNB VPB VPWR
X2 D ckb__x2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 ckp__x3 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m2 ckp__x7 nm2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 s2 ckb__x9 ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sync_crossed
