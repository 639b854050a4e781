suilo power-up, vanode, vcc and vdd ramped in one order, codes from the logic's reset

.include powerup_corner.spice
.include spice/serialiser.spice
.include spice/mux2_cml.spice
.include build/netlist/final_mux.spice
.include benches/parts/channel.spice
.include benches/parts/vcsel.spice
.include benches/parts/pad.spice

* supplies in this order, reference, clocks, serialiser inputs, code pins and saved nodes
.include powerup_stimulus.spice

* bias and calibration references
xbias iref nbias imod_ref ibias_ref sense_mod sense_bias supply_vdd supply_vcc 0 bias_gen

* clock buffers and serialiser, the level shifters' outputs held in one data state
xck2 ck2_p ck2_n c2_p c2_n nbias supply_vcc 0 clkbuf_2g
xck4 ck4_p ck4_n c4_p c4_n nbias supply_vcc 0 clkbuf_4g
xck8 ck8_p ck8_n c8_p c8_n duty0 duty1 duty2 duty3 duty4 duty5 nbias supply_vdd supply_vcc 0 clkbuf_8g
xser s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n c2_p c2_n c4_p
+ c4_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 serialiser

* driver
xla ser_p ser_n la_p la_n la0 la1 la2 la3 la4 supply_vdd nbias supply_vcc 0 limiting_amp
xout la_p la_n pad tail supply_vcc supply_vanode 0 output_stage
xwtail tail 0 cparasitic C=20f

* current dacs, the calibration comparator and the duty detector
xdac_mod mod0 mod1 mod2 mod3 mod4 mod5 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 en imod_ref tail sense_mod supply_vdd 0 dac_mod
xdac_bias bias0 bias1 bias2 bias3 bias4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4 biasrtrim0
+ biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en ibias_ref pad sense_bias supply_vdd supply_vcc 0 dac_bias
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high supply_vdd 0 cal_comparator
xdetector pad chop sample_one sample_zero share duty_clk duty_high nbias supply_vdd supply_vcc 0 duty_detector

* pad, channel and vcsel, current read at the cathode
xpad pad 0 pad
xtrace pad far 0 channel
vsense cathode far 0
xvcsel supply_vanode cathode vcsel

* every supply starts at 0 v, so the operating point at t = 0 is the unpowered chip
.options method=gear rshunt=1e12
.control
set filetype=binary
tran $&step $&stop 0 $&max_step
linearize
write powerup.raw
.endc

.end
