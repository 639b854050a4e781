clkbuf_2g at tt, 2 ghz clock into four mux2_cml at m=3

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/clkbuf_2g.spice

* supplies and bias
vcc vcc 0 2.5
vcollector collector 0 2.35
iref 0 nbias 100u
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* 2 ghz clock, 50 ohm per side, 20 ps edges
vsource_p source_p 0 pulse(2.2 2.5 0 33p 33p 217p 500p)
vsource_n source_n 0 pulse(2.5 2.2 0 33p 33p 217p 500p)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* differential probes
ein_diff in_diff 0 in_p in_n 1
eout_diff out_diff 0 out_p out_n 1

xdut in_p in_n out_p out_n nbias vcc 0 clkbuf_2g

* 48 clock-pair units and wire
xload_p collector out_p load_tail 0 npn13G2 Nx=1 m=48
xload_n collector out_n load_tail 0 npn13G2 Nx=1 m=48
xload_tail load_tail nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=240
xwire_p out_p 0 cparasitic C=30f
xwire_n out_n 0 cparasitic C=30f

.tran 5p 4n 0 2p

* settled levels just before each edge
.meas tran high_level find v(out_p) at=3.24n
.meas tran low_level find v(out_p) at=3.49n
.meas tran swing param='high_level-low_level'
.meas tran common_mode avg par('(v(out_p)+v(out_n))/2') from=3n to=4n

* edges at 20-80% of the 0.6 v differential swing
.meas tran rise_time trig v(out_diff) val=-0.18 rise=7 targ v(out_diff) val=0.18 rise=7
.meas tran fall_time trig v(out_diff) val=0.18 fall=7 targ v(out_diff) val=-0.18 fall=7
.meas tran delay trig v(in_diff) val=0 rise=7 targ v(out_diff) val=0 rise=7

.meas tran high_time trig v(out_diff) val=0 rise=7 targ v(out_diff) val=0 fall=7
.meas tran low_time trig v(out_diff) val=0 fall=7 targ v(out_diff) val=0 rise=8
.meas tran duty param='high_time-low_time'

.meas tran supply_current avg par('-i(vcc)') from=3n to=4n

.end
