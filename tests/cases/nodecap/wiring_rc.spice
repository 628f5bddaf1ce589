* s1 in three pieces joined by resistors, with names close to it that are other nets
.subckt wiring_rc CLK D Q VGND VNB VPB VPWR
X0 sb1__x2 s1__t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 s1__t1 ckb__x0 mb1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X2 s10 s1_b VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Rw0 s1 s1__t0 120.5
Rw1 s1__t0 s1__t1 88
Rw2 sb1 sb1__x2 40
Rw3 ckb ckb__x0 10
Cw0 s1 VGND 1e-16
Cw1 s1__t0 VGND 2e-16
Cw2 s1__t1 sb1__x2 3e-16
Cw3 sb1 s1__t0 4e-16
Cw4 s1__t0 s1__t1 5e-16
Cw5 s10 s1 6e-17
Cw6 s1_b VGND 7e-16
Cw7 sb1__x2 VGND 8e-16
Cw8 ckb__x0 s1__t1 9e-17
.ends wiring_rc
