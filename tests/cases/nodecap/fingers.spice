* X0 stands for two fingers through m=2, which the split does not scale
.subckt fingers CLK D Q VGND VNB VPB VPWR
X0 sb s VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
Cw0 s VGND 1e-16
.ends fingers
