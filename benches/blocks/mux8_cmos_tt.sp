mux8_cmos at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/netlist/mux8_cmos.spice
.temp 25
.param vdd_level=1.2 edge=60p period=4n high=1.94n

* supplies
vvdd vdd 0 {vdd_level}
vdrain drain 0 1.0

* phases, ph k rises at k x 500 ps, ph k+4 is its complement
vph0 ph0_src 0 pulse(0 {vdd_level} 0 {edge} {edge} {high} {period})
vph1 ph1_src 0 pulse(0 {vdd_level} 0.5n {edge} {edge} {high} {period})
vph2 ph2_src 0 pulse(0 {vdd_level} 1.0n {edge} {edge} {high} {period})
vph3 ph3_src 0 pulse(0 {vdd_level} 1.5n {edge} {edge} {high} {period})
vph4 ph4_src 0 pulse({vdd_level} 0 0 {edge} {edge} {high} {period})
vph5 ph5_src 0 pulse({vdd_level} 0 0.5n {edge} {edge} {high} {period})
vph6 ph6_src 0 pulse({vdd_level} 0 1.0n {edge} {edge} {high} {period})
vph7 ph7_src 0 pulse({vdd_level} 0 1.5n {edge} {edge} {high} {period})
rph0 ph0_src ph0 200
rph1 ph1_src ph1 200
rph2 ph2_src ph2 200
rph3 ph3_src ph3 200
rph4 ph4_src ph4 200
rph5 ph5_src ph5 200
rph6 ph6_src ph6 200
rph7 ph7_src ph7 200

* register words 00001000, 11110000, 10101010, 01010101, d0 first, 120 ps after ph0 rises for slots 0 to 3
* and 120 ps after it falls for slots 4 to 7
vd0 d0_src 0 pwl(0 0 4.12n 0 4.17n {vdd_level} 12.12n {vdd_level} 12.17n 0)
vd1 d1_src 0 pwl(0 0 4.12n 0 4.17n {vdd_level} 8.12n {vdd_level} 8.17n 0 12.12n 0 12.17n {vdd_level})
vd2 d2_src 0 pwl(0 0 4.12n 0 4.17n {vdd_level} 12.12n {vdd_level} 12.17n 0)
vd3 d3_src 0 pwl(0 0 4.12n 0 4.17n {vdd_level} 8.12n {vdd_level} 8.17n 0 12.12n 0 12.17n {vdd_level})
vd4 d4_src 0 pwl(0 0 2.12n 0 2.17n {vdd_level} 6.12n {vdd_level} 6.17n 0 10.12n 0 10.17n {vdd_level} 14.12n {vdd_level} 14.17n 0)
vd5 d5_src 0 pwl(0 0 14.12n 0 14.17n {vdd_level})
vd6 d6_src 0 pwl(0 0 10.12n 0 10.17n {vdd_level} 14.12n {vdd_level} 14.17n 0)
vd7 d7_src 0 pwl(0 0 14.12n 0 14.17n {vdd_level})
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k

xmux d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 out_p out_n vdd 0 mux8_cmos

* level shifter input pair and wire
xload_p drain out_p common 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xload_n drain out_n common 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xload_tail common nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=12
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2
ibias 0 nbias 100u
xwire_p out_p 0 cparasitic C=10f
xwire_n out_n 0 cparasitic C=10f

.tran 5p 16.6n

* delay from the opening phase edge, third word
.meas tran delay_slot0 trig v(ph0) val=0.6 rise=1 td=11.9n targ v(out_p) val=0.6 rise=1 td=11.9n
.meas tran delay_slot1 trig v(ph1) val=0.6 rise=1 td=12.4n targ v(out_p) val=0.6 fall=1 td=12.4n
.meas tran delay_slot2 trig v(ph2) val=0.6 rise=1 td=12.9n targ v(out_p) val=0.6 rise=1 td=12.9n
.meas tran delay_slot3 trig v(ph3) val=0.6 rise=1 td=13.4n targ v(out_p) val=0.6 fall=1 td=13.4n
.meas tran delay_slot4 trig v(ph4) val=0.6 rise=1 td=13.9n targ v(out_p) val=0.6 rise=1 td=13.9n
.meas tran delay_slot5 trig v(ph5) val=0.6 rise=1 td=14.4n targ v(out_p) val=0.6 fall=1 td=14.4n
.meas tran delay_slot6 trig v(ph6) val=0.6 rise=1 td=14.9n targ v(out_p) val=0.6 rise=1 td=14.9n
.meas tran delay_slot7 trig v(ph7) val=0.6 rise=1 td=15.4n targ v(out_p) val=0.6 fall=1 td=15.4n

* edges, 20 to 80 percent, and skew
.meas tran rise_time trig v(out_p) val=0.24 rise=1 td=12.9n targ v(out_p) val=0.96 rise=1 td=12.9n
.meas tran fall_time trig v(out_p) val=0.96 fall=1 td=13.4n targ v(out_p) val=0.24 fall=1 td=13.4n
.meas tran rise_time_n trig v(out_n) val=0.24 rise=1 td=13.4n targ v(out_n) val=0.96 rise=1 td=13.4n
.meas tran fall_time_n trig v(out_n) val=0.96 fall=1 td=12.9n targ v(out_n) val=0.24 fall=1 td=12.9n
.meas tran skew_rise trig v(out_p) val=0.6 rise=1 td=12.9n targ v(out_n) val=0.6 fall=1 td=12.9n
.meas tran skew_fall trig v(out_p) val=0.6 fall=1 td=13.4n targ v(out_n) val=0.6 rise=1 td=13.4n

* supply over one word
.meas tran idd_avg_ua avg par('-i(vvdd)*1e6') from=12n to=16n

* third word at mid-bit, expected 10101010
.meas tran bit0 find par('v(out_p)-v(out_n)') at=12.6n
.meas tran bit1 find par('v(out_p)-v(out_n)') at=13.1n
.meas tran bit2 find par('v(out_p)-v(out_n)') at=13.6n
.meas tran bit3 find par('v(out_p)-v(out_n)') at=14.1n
.meas tran bit4 find par('v(out_p)-v(out_n)') at=14.6n
.meas tran bit5 find par('v(out_p)-v(out_n)') at=15.1n
.meas tran bit6 find par('v(out_p)-v(out_n)') at=15.6n
.meas tran bit7 find par('v(out_p)-v(out_n)') at=16.1n
.meas tran slot_errors param='(bit0<0)+(bit1>0)+(bit2<0)+(bit3>0)+(bit4<0)+(bit5>0)+(bit6<0)+(bit7>0)'

* highest and lowest voltage of every internal node and output, against 0 and vdd
.meas tran high_store max par('max(max(max(max(max(v(xmux.store0),v(xmux.store1)),v(xmux.store2)),
+ v(xmux.store4)),v(xmux.store5)),v(xmux.store6))')
.meas tran low_store min par('min(min(min(min(min(v(xmux.store0),v(xmux.store1)),v(xmux.store2)),
+ v(xmux.store4)),v(xmux.store5)),v(xmux.store6))')
.meas tran high_flop max par('max(max(max(max(max(max(max(v(xmux.master3),v(xmux.master7)),
+ v(xmux.master3_b)),v(xmux.master7_b)),v(xmux.slave3)),v(xmux.slave7)),v(xmux.slave3_b)),v(xmux.slave7_b))')
.meas tran low_flop min par('min(min(min(min(min(min(min(v(xmux.master3),v(xmux.master7)),
+ v(xmux.master3_b)),v(xmux.master7_b)),v(xmux.slave3)),v(xmux.slave7)),v(xmux.slave3_b)),v(xmux.slave7_b))')
.meas tran high_q max par('max(max(max(max(max(max(max(v(xmux.q0),v(xmux.q1)),v(xmux.q2)),
+ v(xmux.q3)),v(xmux.q4)),v(xmux.q5)),v(xmux.q6)),v(xmux.q7))')
.meas tran low_q min par('min(min(min(min(min(min(min(v(xmux.q0),v(xmux.q1)),v(xmux.q2)),
+ v(xmux.q3)),v(xmux.q4)),v(xmux.q5)),v(xmux.q6)),v(xmux.q7))')
.meas tran high_tree max par('max(max(max(max(max(max(v(xmux.pair01),v(xmux.pair23)),
+ v(xmux.pair45)),v(xmux.pair67)),v(xmux.early)),v(xmux.late)),v(xmux.selected))')
.meas tran low_tree min par('min(min(min(min(min(min(v(xmux.pair01),v(xmux.pair23)),
+ v(xmux.pair45)),v(xmux.pair67)),v(xmux.early)),v(xmux.late)),v(xmux.selected))')
.meas tran high_driver max par('max(max(max(max(max(max(v(xmux.pick_early),
+ v(xmux.pick_late)),v(xmux.selected_b)),v(xmux.split_p)),v(xmux.split_n)),v(out_p)),
+ v(out_n))')
.meas tran low_driver min par('min(min(min(min(min(min(v(xmux.pick_early),
+ v(xmux.pick_late)),v(xmux.selected_b)),v(xmux.split_p)),v(xmux.split_n)),v(out_p)),
+ v(out_n))')
.meas tran stress_high_v param='max(max(max(max(high_store,high_flop),high_q),high_tree),high_driver)'
.meas tran stress_low_v param='min(min(min(min(low_store,low_flop),low_q),low_tree),low_driver)'

.end
