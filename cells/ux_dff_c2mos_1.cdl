* ux_dff_c2mos_1: static C2MOS master-slave flop, rising edge, clock devices on the rail side
.SUBCKT ux_dff_c2mos_1 CLK D Q VGND VNB VPB VPWR
* local clock inverters
XMN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 CKP CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKP CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master clocked inverter from D, on while CLK is low
XMN3 M D N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 N0 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 M D P0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 P0 CKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master keeper, on while CLK is high
XMN5 N1 CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 M MB N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 P1 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 M MB P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave clocked inverter from M, on while CLK is high
XMN8 S M N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 N2 CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 S M P2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15
XMP9 P2 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15
* slave keeper, on while CLK is low
XMN10 N3 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 S SB N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 P3 CKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 S SB P3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP12 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output
XMN13 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS ux_dff_c2mos_1
