* VPWR pieces inside, but no VPWR port
.subckt no_port A Y VGND VNB VPB
X0 Y A VPWR__t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
Rw0 VPWR VPWR__t0 100
.ends no_port
