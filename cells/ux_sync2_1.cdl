* ux_sync2_1: two-stage synchroniser of hardened flops on one local clock pair, rising edge
.SUBCKT ux_sync2_1 CLK D Q VGND VNB VPB VPWR
* shared clock pair, two fingers each
XMN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=2
XMN2 CKP CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP2 CKP CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=2
* D inverter
XMN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1: master, transparent while CLK is low
XMN1_3 DB CKB M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_3 DB CKP M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1_4 M1 CKP NM1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1_5 NM1 MB1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_4 M1 CKB PM1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1_5 PM1 MB1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1_6 MB1 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_6 MB1 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.53 l=0.15
* stage 1: slave, transparent while CLK is high
XMN1_7 MB1 CKP S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_7 MB1 CKB S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMN1_8 S1 CKB NS1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_8 S1 CKP PS1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1: slave loop, lvt nfets and svt pfets
XMN1_9 NS1 SB1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XMP1_9 PS1 SB1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 m=2
XMN1_10 SB1 S1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XMP1_10 SB1 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 m=2
* stage 1: minimum inverter into stage 2
XMN1_11 Q1 SB1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1_11 Q1 SB1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2: master, transparent while CLK is low
XMN2_3 Q1 CKB M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_3 Q1 CKP M2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2_4 M2 CKP NM2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_5 NM2 MB2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_4 M2 CKB PM2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2_5 PM2 MB2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2_6 MB2 M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_6 MB2 M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.53 l=0.15
* stage 2: slave, transparent while CLK is high
XMN2_7 MB2 CKP S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_7 MB2 CKB S2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMN2_8 S2 CKB NS2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_8 S2 CKP PS2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2: slave loop, lvt nfets and svt pfets
XMN2_9 NS2 SB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XMP2_9 PS2 SB2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 m=2
XMN2_10 SB2 S2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 m=2
XMP2_10 SB2 S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 m=2
* stage 2: minimum inverter on SB2, then the output
XMN2_11 X2 SB2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2_11 X2 SB2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2_12 Q X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2_12 Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS ux_sync2_1
