* behavioural stand-ins with the ports of the transistor blocks, for closing the lane bench

.model sw_track sw vt=0 vh=0.005 ron=50 roff=1e12
.model adc_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac_cmos dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model dff_cmos d_dff(clk_delay=60p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and3_cmos d_and(rise_delay=60p fall_delay=60p input_load=1e-15)
.model or8_cmos d_or(rise_delay=60p fall_delay=60p input_load=1e-15)

.subckt bias_gen iref nbias imod_ref ibias_ref vdd vcc gnd
riref iref gnd 5k
vnb nbias_src gnd 0.52
rnb nbias_src nbias 1k
rmod imod_ref gnd 6k
rbias ibias_ref gnd 6k
.ends bias_gen

.subckt mux8_cmos d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 out_p out_n vdd gnd
ain [d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7] [x0 x1 x2 x3 x4 x5 x6 x7 p0 p1 p2 p3 p4 p5 p6 p7] adc_cmos
af0 x0 p4 NULL NULL q0 nq0 dff_cmos
af1 x1 p4 NULL NULL q1 nq1 dff_cmos
af2 x2 p4 NULL NULL q2 nq2 dff_cmos
af3 x3 p4 NULL NULL q3 nq3 dff_cmos
af4 x4 p0 NULL NULL q4 nq4 dff_cmos
af5 x5 p0 NULL NULL q5 nq5 dff_cmos
af6 x6 p0 NULL NULL q6 nq6 dff_cmos
af7 x7 p0 NULL NULL q7 nq7 dff_cmos
as0 [q0 p0 p5] s0 and3_cmos
as1 [q1 p1 p6] s1 and3_cmos
as2 [q2 p2 p7] s2 and3_cmos
as3 [q3 p3 p0] s3 and3_cmos
as4 [q4 p4 p1] s4 and3_cmos
as5 [q5 p5 p2] s5 and3_cmos
as6 [q6 p6 p3] s6 and3_cmos
as7 [q7 p7 p4] s7 and3_cmos
aor [s0 s1 s2 s3 s4 s5 s6 s7] y or8_cmos
aout [y] [ya] dac_cmos
bp out_p gnd v=v(ya)
bn out_n gnd v=1.2-v(ya)
.ends mux8_cmos

.subckt lvl_cmos2cml in_p in_n out_p out_n nbias vdd vcc gnd
bp op gnd v=v(vcc)-0.15+0.15*tanh((v(in_p)-v(in_n))/0.2)
bn on gnd v=v(vcc)-0.15-0.15*tanh((v(in_p)-v(in_n))/0.2)
rp op out_p 200
rn on out_n 200
cp out_p gnd 50f
cn out_n gnd 50f
.ends lvl_cmos2cml

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n nbias vcc gnd
bd dd gnd v=tanh((v(d_p)-v(d_n))/0.04)
strack dd hold clk_p clk_n sw_track
chold hold gnd 30f
bp op gnd v=v(vcc)-0.15+0.15*v(hold)
bn on gnd v=v(vcc)-0.15-0.15*v(hold)
rp op q_p 100
rn on q_n 100
cp q_p gnd 40f
cn q_n gnd 40f
.ends cml_latch

.subckt cml_sel d0_p d0_n d1_p d1_n clk_p clk_n q_p q_n nbias vcc gnd
bw w gnd v=0.5*(1+tanh((v(clk_p)-v(clk_n))/0.03))
bd dd gnd v=v(w)*tanh((v(d1_p)-v(d1_n))/0.04)+(1-v(w))*tanh((v(d0_p)-v(d0_n))/0.04)
bp op gnd v=v(vcc)-0.15+0.15*v(dd)
bn on gnd v=v(vcc)-0.15-0.15*v(dd)
rp op q_p 100
rn on q_n 100
cp q_p gnd 40f
cn q_n gnd 40f
.ends cml_sel

.subckt clkbuf_2g in_p in_n out_p out_n nbias vcc gnd
bp op gnd v=v(vcc)-1.05+0.15*tanh((v(in_p)-v(in_n))/0.05)
bn on gnd v=v(vcc)-1.05-0.15*tanh((v(in_p)-v(in_n))/0.05)
rp op out_p 100
rn on out_n 100
cp out_p gnd 40f
cn out_n gnd 40f
.ends clkbuf_2g

.subckt clkbuf_4g in_p in_n out_p out_n nbias vcc gnd
bp op gnd v=v(vcc)-1.05+0.15*tanh((v(in_p)-v(in_n))/0.05)
bn on gnd v=v(vcc)-1.05-0.15*tanh((v(in_p)-v(in_n))/0.05)
rp op out_p 100
rn on out_n 100
cp out_p gnd 40f
cn out_n gnd 40f
.ends clkbuf_4g

.subckt clkbuf_8g in_p in_n out_p out_n duty0 duty1 duty2 duty3 duty4 duty5 nbias vdd vcc gnd
bcode code gnd v=u(v(duty0)-0.6)+2*u(v(duty1)-0.6)+4*u(v(duty2)-0.6)+8*u(v(duty3)-0.6)+16*u(v(duty4)-0.6)+32*u(v(duty5)-0.6)
bp op gnd v=v(vcc)-1.05+0.15*tanh((v(in_p)-v(in_n)+0.5m*(v(code)-32))/0.05)
bn on gnd v=v(vcc)-1.05-0.15*tanh((v(in_p)-v(in_n)+0.5m*(v(code)-32))/0.05)
rp op out_p 100
rn on out_n 100
cp out_p gnd 30f
cn out_n gnd 30f
.ends clkbuf_8g

.subckt limiting_amp in_p in_n out_p out_n la0 la1 la2 la3 vdd nbias vcc gnd
bcode code gnd v=u(v(la0)-0.6)+2*u(v(la1)-0.6)+4*u(v(la2)-0.6)+8*u(v(la3)-0.6)
bp op gnd v=1.5+0.3*tanh((v(in_p)-v(in_n)+2m*(v(code)-8))/0.05)
bn on gnd v=1.5-0.3*tanh((v(in_p)-v(in_n)+2m*(v(code)-8))/0.05)
rp op out_p 100
rn on out_n 100
cp out_p gnd 60f
cn out_n gnd 60f
.ends limiting_amp

.subckt output_stage in_p in_n pad tail vcc vanode gnd
btail hold gnd v=0.5
vsense hold tail 0
bw w gnd v=0.5*(1+tanh((v(in_p)-v(in_n))/0.03))
bpad pad hold i=v(w)*i(vsense)
bother vcc hold i=(1-v(w))*i(vsense)
.ends output_stage

.subckt dac_mod code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4
+ en iref iout irep vdd gnd
bcode code gnd v=u(v(code0)-0.6)+2*u(v(code1)-0.6)+4*u(v(code2)-0.6)+8*u(v(code3)-0.6)+16*u(v(code4)-0.6)+32*u(v(code5)-0.6)
bsink iout gnd i=(2m+8m/63*v(code))*u(v(en)-0.6)
rrep irep gnd 10k
.ends dac_mod

.subckt dac_bias code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4
+ en iref iout irep vdd vcc gnd
bcode code gnd v=u(v(code0)-0.6)+2*u(v(code1)-0.6)+4*u(v(code2)-0.6)+8*u(v(code3)-0.6)+16*u(v(code4)-0.6)
bsink iout gnd i=(1m+2m/31*v(code))*u(v(en)-0.6)
rrep irep gnd 10k
.ends dac_bias
