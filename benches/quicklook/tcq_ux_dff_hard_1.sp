* ux_dff_hard_1 clock-to-Q rise and fall with D settled, quick look before the spec bench
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @ROOT@/build/extracted/ux_dff_hard_1.spice
.param vdd=@VDD@
.temp @TEMP@
vdd vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 0.083n 0.083n 1.9167n 4n)
vd d 0 pwl(0 0 2.5n 0 2.583n {vdd} 6.5n {vdd} 6.583n 0)
x1 clk d q 0 0 vpwr vpwr ux_dff_hard_1
cl q 0 5f
.tran 1p 12n
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=LAST
.meas tran tcq_mismatch_pct param='200*abs(tcq_rise-tcq_fall)/(tcq_rise+tcq_fall)'
.end
