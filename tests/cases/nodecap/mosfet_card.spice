* an M card, which the parser does not read
.subckt mosfet CLK D Q VGND VNB VPB VPWR
M0 sb s VGND VNB nmos w=0.42u l=0.15u
Cw0 s VGND 1e-16
.ends mosfet
