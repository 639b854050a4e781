.subckt suilo_lane w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22
+ w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46
+ w47 w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7 ck2_p ck2_n ck4_p ck4_n ck8_p ck8_n duty0 duty1 duty2 duty3 duty4 duty5 la0 la1 la2 la3 la4 mod0 mod1 mod2 mod3
+ mod4 mod5 bias0 bias1 bias2 bias3 bias4 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4
+ biasrtrim0 biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en cal_sel cal_clk cal_high chop sample_one sample_zero share duty_clk
+ duty_high iref pad vdd vcc
+ vanode gnd

* bias
xbias iref nbias imod_ref ibias_ref sense_mod sense_bias vdd vcc gnd bias_gen

* cmos 8:1 slices, word bit 8 x slot + stream
xmux8_0 w0 w8 w16 w24 w32 w40 w48 w56 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m0_p m0_n vdd gnd mux8_cmos
xmux8_1 w1 w9 w17 w25 w33 w41 w49 w57 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m1_p m1_n vdd gnd mux8_cmos
xmux8_2 w2 w10 w18 w26 w34 w42 w50 w58 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m2_p m2_n vdd gnd mux8_cmos
xmux8_3 w3 w11 w19 w27 w35 w43 w51 w59 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m3_p m3_n vdd gnd mux8_cmos
xmux8_4 w4 w12 w20 w28 w36 w44 w52 w60 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m4_p m4_n vdd gnd mux8_cmos
xmux8_5 w5 w13 w21 w29 w37 w45 w53 w61 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m5_p m5_n vdd gnd mux8_cmos
xmux8_6 w6 w14 w22 w30 w38 w46 w54 w62 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m6_p m6_n vdd gnd mux8_cmos
xmux8_7 w7 w15 w23 w31 w39 w47 w55 w63 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m7_p m7_n vdd gnd mux8_cmos

* level shifters
xlvl_0 m0_p m0_n s0_p s0_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_1 m1_p m1_n s1_p s1_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_2 m2_p m2_n s2_p s2_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_3 m3_p m3_n s3_p s3_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_4 m4_p m4_n s4_p s4_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_5 m5_p m5_n s5_p s5_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_6 m6_p m6_n s6_p s6_n nbias vdd vcc gnd lvl_cmos2cml
xlvl_7 m7_p m7_n s7_p s7_n nbias vdd vcc gnd lvl_cmos2cml

* clock buffers
xck2 ck2_p ck2_n c2_p c2_n nbias vcc gnd clkbuf_2g
xck4 ck4_p ck4_n c4_p c4_n nbias vcc gnd clkbuf_4g
xck8 ck8_p ck8_n c8_p c8_n duty0 duty1 duty2 duty3 duty4 duty5 nbias vdd vcc gnd clkbuf_8g

* serialiser
xser s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n c2_p c2_n c4_p
+ c4_n c8_p c8_n ser_p ser_n nbias vcc gnd serialiser

* driver
xla ser_p ser_n la_p la_n la0 la1 la2 la3 la4 vdd nbias vcc gnd limiting_amp
xout la_p la_n pad tail vcc vanode gnd output_stage

* current dacs
xdac_mod mod0 mod1 mod2 mod3 mod4 mod5 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 en imod_ref tail sense_mod vdd gnd dac_mod
xdac_bias bias0 bias1 bias2 bias3 bias4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4 biasrtrim0
+ biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en ibias_ref pad sense_bias vdd vcc gnd dac_bias
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high vdd gnd cal_comparator

* duty detector on the pad
xdetector pad chop sample_one sample_zero share duty_clk duty_high nbias vdd vcc gnd duty_detector

* wires
xwm0p m0_p gnd cparasitic C=15f
xwm0n m0_n gnd cparasitic C=15f
xws0p s0_p gnd cparasitic C=15f
xws0n s0_n gnd cparasitic C=15f
xwm1p m1_p gnd cparasitic C=15f
xwm1n m1_n gnd cparasitic C=15f
xws1p s1_p gnd cparasitic C=15f
xws1n s1_n gnd cparasitic C=15f
xwm2p m2_p gnd cparasitic C=15f
xwm2n m2_n gnd cparasitic C=15f
xws2p s2_p gnd cparasitic C=15f
xws2n s2_n gnd cparasitic C=15f
xwm3p m3_p gnd cparasitic C=15f
xwm3n m3_n gnd cparasitic C=15f
xws3p s3_p gnd cparasitic C=15f
xws3n s3_n gnd cparasitic C=15f
xwm4p m4_p gnd cparasitic C=15f
xwm4n m4_n gnd cparasitic C=15f
xws4p s4_p gnd cparasitic C=15f
xws4n s4_n gnd cparasitic C=15f
xwm5p m5_p gnd cparasitic C=15f
xwm5n m5_n gnd cparasitic C=15f
xws5p s5_p gnd cparasitic C=15f
xws5n s5_n gnd cparasitic C=15f
xwm6p m6_p gnd cparasitic C=15f
xwm6n m6_n gnd cparasitic C=15f
xws6p s6_p gnd cparasitic C=15f
xws6n s6_n gnd cparasitic C=15f
xwm7p m7_p gnd cparasitic C=15f
xwm7n m7_n gnd cparasitic C=15f
xws7p s7_p gnd cparasitic C=15f
xws7n s7_n gnd cparasitic C=15f
xwc2_p c2_p gnd cparasitic C=30f
xwc2_n c2_n gnd cparasitic C=30f
xwc4_p c4_p gnd cparasitic C=30f
xwc4_n c4_n gnd cparasitic C=30f
xwc8_p c8_p gnd cparasitic C=30f
xwc8_n c8_n gnd cparasitic C=30f
xwser_p ser_p gnd cparasitic C=10f
xwser_n ser_n gnd cparasitic C=10f
xwla_p la_p gnd cparasitic C=10f
xwla_n la_n gnd cparasitic C=10f
xwtail tail gnd cparasitic C=20f
xwnbias nbias gnd cparasitic C=200f
.ends suilo_lane
