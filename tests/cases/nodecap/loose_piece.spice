* s__t1 is named as a piece of s but no resistor joins it
.subckt loose CLK D Q VGND VNB VPB VPWR
Rw0 s s__t0 50
Cw0 s__t0 VGND 1e-16
Cw1 s__t1 VGND 2e-16
.ends loose
