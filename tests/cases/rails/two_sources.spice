* two sources on VGND, the far one first
.subckt two_sources A Y VGND VNB VPB VPWR
X0 Y A VGND__t1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 Y A VGND__t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Rw0 VGND VGND__t0 50
Rw1 VGND__t0 VGND__t1 200
.ends two_sources
