* s with five capacitors to other nets, one split over a continuation line
.subckt wiring_c CLK D Q VGND VNB VPB VPWR
X0 sb s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 s ckb mb VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1
+ ps=1.2 w=0.42 l=0.15
Cw0 s VGND 1.25e-16
Cw1 VNB s 2.5e-16
Cw2 s sb 3.5e-16
Cw3 ckb s
+ 4e-17
Cw4 s mb 0.5f
Cw5 sb VGND 9e-16
Cw6 ckb mb 7e-17
.ends wiring_c
