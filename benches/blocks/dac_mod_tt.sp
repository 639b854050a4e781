dac_mod at tt, codes 0 47 63 at the default trims, replica drain at the tail

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/dac_mod.spice

* supplies and holds
vdd vdd 0 1.2
vsupply47 vdd vdd47 0
vtail tail 0 0.4
vhold hold 0 0.4

* logic levels through 1k
vone onesource 0 1.2
rone onesource one 1k
vzero zerosource 0 0
rzero zerosource zero 1k

* reference currents from bias_gen, 10 meg each
iref0 vdd ref0 100u
rref0 ref0 0 10meg
iref47 vdd ref47 100u
rref47 ref47 0 10meg
iref63 vdd ref63 100u
rref63 ref63 0 10meg
irefoff vdd refoff 100u
rrefoff refoff 0 10meg

* codes 0, 47, 63 and 47 disabled
xmod0 zero zero zero zero zero zero zero zero zero zero one zero zero zero zero one one ref0 out0 rep0 vdd 0 dac_mod
xmod47 one one one one zero one zero zero zero zero one zero zero zero zero one one ref47 out47 rep47 vdd47 0 dac_mod
xmod63 one one one one one one zero zero zero zero one zero zero zero zero one one ref63 out63 rep63 vdd 0 dac_mod
xmodoff one one one one zero one zero zero zero zero one zero zero zero zero one zero refoff outoff repoff vdd 0 dac_mod

* output stage tail, and the replica drain where the comparator switches
vsense0 tail out0 0
vsense47 tail out47 0
vsense63 tail out63 0
vsenseoff tail outoff 0
vsenserep tail rep47 0
vrep0 hold rep0 0
vrep63 hold rep63 0
vrepoff hold repoff 0
xwire0 out0 0 cparasitic C=50f
xwire47 out47 0 cparasitic C=50f
xwire63 out63 0 cparasitic C=50f

* tail from 0.25 v to 0.8 v
.dc vtail 0.25 0.8 0.05

.meas dc imod_code0 find i(vsense0) at=0.4
.meas dc imod_code47 find i(vsense47) at=0.4
.meas dc imod_code63 find i(vsense63) at=0.4
.meas dc imod_code0_tail_low find i(vsense0) at=0.25
.meas dc imod_code47_tail_low find i(vsense47) at=0.25
.meas dc imod_code63_tail_low find i(vsense63) at=0.25
.meas dc imod_code47_tail_high find i(vsense47) at=0.8
.meas dc imod_enable_low find i(vsenseoff) at=0.4
* the replica runs at four times the reference, so it is read per reference
.meas dc irep_nominal find par('i(vsenserep)/4') at=0.4
.meas dc error_code0_pct param='100*(imod_code0/2m - 1)'
.meas dc error_code47_pct param='100*(imod_code47/7.96825m - 1)'
.meas dc error_code63_pct param='100*(imod_code63/10m - 1)'
.meas dc error_code0_tail_low_pct param='100*(imod_code0_tail_low/2m - 1)'
.meas dc error_code47_tail_low_pct param='100*(imod_code47_tail_low/7.96825m - 1)'
.meas dc error_code63_tail_low_pct param='100*(imod_code63_tail_low/10m - 1)'
.meas dc error_code47_tail_high_pct param='100*(imod_code47_tail_high/7.96825m - 1)'
.meas dc error_irep_pct param='100*(irep_nominal/100u - 1)'
.meas dc supply_current_code47 find i(vsupply47) at=0.4
.meas dc irep_tail_low find par('i(vsenserep)/4') at=0.25
.meas dc irep_tail_high find par('i(vsenserep)/4') at=0.8
.meas dc imod_code0_tail_high find i(vsense0) at=0.8
.meas dc imod_code63_tail_high find i(vsense63) at=0.8
.meas dc calibrated_code0_tail_low_pct param='100*(imod_code0_tail_low/irep_tail_low*100u/2m - 1)'
.meas dc calibrated_code63_tail_low_pct param='100*(imod_code63_tail_low/irep_tail_low*100u/10m - 1)'
.meas dc calibrated_code0_pct param='100*(imod_code0/irep_nominal*100u/2m - 1)'
.meas dc calibrated_code63_pct param='100*(imod_code63/irep_nominal*100u/10m - 1)'
.meas dc calibrated_code0_tail_high_pct param='100*(imod_code0_tail_high/irep_tail_high*100u/2m - 1)'
.meas dc calibrated_code63_tail_high_pct param='100*(imod_code63_tail_high/irep_tail_high*100u/10m - 1)'

.end
