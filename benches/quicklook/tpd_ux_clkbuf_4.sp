* ux_clkbuf_4 rise and fall delay at one load, quick look before the spec bench
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @ROOT@/build/extracted/ux_clkbuf_4.spice
.param vdd=@VDD@
.temp @TEMP@
vdd vpwr 0 {vdd}
vin a 0 pwl(0 0 1n 0 1.075n {vdd} 3n {vdd} 3.075n 0)
x1 a 0 0 vpwr vpwr x ux_clkbuf_4
cl x 0 20f
.tran 1p 5n
.meas tran tpd_rise trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran tpd_fall trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1
.meas tran tpd_mismatch_pct param='200*abs(tpd_rise-tpd_fall)/(tpd_rise+tpd_fall)'
.end
