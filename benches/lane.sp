suilo lane, prbs7 words at 16 gb/s through pad, channel and vcsel

.include lane_corner.spice
.include spice/serialiser.spice
.include spice/mux2_cml.spice
.include build/netlist/final_mux.spice
.include spice/suilo_lane.spice
.include benches/parts/channel.spice
.include benches/parts/vcsel.spice
.include benches/parts/pad.spice

* supplies, reference, phases, clocks, words and codes of this run, and the nodes it saves
.include lane_stimulus.spice
.include lane_probes.spice

* lane
xlane w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25
+ w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49
+ w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck2_p
+ ck2_n ck4_p ck4_n ck8_p ck8_n duty0 duty1 duty2 duty3 duty4 duty5 la0 la1 la2 la3 la4 mod0 mod1 mod2
+ mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4
+ modrtrim0 modrtrim1 modrtrim2 modrtrim3 modrtrim4 biastrim0 biastrim1 biastrim2 biastrim3
+ biastrim4 biasrtrim0 biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en cal_sel cal_clk cal_high chop sample_one sample_zero share
+ duty_clk duty_high iref pad supply_vdd supply_vcc supply_vanode 0 suilo_lane

* pad, channel and vcsel, current read at the cathode
xpad pad 0 pad
xtrace pad far 0 channel
vsense cathode far 0
xvcsel supply_vanode cathode vcsel

* operating point from a held transient, then the run
* newton, gmin and source stepping stall on the bistable latches, so the operating point is the end
* of a transient with every source held at its t = 0 value; the raw file is linearised before it is
* written, since one point for every accepted step would run to a gigabyte
.options klu
.control
set filetype=binary
optran 0 0 0 $&settle_step $&settle_time 0
tran $&step $&stop 0 $&max_step
linearize
write lane.raw
.endc

.end
