* an inverter as a C-only extraction leaves it, every terminal on the rail ports
.subckt c_only A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 Y VGND 1e-16
Cw1 A VPWR 2e-16
.ends c_only
