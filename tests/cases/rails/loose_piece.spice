* the source of X1 is on VPWR__t1, which no resistor joins to VPWR
.subckt loose_piece A Y VGND VNB VPB VPWR
X0 Y A VPWR__t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 Y A VPWR__t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
Rw0 VPWR VPWR__t0 100
Cw0 VPWR__t1 Y 1e-16
.ends loose_piece
