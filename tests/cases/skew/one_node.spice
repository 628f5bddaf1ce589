* the stages of two_stages.spice with every clocked gate on the clock nets themselves, as a
* C-only extraction leaves them; hand-written for tests/test_skew.py
.subckt sync_one_node CLK D Q VGND VNB VPB VPWR
X0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ckp ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 ckp nm1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 mb1 ckp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 s1 ckb ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 q1 ckb m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m2 ckp nm2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 mb2 ckp s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 s2 ckb ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sync_one_node
