* a resistor without a value
.subckt short_resistor A Y VGND VNB VPB VPWR
X0 Y A VPWR__t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
Rw0 VPWR VPWR__n0 120
Rw1 VPWR__n0 VPWR__t0
.ends short_resistor
