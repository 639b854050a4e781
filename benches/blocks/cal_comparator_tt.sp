cal_comparator at tt, both inputs ramped through their thresholds

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/cal_comparator.spice
.temp 25
.param period=32n supply=1.2
.param bias_start={0.88*supply/1.2} bias_stop={0.92*supply/1.2}

* supplies
vvdd vdd 0 {supply}

* sense nodes from 20 k, as the replica and its reference copy leave them
* the bias ramp scales with vdd, since the bias reference is a divider of vdd
vsense_mod sense_mod_src 0 pwl(0 0.58 0.2u 0.58 3.2u 0.62)
rsense_mod sense_mod_src sense_mod 20k
vsense_bias sense_bias_src 0 pwl(0 {bias_start} 3.4u {bias_start} 6.4u {bias_stop})
rsense_bias sense_bias_src sense_bias 20k

* tail of the output pair
vtail tail_src 0 0.6
rtail tail_src tail 20

* select and clock from logic drivers
vsel sel_src 0 pwl(0 0 3.3u 0 3.301u {supply})
rsel sel_src cal_sel 1k
vclk clk_src 0 pulse(0 {supply} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src cal_clk 1k

* comparator and the logic input it drives
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high vdd 0 cal_comparator
cload cal_high 0 10f

.tran 0.1n 6.4u

.meas tran trip_mod when v(cal_high)=0.6 fall=1 from=0.2u to=3.2u
.meas tran sense_mod_at_trip find v(sense_mod_src) when v(cal_high)=0.6 fall=1 from=0.2u to=3.2u
.meas tran offset_mod_mv param='1000*(sense_mod_at_trip-0.6)'
.meas tran trip_bias when v(cal_high)=0.6 fall=1 from=3.4u to=6.4u
.meas tran sense_bias_at_trip find v(sense_bias_src) when v(cal_high)=0.6 fall=1 from=3.4u to=6.4u
.meas tran level_bias avg v(xcmp.levelbias) from=3.4u to=6.4u
.meas tran offset_bias_mv param='1000*(sense_bias_at_trip-level_bias)'
.meas tran decision_delay_ns param='1e9*(trip_mod-(floor((trip_mod-period/2)/period)*period+period/2))'
.meas tran idd_ua avg par('-i(vvdd)*1e6') from=0.2u to=3.2u

.end
