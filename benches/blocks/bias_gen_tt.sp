bias_gen at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias_gen.spice
.temp 25
.param vdd_level=1.2 vcc_level=2.5

* supplies
vvdd vdd 0 {vdd_level}
vvcc vcc 0 {vcc_level}

* bench reference current
iiref 0 iref 100u
rsource iref 0 10meg

xbias iref nbias imod_ref ibias_ref ical_mod ical_bias vdd vcc 0 bias_gen

* lane tail fingers on nbias
vfinger finger_drain 0 0.3
xfingers finger_drain nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=400
cwire nbias 0 200f

* dac reference inputs
vmod imod_ref 0 0.6
vbias ibias_ref 0 0.6

* calibration sense nodes at their thresholds
vcal_mod ical_mod 0 0.6
vcal_bias ical_bias 0 0.9

.dc vfinger 0.2 0.8 0.05

.meas dc nbias find v(nbias) at=0.3
.meas dc iref_pin find v(iref) at=0.3
.meas dc finger_ua find par('-i(vfinger)/400*1e6') at=0.3
.meas dc finger_ua_at_0v6 find par('-i(vfinger)/400*1e6') at=0.6
.meas dc imod_ref_ua find par('i(vmod)*1e6') at=0.3
.meas dc ibias_ref_ua find par('i(vbias)*1e6') at=0.3
.meas dc ical_mod_ua find par('i(vcal_mod)*1e6') at=0.3
.meas dc ical_bias_ua find par('i(vcal_bias)*1e6') at=0.3
* the dac_mod sense node takes four reference copies, read here per copy
.meas dc ical_mod_per_copy_ua param='ical_mod_ua/4'
.meas dc idd_ua find par('-i(vvdd)*1e6') at=0.3
.meas dc icc_ua find par('-i(vvcc)*1e6') at=0.3

.end
