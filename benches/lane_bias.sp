suilo lane bias and current dacs alone, dc solution for the lane's settling check

.include lane_corner.spice
.include lane_stimulus.spice

* bias, dacs and calibration comparator as placed in the lane
xbias iref nbias imod_ref ibias_ref sense_mod sense_bias supply_vdd supply_vcc 0 bias_gen
xdac_mod mod0 mod1 mod2 mod3 mod4 mod5 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 en imod_ref tail sense_mod supply_vdd 0 dac_mod
xdac_bias bias0 bias1 bias2 bias3 bias4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4 biasrtrim0
+ biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en ibias_ref pad sense_bias supply_vdd supply_vcc 0 dac_bias
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high supply_vdd 0 cal_comparator

* outputs held near their working levels, and moved once to find the nodes that follow them
vtail tail 0 0.65
vpad pad 0 1.5

.control
set filetype=binary
op
write lane_bias.raw all
alter vtail = 0.7
alter vpad = 1.6
op
write lane_bias_moved.raw all
.endc

.end
