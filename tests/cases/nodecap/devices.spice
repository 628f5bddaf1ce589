* devices on three nodes, each node driven on its own by the testbench
* g: the gate of one nfet of W = 1 um, L = 0.15 um
* z: one drain of 1 um2 and 4.42 um perimeter, held at the body's voltage
* n: drains and sources in both orientations, in saturation and in the linear region
.subckt devices N G Z VPWR VGND VBIAS
XG VGND G VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XJ Z VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=1 pd=4.42 as=0.1 ps=1.2 w=0.42 l=0.15
XD N VPWR VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1 ps=1 w=0.42 l=0.15 nrd=0 nrs=0
XR VGND VPWR N VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1449 ps=1.11 w=0.42 l=0.15 nrd=0 nrs=0
XP N VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.8 as=0.1 ps=1 w=0.64 l=0.15 nrd=0 nrs=0
XL N VPWR VBIAS VGND sky130_fd_pr__nfet_01v8_lvt ad=0.13 pd=1.02 as=0.13 ps=1.02 w=0.52 l=0.15 nrd=0 nrs=0
XI VPWR N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ends devices
