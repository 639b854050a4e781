output_stage at 16 gb/s into the vcsel, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include build/netlist/limiting_amp.spice
.include build/netlist/output_stage.spice
.include benches/parts/channel.spice
.include benches/parts/vcsel.spice

.param ui=62.5p latency=133p
.param ibias_nominal=2m imod_nominal=8m pattern_middle=2.35

* supplies, offset trim at code 8
vvcc vcc 0 2.5
vvdd vdd 0 1.2
vvcc_drive vcc_drive 0 2.5
vvanode vanode 0 3.3

* tail bias as bias_gen makes it
ibias 0 nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* prbs7 segment from the final mux, 120 ohm per side
vdata_p source_p 0 pwl(
+ 0p 2.2 146p 2.2 179p 2.5 333.5p 2.5 366.5p 2.2 396p 2.2
+ 429p 2.5 583.5p 2.5 616.5p 2.2 708.5p 2.2 741.5p 2.5 833.5p 2.5
+ 866.5p 2.2 958.5p 2.2 991.5p 2.5 1021p 2.5 1054p 2.2 1083.5p 2.2
+ 1116.5p 2.5 1146p 2.5 1179p 2.2 1208.5p 2.2 1241.5p 2.5 1271p 2.5
+ 1304p 2.2 1333.5p 2.2 1366.5p 2.5 1771p 2.5 1804p 2.2 2146p 2.2
+ 2179p 2.5 2208.5p 2.5 2241.5p 2.2 2521p 2.2 2554p 2.5 2646p 2.5
+ 2679p 2.2 2896p 2.2 2929p 2.5 2958.5p 2.5 2991.5p 2.2 3021p 2.2
+ 3054p 2.5)
vdata_n source_n 0 pwl(
+ 0p 2.5 146p 2.5 179p 2.2 333.5p 2.2 366.5p 2.5 396p 2.5
+ 429p 2.2 583.5p 2.2 616.5p 2.5 708.5p 2.5 741.5p 2.2 833.5p 2.2
+ 866.5p 2.5 958.5p 2.5 991.5p 2.2 1021p 2.2 1054p 2.5 1083.5p 2.5
+ 1116.5p 2.2 1146p 2.2 1179p 2.5 1208.5p 2.5 1241.5p 2.2 1271p 2.2
+ 1304p 2.5 1333.5p 2.5 1366.5p 2.2 1771p 2.2 1804p 2.5 2146p 2.5
+ 2179p 2.2 2208.5p 2.2 2241.5p 2.5 2521p 2.5 2554p 2.2 2646p 2.2
+ 2679p 2.5 2896p 2.5 2929p 2.2 2958.5p 2.2 2991.5p 2.5 3021p 2.5
+ 3054p 2.2)
rsource_p source_p data_p 120
rsource_n source_n data_n 120

* driver and wires
xdrive data_p data_n base_p base_n 0 0 0 0 vdd vdd nbias vcc_drive 0 limiting_amp
xwire_p base_p 0 cparasitic c=20f
xwire_n base_n 0 cparasitic c=20f

* device under test
xdut base_p base_n pad tail vcc vanode 0 output_stage

* modulation sink, a mirror that stays at 8 ma at every corner as the calibrated dac_mod does
* 92.5 ua rather than 100 ua, since the sink works at 0.63 v against 0.43 v on its reference
* the gate is filtered by 24 pf, since the sink's gate-drain capacitance would move it with the pattern
imod_reference 0 mod_gate 92.5u
xmod_reference mod_gate mod_gate 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2
xmod_filter mod_gate 0 cap_cmim w=40e-6 l=40e-6 m=10
vtail_sense tail tail_sink 0
xmod_sink tail_sink mod_gate 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=160
xwire_tail tail 0 cparasitic c=20f

* bias sink, 2 ma from a one to one mirror
ibias_reference 0 bias_base 1.845m
xbias_reference bias_base bias_base reference_emit 0 npn13G2v Nx=1 El=2.5
xreference_degen reference_emit 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
xbias_filter bias_base 0 cap_cmim w=40e-6 l=40e-6 m=1
xbias_sink pad bias_base bias_emit 0 npn13G2v Nx=1 El=2.5
xbias_degen bias_emit 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0

* the rest of the 150 ff pad load beside this stage (dac_bias, duty_detector and the pad part,
* tests/test_pad.py), the package trace and the vcsel of the benches
xpad pad 0 cparasitic c=43f
xtrace pad far 0 channel
vsense cathode far 0
xvcsel vanode cathode vcsel

* bit-centre strobe on the delayed pattern
* outside a strobe the samples read 1 a or -1 a, so the min and max below skip them
tpattern source_p 0 pattern 0 z0=50 td={latency}
rpattern pattern 0 50
vstrobe strobe 0 pulse(0 1 {100p+latency+ui/2-1p} 0.1p 0.1p 2p {ui})
bone sample_one 0 v = (v(strobe) > 0.5 && v(pattern) > pattern_middle) ? i(vsense) : 1
bzero sample_zero 0 v = (v(strobe) > 0.5 && v(pattern) < pattern_middle) ? i(vsense) : -1

* pad capacitance near 1.5 v from a slow ramp up and one down, stage held with q1 off; half the
* difference of the two currents is the capacitance, since the bleeder draws the same on both
vvcc_probe vcc_probe 0 2.5
vramp_esd esd_pad 0 pwl(0 1.45 3.3n 1.55)
xesd_low vanode esd_pad 0 diodevss_2kv
xesd_high vanode esd_pad 0 diodevdd_2kv
vramp_stage stage_pad 0 pwl(0 1.45 3.3n 1.55)
xstage base_low base_high stage_pad stage_tail vcc_probe vanode 0 output_stage
vramp_down down_pad 0 pwl(0 1.55 3.3n 1.45)
xstage_down base_low base_high down_pad down_tail vcc_probe vanode 0 output_stage
vbase_low base_low 0 1.12
vbase_high base_high 0 1.56
istage_tail stage_tail 0 8m
idown_tail down_tail 0 8m

* with trapezoidal integration the channel's ladder rings on the pad's edges
.options method=gear
.tran 2p 3.3n 0 2p

.meas tran esd_current avg i(vramp_esd) from=1n to=3n
.meas tran stage_current avg i(vramp_stage) from=1n to=3n
.meas tran down_current avg i(vramp_down) from=1n to=3n
.meas tran pad_esd_ff param='-esd_current*3.3n/0.1*1e15'
.meas tran pad_collector_ff param='-((stage_current-down_current)/2-esd_current)*3.3n/0.1*1e15'
.meas tran ivcsel_high avg i(vsense) from={100p+latency+26.25*ui} to={100p+latency+26.75*ui}
.meas tran ivcsel_low avg i(vsense) from={100p+latency+32.25*ui} to={100p+latency+32.75*ui}
.meas tran imod param='ivcsel_high-ivcsel_low'
.meas tran rise_20_80 trig i(vsense) val={ibias_nominal+0.2*imod_nominal} rise=1 td={100p+latency+19.5*ui}
+ targ i(vsense) val={ibias_nominal+0.8*imod_nominal} rise=1 td={100p+latency+19.5*ui}
.meas tran fall_20_80 trig i(vsense) val={ibias_nominal+0.8*imod_nominal} fall=1 td={100p+latency+26.5*ui}
+ targ i(vsense) val={ibias_nominal+0.2*imod_nominal} fall=1 td={100p+latency+26.5*ui}
.meas tran one_min min v(sample_one) from={100p+latency+3*ui} to={100p+latency+48*ui}
.meas tran zero_max max v(sample_zero) from={100p+latency+3*ui} to={100p+latency+48*ui}
* the eye over the modulation sink's current, since the channel's slow tail leaves the
* windows above short of the held levels
.meas tran i_tail avg i(vtail_sense) from=300p to=3.3n
.meas tran eye_ratio param='(one_min-zero_max)/i_tail'
.meas tran pad_min min v(pad) from=300p to=3.3n
.meas tran pad_max max v(pad) from=300p to=3.3n
.meas tran vce_q1_max max par('v(pad)-v(tail)') from=300p to=3.3n
.meas tran vce_q1_min min par('v(pad)-v(tail)') from=300p to=3.3n
.meas tran vce_q2_max max par('v(xdut.casc)-v(tail)') from=300p to=3.3n
.meas tran vce_q3_max max par('v(xdut.dump)-v(xdut.casc)') from=300p to=3.3n
.meas tran tail_min min v(tail) from=300p to=3.3n
.meas tran i_vcc_stage avg i(vvcc) from=300p to=3.3n
.meas tran i_vcc_drive avg i(vvcc_drive) from=300p to=3.3n
.meas tran i_vanode avg i(vvanode) from=300p to=3.3n


.end
