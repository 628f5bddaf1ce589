* Cw1 has a value that is not a number
.subckt garbled CLK D Q VGND VNB VPB VPWR
Cw0 s VGND 1e-16
Cw1 s sb 1.2e-16x
.ends garbled
