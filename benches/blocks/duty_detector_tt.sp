duty_detector at tt, a reference held from the pad's levels, then 1010 at 16 gb/s with widths of +-5 ps, chopper straight and crossed

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/duty_detector.spice

* pad levels at tt with the power-up codes, 50 ohm like the trace
.param low=1.15 high=1.64 edge=20p
.param middle={(low+high)/2}
* 1010 periods of the four decision copies, 162 ns, and their swing, cut while the reference runs
.param copy_periods=1296 copy_swing=1

* reference sequence: words of 64 ones then 64 zeros, each strobe 2 ns long and ending 0.5 ns before its run
.param run=4n strobe=2n gap=0.5n words=64 strobe_edge=50p
.param sequence={2*run*words} settle=400n hold=100n search=24u
.param strobe_end={run-gap}
.param last_one={sequence-2*run+strobe_end} last_zero={sequence-run+strobe_end}
.param held_start={sequence+settle} held_high_end={sequence+settle+hold}
.param held_low_start={sequence+2*settle+hold} held_low_end={sequence+2*settle+2*hold}
.param ramp_start={held_low_end+5n} ramp_time=100n ramp=10m
.param reference_end={held_low_end+110n}
* slew of the bench's pad edge, for widths from voltages
.param slew={(high-low)*1e-9/edge}
.csparam last_one={last_one} last_zero={last_zero} held_start={held_start} held_high_end={held_high_end}
.csparam held_low_start={held_low_start} held_low_end={held_low_end} reference_end={reference_end}
.csparam slew={slew} search={search} hold={hold} middle={middle}
.csparam ramp_start={ramp_start} ramp_time={ramp_time} ramp={ramp}

* one detector with its own 1010 source and the reference already shared at the middle level;
* width is the time of high current, with the pad low, less the time of low current
.subckt detector_copy chop duty_high nbias vdd vcc width=0
vsource source 0 pulse({high} {high-copy_swing*(high-low)} 0 {edge} {edge} {62.5p+width/2-edge} 125p {copy_periods})
rsource source pad 50
xdut pad chop 0 0 vdd duty_clk duty_high nbias vdd vcc 0 duty_detector
xload duty_high 0 cparasitic C=5f
vclock duty_clk 0 pulse(0 1.2 160n 50p 50p 2n 4n 1)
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

* the detector that builds its own reference: long runs, strobes, share, then the pad held high
* and then low
vvcc_reference vcc_reference 0 2.5
vruns runs 0 pulse({high} {low} 0 {edge} {edge} {run-edge} {2*run} {words})
vstep reference_source runs pwl(0 0 {held_low_start-settle} 0 {held_low_start-settle+1n} {low-high})
rruns reference_source reference_pad 50
vsample_one sample_one 0 pulse(0 1.2 {strobe_end-strobe} {strobe_edge} {strobe_edge} {strobe-strobe_edge} {2*run} {words})
vsample_zero sample_zero 0 pulse(0 1.2 {run+strobe_end-strobe} {strobe_edge} {strobe_edge} {strobe-strobe_edge} {2*run} {words})
vshare share 0 pwl(0 0 {sequence} 0 {sequence+strobe_edge} 1.2)
xreference reference_pad 0 sample_one sample_zero share 0 duty_high_reference nbias vdd vcc_reference 0 duty_detector
xreference_load duty_high_reference 0 cparasitic C=5f

* a copy on the same pad with its held levels forced to the middle level, for their leakage, and
* then ramped, for their capacitance
xleak reference_pad 0 0 0 vdd 0 duty_high_leak nbias vdd vcc_reference 0 duty_detector
xleak_load duty_high_leak 0 cparasitic C=5f
vleak leak_level 0 pwl(0 {middle} {ramp_start} {middle} {ramp_start+ramp_time} {middle+ramp})
vleak_one xleak.level_one leak_level 0
vleak_zero xleak.level_zero leak_level 0

* the copies' held levels and buffers start at the middle level, the reference detector's held
* levels far from both; a start level on the averages would set the ratio read at the operating
* point instead of the divider
.ic v(xwide.xdut.level_one)={middle} v(xwide.xdut.level_zero)={middle} v(xwide.xdut.reference)={middle}
.ic v(xnarrow.xdut.level_one)={middle} v(xnarrow.xdut.level_zero)={middle} v(xnarrow.xdut.reference)={middle}
.ic v(xwide_crossed.xdut.level_one)={middle} v(xwide_crossed.xdut.level_zero)={middle}
.ic v(xwide_crossed.xdut.reference)={middle}
.ic v(xnarrow_crossed.xdut.level_one)={middle} v(xnarrow_crossed.xdut.level_zero)={middle}
.ic v(xnarrow_crossed.xdut.reference)={middle}
.ic v(xreference.level_one)=1.0 v(xreference.level_zero)=1.0

.control
* decisions, 2 ps steps over 160 ns of 1010; the pattern's start kicks the reference by 10 to 20 mV
* through the preamplifier's base, and the buffer takes about 100 ns to bring it back
tran 2p 161n
* divider ratio at the operating point, then the settled average from the follower's mean
meas tran average_start find v(xwide.xdut.average_p) at=0
meas tran shift_start find v(xwide.xdut.shift_p) at=0
let shift_wide_wave = v(xwide.xdut.shift_p)-v(xwide.xdut.shift_n)
let shift_narrow_wave = v(xnarrow.xdut.shift_p)-v(xnarrow.xdut.shift_n)
let shift_wide_crossed_wave = v(xwide_crossed.xdut.shift_p)-v(xwide_crossed.xdut.shift_n)
let reached_wide_wave = (v(xwide.xdut.average_p)-v(xwide.xdut.average_n))*1e3
meas tran shift_wide avg shift_wide_wave from=150n to=160n
meas tran shift_narrow avg shift_narrow_wave from=150n to=160n
meas tran shift_wide_crossed avg shift_wide_crossed_wave from=150n to=160n
meas tran reached_wide_mv find reached_wide_wave at=160n
meas tran common_level avg v(xwide.xdut.average_p) from=159n to=160n
* decisions 0.9 ns after the clock rises at 160 ns: high, low, low, high
meas tran decision_wide find v(duty_high_wide) at=160.9n
meas tran decision_narrow find v(duty_high_narrow) at=160.9n
meas tran decision_wide_crossed find v(duty_high_wide_crossed) at=160.9n
meas tran decision_narrow_crossed find v(duty_high_narrow_crossed) at=160.9n
meas tran vcc_total avg i(vvcc) from=150n to=160n
let ratio = average_start/shift_start
let gain_mv_per_ps = ratio*(shift_wide-shift_narrow)*1e3/10
let settled_wide_mv = ratio*shift_wide*1e3
let settled_wide_crossed_mv = ratio*shift_wide_crossed*1e3
let vcc_current_ma = (-vcc_total-100u)*250
print ratio
print gain_mv_per_ps
print settled_wide_mv
print settled_wide_crossed_mv
print reached_wide_mv
print common_level
print decision_wide
print decision_narrow
print decision_wide_crossed
print decision_narrow_crossed
print vcc_current_ma

* reference: the pad's own levels at the strobes' ends against the shared held level and the buffer;
* the copies' pads stand still, since their edges stalled the coarse steps at 85 c and at ss_hot
alterparam copy_swing=0
reset
tran 20p $&reference_end 0 100p
meas tran one_level find v(reference_pad) at=$&last_one
meas tran zero_level find v(reference_pad) at=$&last_zero
meas tran held_shared find v(xreference.level_one) at=$&held_start
meas tran held_other find v(xreference.level_zero) at=$&held_start
meas tran buffer_shared find v(xreference.reference) at=$&held_start
meas tran leak_high avg i(vleak) from=$&held_start to=$&held_high_end
meas tran leak_low avg i(vleak) from=$&held_low_start to=$&held_low_end
let ramp_from = ramp_start+ramp_time/10
let ramp_to = ramp_start+ramp_time
meas tran ramp_current avg i(vleak) from=$&ramp_from to=$&ramp_to
meas tran vcc_reference_total avg i(vvcc_reference) from=$&held_start to=$&held_high_end
let level_middle = (one_level+zero_level)/2
let reference_error_mv = (held_shared-level_middle)*1e3
let reference_error_ps = 2*reference_error_mv/slew
let buffer_error_mv = (buffer_shared-level_middle)*1e3
let buffer_error_ps = 2*buffer_error_mv/slew
let share_split_mv = (held_shared-held_other)*1e3
let held_capacitance_pf = -ramp_current*ramp_time/ramp*1e12
let droop_high_mv_per_us = leak_high/held_capacitance_pf*1e9
let droop_low_mv_per_us = leak_low/held_capacitance_pf*1e9
let droop_worst = (abs(droop_high_mv_per_us)+abs(droop_low_mv_per_us)+abs(abs(droop_high_mv_per_us)-abs(droop_low_mv_per_us)))/2
let droop_search_ps = 2*droop_worst*search*1e6/slew
let vcc_static_ma = -vcc_reference_total*1e3/2
print level_middle
print reference_error_mv
print reference_error_ps
print buffer_error_mv
print buffer_error_ps
print share_split_mv
print held_capacitance_pf
print droop_high_mv_per_us
print droop_low_mv_per_us
print droop_search_ps
print vcc_static_ma

* the same hold at 85 c
option temp=85
tran 20p $&reference_end 0 100p
meas tran hot_leak_high avg i(vleak) from=$&held_start to=$&held_high_end
meas tran hot_leak_low avg i(vleak) from=$&held_low_start to=$&held_low_end
let hot_ramp_from = ramp_start+ramp_time/10
let hot_ramp_to = ramp_start+ramp_time
meas tran hot_ramp_current avg i(vleak) from=$&hot_ramp_from to=$&hot_ramp_to
let hot_capacitance_pf = -hot_ramp_current*ramp_time/ramp*1e12
let droop_hot_high_mv_per_us = hot_leak_high/hot_capacitance_pf*1e9
let droop_hot_low_mv_per_us = hot_leak_low/hot_capacitance_pf*1e9
let droop_hot_worst = (abs(droop_hot_high_mv_per_us)+abs(droop_hot_low_mv_per_us)+abs(abs(droop_hot_high_mv_per_us)-abs(droop_hot_low_mv_per_us)))/2
let droop_hot_search_ps = 2*droop_hot_worst*search*1e6/slew
print droop_hot_high_mv_per_us
print droop_hot_low_mv_per_us
print droop_hot_search_ps
.endc

.end
