clkbuf_8g at tt, 8 ghz clock into final_mux, duty codes 0, 32 and 63

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/clkbuf_8g.spice

* one buffer with its own 50 ohm clock source and final_mux load
.subckt clock_path duty0 duty1 duty2 duty3 duty4 duty5 in_diff out_diff out_p out_n nbias vdd vcc collector
vsource_p source_p 0 pulse(2.2 2.5 0 33p 33p 29.5p 125p)
vsource_n source_n 0 pulse(2.5 2.2 0 33p 33p 29.5p 125p)
rsource_p source_p in_p 50
rsource_n source_n in_n 50
ein_diff in_diff 0 in_p in_n 1
eout_diff out_diff 0 out_p out_n 1
xdut in_p in_n out_p out_n duty0 duty1 duty2 duty3 duty4 duty5 nbias vdd vcc 0 clkbuf_8g
xload_p collector out_p load_tail 0 npn13G2 Nx=1 m=40
xload_n collector out_n load_tail 0 npn13G2 Nx=1 m=40
xload_tail load_tail nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=200
xwire_p out_p 0 cparasitic C=30f
xwire_n out_n 0 cparasitic C=30f
.ends

* supplies and bias
vcc_code0 vcc_code0 0 2.5
vcc_code32 vcc_code32 0 2.5
vcc_code63 vcc_code63 0 2.5
vdd vdd 0 1.2
vcollector collector 0 2.35
iref 0 nbias 100u
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* codes tied per copy
xcode0 0 0 0 0 0 0 in_code0 out_code0 out_p_code0 out_n_code0 nbias vdd vcc_code0 collector clock_path
xcode32 0 0 0 0 0 vdd in_code32 out_code32 out_p_code32 out_n_code32 nbias vdd vcc_code32 collector clock_path
xcode63 vdd vdd vdd vdd vdd vdd in_code63 out_code63 out_p_code63 out_n_code63 nbias vdd vcc_code63 collector clock_path

.tran 5p 2n 0 2p

* settled levels at code 32
.meas tran high_level find v(out_p_code32) at=1.58n
.meas tran low_level find v(out_p_code32) at=1.64n
.meas tran swing param='high_level-low_level'
.meas tran common_mode avg par('(v(out_p_code32)+v(out_n_code32))/2') from=1.5n to=2n

* edges at 20-80% of the 0.6 v differential swing
.meas tran rise_time trig v(out_code32) val=-0.18 rise=13 targ v(out_code32) val=0.18 rise=13
.meas tran fall_time trig v(out_code32) val=0.18 fall=13 targ v(out_code32) val=-0.18 fall=13
.meas tran delay trig v(in_code32) val=0 rise=13 targ v(out_code32) val=0 rise=13

* duty as high time minus low time
.meas tran high_code0 trig v(out_code0) val=0 rise=13 targ v(out_code0) val=0 fall=13
.meas tran low_code0 trig v(out_code0) val=0 fall=13 targ v(out_code0) val=0 rise=14
.meas tran duty_code0 param='high_code0-low_code0'
.meas tran high_code32 trig v(out_code32) val=0 rise=13 targ v(out_code32) val=0 fall=13
.meas tran low_code32 trig v(out_code32) val=0 fall=13 targ v(out_code32) val=0 rise=14
.meas tran duty_code32 param='high_code32-low_code32'
.meas tran high_code63 trig v(out_code63) val=0 rise=13 targ v(out_code63) val=0 fall=13
.meas tran low_code63 trig v(out_code63) val=0 fall=13 targ v(out_code63) val=0 rise=14
.meas tran duty_code63 param='high_code63-low_code63'

.meas tran supply_current avg par('-i(vcc_code32)') from=1.5n to=2n

.end
