* ux_inv_1: inverter, drive 1, with 1.36 um of hvt pull-up against 0.42 um of nfet for balanced edges
.SUBCKT ux_inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15 m=2
.ENDS ux_inv_1
