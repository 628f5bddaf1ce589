magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 21 276 203
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 60 220 110 320
rect 134 220 184 320
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 48
rect 0 17 247 48
rect 0 496 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 592
rect 0 561 247 592
<< labels >>
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 21 63 55 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 496 276 592 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 276 544
<< end >>
