* ux_clkbuf_4: clock buffer, drive 4
.SUBCKT ux_clkbuf_4 A VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 m=4
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=4
.ENDS ux_clkbuf_4
