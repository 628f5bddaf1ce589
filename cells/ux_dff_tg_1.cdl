* ux_dff_tg_1: static transmission-gate master-slave flop, rising edge
.SUBCKT ux_dff_tg_1 CLK D Q VGND VNB VPB VPWR
* local clock inverters
XMN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 CKP CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKP CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* D inverter
XMN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master, transparent while CLK is low
XMN3 DB CKB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DB CKP M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 M CKP N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 N1 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 M CKB P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 P1 MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave, transparent while CLK is high
XMN7 MB CKP S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 MB CKB S VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMN8 S CKB N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 N2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 S CKP P2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 P2 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP10 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
* output
XMN11 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS ux_dff_tg_1
