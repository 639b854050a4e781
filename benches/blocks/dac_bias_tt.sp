dac_bias at tt, codes 0 16 31, default trims

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/dac_bias.spice

* supplies
vdd vdd 0 1.2
vcc vcc 0 2.5
vsupply16 vcc vcc16 0

* code levels through 1k
vone onesource 0 1.2
rone onesource one 1k
vzero zerosource 0 0
rzero zerosource zero 1k

* bias_gen reference currents
iref0 vdd ref0 100u
rref0 vdd ref0 10meg
iref16 vdd ref16 100u
rref16 vdd ref16 10meg
iref31 vdd ref31 100u
rref31 vdd ref31 10meg
irefoff vdd refoff 100u
rrefoff vdd refoff 10meg
irefac vdd refac 100u
rrefac vdd refac 10meg

* codes 0, 16, 31, then 16 disabled, then 16 for the pad load
xbias0 zero zero zero zero zero zero zero zero zero one zero zero zero zero one one ref0 out0 rep0 vdd vcc 0 dac_bias
xbias16 zero zero zero zero one zero zero zero zero one zero zero zero zero one one ref16 out16 rep16 vdd vcc16 0 dac_bias
xbias31 one one one one one zero zero zero zero one zero zero zero zero one one ref31 out31 rep31 vdd vcc 0 dac_bias
xbiasoff zero zero zero zero one zero zero zero zero one zero zero zero zero one zero refoff outoff repoff vdd vcc 0 dac_bias
xbiasac zero zero zero zero one zero zero zero zero one zero zero zero zero one one refac padac repac vdd vcc 0 dac_bias

* vcsel cathode held by the sweep
vpad pad 0 1.5
vsense0 pad out0 0
vsense16 pad out16 0
vsense31 pad out31 0
vsenseoff pad outoff 0

* calibration pins held at 1.5 v through 1k
vhold hold 0 1.5
rrep0 hold rep0 1k
rrep31 hold rep31 1k
rrepoff hold repoff 1k
rrepac hold repac 1k
vsenserep hold replica 0
rrep16 replica rep16 1k

* pad load at 1 ghz
vpadac padac 0 dc 1.5 ac 1

.dc vpad 1.0 2.0 0.005

.meas dc ibias_code0 find i(vsense0) at=1.5
.meas dc ibias_code16 find i(vsense16) at=1.5
.meas dc ibias_code31 find i(vsense31) at=1.5
.meas dc ibias_code0_pad_low find i(vsense0) at=1.0
.meas dc ibias_code16_pad_low find i(vsense16) at=1.0
.meas dc ibias_code31_pad_low find i(vsense31) at=1.0
.meas dc ibias_code0_pad_high find i(vsense0) at=1.965
.meas dc ibias_code16_pad_high find i(vsense16) at=1.965
.meas dc ibias_code31_pad_high find i(vsense31) at=1.965
.meas dc ibias_enable_low find i(vsenseoff) at=1.5
.meas dc irep_nominal find i(vsenserep) at=1.5
.meas dc vcc_current_code16 find i(vsupply16) at=1.5
.meas dc error_code0_pct param='100*(ibias_code0/1m - 1)'
.meas dc error_code16_pct param='100*(ibias_code16/2.03226m - 1)'
.meas dc error_code31_pct param='100*(ibias_code31/3m - 1)'
.meas dc error_code0_pad_low_pct param='100*(ibias_code0_pad_low/1m - 1)'
.meas dc error_code16_pad_low_pct param='100*(ibias_code16_pad_low/2.03226m - 1)'
.meas dc error_code31_pad_low_pct param='100*(ibias_code31_pad_low/3m - 1)'
.meas dc error_code0_pad_high_pct param='100*(ibias_code0_pad_high/1m - 1)'
.meas dc error_code16_pad_high_pct param='100*(ibias_code16_pad_high/2.03226m - 1)'
.meas dc error_code31_pad_high_pct param='100*(ibias_code31_pad_high/3m - 1)'
.meas dc error_irep_pct param='100*(irep_nominal/100u - 1)'

* after calibration, which brings the replica to the reference
.meas dc calibrated_code0_pct param='100*(ibias_code0/irep_nominal*100u/1m - 1)'
.meas dc calibrated_code16_pct param='100*(ibias_code16/irep_nominal*100u/2.03226m - 1)'
.meas dc calibrated_code31_pct param='100*(ibias_code31/irep_nominal*100u/3m - 1)'

* capacitance from the imaginary part of the pad current
.control
run
ac lin 1 1g 1g
let pad_ff = -1e15 * imag(vpadac#branch) / (2 * pi * 1e9)
print pad_ff
* batch mode would run the .dc sweep again after the ac, where every param measure fails
quit
.endc

.end
