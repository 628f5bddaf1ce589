* VPWR to the source of X0 through a bridge, so no single path gives the resistance
.subckt bridge A Y VGND VNB VPB VPWR
X0 Y A VPWR__t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Rw0 VPWR VPWR__n0 100
Rw1 VPWR VPWR__n1 200
Rw2 VPWR__n0 VPWR__t0 200
Rw3 VPWR__n1 VPWR__t0 100
Rw4 VPWR__n0 VPWR__n1 100
Cw0 VPWR__t0 Y 1e-16
.ends bridge
