* Cw1 has lost its value
.subckt garbled CLK D Q VGND VNB VPB VPWR
Cw0 s VGND 1e-16
Cw1 s sb
.ends garbled
