limiting_amp at 16 gb/s driving the output stage, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include build/netlist/limiting_amp.spice
.include build/netlist/output_stage.spice

.param out_high=1.41 out_low=0.99 swing=0.42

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

* device under test
xdut data_p data_n base_p base_n 0 0 0 0 vdd vdd nbias vcc_drive 0 limiting_amp

* output stage and wires
xwire_p base_p 0 cparasitic c=20f
xwire_n base_n 0 cparasitic c=20f
xload base_p base_n pad tail vcc vanode 0 output_stage

* modulation sink, a mirror that stays at 8 ma at every corner as the calibrated dac_mod does
* 92.5 ua rather than 100 ua, since the sink works at 0.63 v against 0.43 v on its reference
* the gate is filtered by 24 pf, since the sink's gate-drain capacitance would move it with the pattern
imod_reference 0 mod_gate 92.5u
xmod_reference mod_gate mod_gate 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2
xmod_filter mod_gate 0 cap_cmim w=40e-6 l=40e-6 m=10
xmod_sink tail mod_gate 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=160
xwire_tail tail 0 cparasitic c=20f

* pad with 2 ma bias from a one to one mirror, trace and vcsel
ibias_reference 0 bias_base 1.845m
xbias_reference bias_base bias_base reference_emit 0 npn13G2v Nx=1 El=2.5
xreference_degen reference_emit 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
xbias_filter bias_base 0 cap_cmim w=40e-6 l=40e-6 m=1
xbias_sink pad bias_base bias_emit 0 npn13G2v Nx=1 El=2.5
xbias_degen bias_emit 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
xpad pad 0 cparasitic c=97f
ttrace pad 0 far 0 z0=50 td=100p
rvcsel far junction 50
cvcsel vanode junction 250f
dvcsel vanode junction vcsel
.model vcsel d is=4e-29 n=1

* with trapezoidal integration the run stops at 1.1 ns on too small a time step in the input pair
.options method=gear
.tran 2p 3.3n 0 2p

.meas tran out_p_high avg v(base_p) from=1600p to=1780p
.meas tran out_p_low avg v(base_p) from=1950p to=2150p
.meas tran out_n_high avg v(base_n) from=1950p to=2150p
.meas tran out_n_low avg v(base_n) from=1600p to=1780p
.meas tran swing_p param='out_p_high-out_p_low'
.meas tran swing_n param='out_n_high-out_n_low'
.meas tran common_mode avg par('(v(base_p)+v(base_n))/2') from=300p to=3.1n
.meas tran diff_min min par('v(base_p)-v(base_n)') from=300p to=3.1n
.meas tran diff_max max par('v(base_p)-v(base_n)') from=300p to=3.1n
.meas tran rise_20_80 trig v(base_p) val={out_low+0.2*(out_high-out_low)} rise=1 td=1300p
+ targ v(base_p) val={out_low+0.8*(out_high-out_low)} rise=1 td=1300p
.meas tran fall_20_80 trig v(base_p) val={out_low+0.8*(out_high-out_low)} fall=1 td=1740p
+ targ v(base_p) val={out_low+0.2*(out_high-out_low)} fall=1 td=1740p
.meas tran diff_rise_20_80 trig par('v(base_p)-v(base_n)') val={-0.6*swing} rise=1 td=1300p
+ targ par('v(base_p)-v(base_n)') val={0.6*swing} rise=1 td=1300p
.meas tran delay trig v(data_p) val=2.35 rise=1 td=1300p targ v(base_p) val={(out_high+out_low)/2} rise=1 td=1300p
.meas tran tail_min min v(tail) from=300p to=3.1n
.meas tran i_vcc avg i(vvcc_drive) from=300p to=3.1n

.end
