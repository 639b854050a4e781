duty_detector at tt, 1010 at the pad at 16 gb/s with widths of +-5 ps, chopper straight and crossed

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/duty_detector.spice

* pad levels at tt with the power-up codes, 50 ohm like the trace
.param low=1.15 high=1.64 edge=20p

* one detector with its own 1010 source; width is the time of high current, with the pad low,
* less the time of low current
.subckt detector_copy chop duty_high nbias vdd vcc width=0
vsource source 0 pulse({high} {low} 0 {edge} {edge} {62.5p+width/2-edge} 125p)
rsource source pad 50
xdut pad chop duty_clk duty_high nbias vdd vcc 0 duty_detector
xload duty_high 0 cparasitic C=5f
vclock duty_clk 0 pulse(0 1.2 20n 50p 50p 2n 4n)
.ends

* supplies and bias
vvdd vdd 0 1.2
vvcc vcc 0 2.5
iref vcc nbias 100u
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* straight and crossed, each with a wider and a narrower high level
xwide 0 duty_high_wide nbias vdd vcc detector_copy width=5p
xnarrow 0 duty_high_narrow nbias vdd vcc detector_copy width=-5p
xwide_crossed vdd duty_high_wide_crossed nbias vdd vcc detector_copy width=5p
xnarrow_crossed vdd duty_high_narrow_crossed nbias vdd vcc detector_copy width=-5p

* the averages start level and settle for 20 ns, 1.7 time constants, the reference at the pad's mean
.ic v(xwide.xdut.average_p)=0.83 v(xwide.xdut.average_n)=0.83 v(xwide.xdut.mean)=1.395
.ic v(xnarrow.xdut.average_p)=0.83 v(xnarrow.xdut.average_n)=0.83 v(xnarrow.xdut.mean)=1.395
.ic v(xwide_crossed.xdut.average_p)=0.83 v(xwide_crossed.xdut.average_n)=0.83 v(xwide_crossed.xdut.mean)=1.395
.ic v(xnarrow_crossed.xdut.average_p)=0.83 v(xnarrow_crossed.xdut.average_n)=0.83 v(xnarrow_crossed.xdut.mean)=1.395

.tran 2p 21n

* divider ratio at the operating point, then the settled average from the follower's mean
* the ratio is taken from two plain reads, since a quotient inside par() is evaluated through the
* gmin steps of the operating point and overflowed there
.meas tran average_start find v(xwide.xdut.average_p) at=0
.meas tran shift_start find v(xwide.xdut.shift_p) at=0
.meas tran ratio param='average_start/shift_start'
.meas tran shift_wide avg par('v(xwide.xdut.shift_p)-v(xwide.xdut.shift_n)') from=10n to=20n
.meas tran shift_narrow avg par('v(xnarrow.xdut.shift_p)-v(xnarrow.xdut.shift_n)') from=10n to=20n
.meas tran shift_wide_crossed avg par('v(xwide_crossed.xdut.shift_p)-v(xwide_crossed.xdut.shift_n)') from=10n to=20n
.meas tran gain_mv_per_ps param='ratio*(shift_wide-shift_narrow)*1e3/10'
.meas tran settled_wide_mv param='ratio*shift_wide*1e3'
.meas tran settled_wide_crossed_mv param='ratio*shift_wide_crossed*1e3'
.meas tran reached_wide_mv find par('(v(xwide.xdut.average_p)-v(xwide.xdut.average_n))*1e3') at=20n
.meas tran common_level avg v(xwide.xdut.average_p) from=19n to=20n

* decisions 0.9 ns after the clock rises at 20 ns: high, low, low, high
.meas tran decision_wide find v(duty_high_wide) at=20.9n
.meas tran decision_narrow find v(duty_high_narrow) at=20.9n
.meas tran decision_wide_crossed find v(duty_high_wide_crossed) at=20.9n
.meas tran decision_narrow_crossed find v(duty_high_narrow_crossed) at=20.9n

.meas tran vcc_current_ma avg par('(-i(vvcc)-100u)*250') from=10n to=20n

.end
