suilo power-up, vanode, vcc and vdd ramped in one order, codes from the logic's reset

.include powerup_corner.spice
.include benches/parts/channel.spice
.include benches/parts/vcsel.spice
.include benches/parts/pad.spice

* supplies in this order, reference, the final mux's data state, code pins and saved nodes
.include powerup_stimulus.spice

* bias and calibration references
xbias iref nbias imod_ref ibias_ref sense_mod sense_bias supply_vdd supply_vcc 0 bias_gen

* driver
xla ser_p ser_n la_p la_n 0 0 0 0 supply_vdd supply_vdd nbias supply_vcc 0 limiting_amp
xout la_p la_n pad tail supply_vcc supply_vanode 0 output_stage
xwtail tail 0 cparasitic C=20f

* current dacs and the calibration comparator
xdac_mod mod0 mod1 mod2 mod3 mod4 mod5 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 en imod_ref tail sense_mod supply_vdd 0 dac_mod
xdac_bias bias0 bias1 bias2 bias3 bias4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4 biasrtrim0
+ biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en ibias_ref pad sense_bias supply_vdd supply_vcc 0 dac_bias
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high supply_vdd 0 cal_comparator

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
