* n follows D through two inverters and nb is its inverse; Q is n inverted again
.subckt hold_1 CLK D Q VGND VNB VPB VPWR
X0 nb D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
X1 nb D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
X2 n nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
X3 VPWR nb n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
X4 VGND n VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Q n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
X6 Q n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1113 ps=0.95 w=0.42 l=0.15
Cw0 n VGND 2e-16
Cw1 n nb 5e-17
Cw2 VPWR nb 3e-16
Cw3 CLK n 1e-17
.ends hold_1
