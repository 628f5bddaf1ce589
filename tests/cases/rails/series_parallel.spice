* VPWR reaches its terminals through two resistors in series, VGND through a parallel pair
.subckt series_parallel A Y VGND VNB VPB VPWR
X0 Y A VPWR__t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 VPWR__n0 Y YB VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X2 Y A VGND__t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X3 YB Y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1
+ ps=1.2 w=0.42 l=0.15
Rw0 VPWR VPWR__n0 120
Rw1 VPWR__n0 VPWR__t0 180
Rw2 VGND VGND__t0 300
Rw3 VGND__t0 VGND 0.6k
Rw4 Y Y__t0 25
Cw0 VPWR__t0 Y 1e-16
Cw1 VGND__t0 Y 2e-16
.ends series_parallel
