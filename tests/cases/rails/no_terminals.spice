* VPWR has resistors but only a gate on it
.subckt no_terminals A Y VGND VNB VPB VPWR
X0 Y VPWR__t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Rw0 VPWR VPWR__t0 100
.ends no_terminals
