* ux_buf_2: buffer, drive 2, both stages 1.0 um hvt pfets on 0.42 um nfets, so the first stage's late rise offsets the second's
.SUBCKT ux_buf_2 A VGND VNB VPB VPWR X
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP1 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
.ENDS ux_buf_2
