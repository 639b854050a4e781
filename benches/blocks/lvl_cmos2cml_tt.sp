lvl_cmos2cml at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/lvl_cmos2cml.spice
.temp 25
.param vdd_level=1.2 vcc_level=2.5

* supplies
vvdd vdd 0 {vdd_level}
vvcc vcc 0 {vcc_level}
vvcc_load vcc_load 0 {vcc_level}

* tail bias
iref 0 nbias 100u
xdiode nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2
cbias nbias 0 3p

* cmos data at 2 gb/s
vdata_p data_p 0 pwl(0 0 1n 0 1.067n {vdd_level} 1.5n {vdd_level} 1.567n 0 2n 0 2.067n {vdd_level} 3n {vdd_level} 3.067n 0 4.5n 0 4.567n {vdd_level} 5.5n {vdd_level} 5.567n 0 6n 0)
vdata_n data_n 0 pwl(0 {vdd_level} 1n {vdd_level} 1.067n 0 1.5n 0 1.567n {vdd_level} 2n {vdd_level} 2.067n 0 3n 0 3.067n {vdd_level} 4.5n {vdd_level} 4.567n 0 5.5n 0 5.567n {vdd_level} 6n {vdd_level})
rdriver_p data_p in_p 200
rdriver_n data_n in_n 200
cwire_in_p in_p 0 10f
cwire_in_n in_n 0 10f

xdut in_p in_n out_p out_n nbias vdd vcc 0 lvl_cmos2cml

* mux2_cml data pairs
xload_a1 vcc_load out_p tail_a 0 npn13G2 Nx=1 m=3
xload_a2 vcc_load out_n tail_a 0 npn13G2 Nx=1 m=3
xtail_a tail_a nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=15
xload_b1 vcc_load out_p tail_b 0 npn13G2 Nx=1 m=3
xload_b2 vcc_load out_n tail_b 0 npn13G2 Nx=1 m=3
xtail_b tail_b nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=15
cwire_out_p out_p 0 15f
cwire_out_n out_n 0 15f

.tran 5p 6n 0 5p

.meas tran high find v(out_p) at=2.9n
.meas tran low find v(out_p) at=3.9n
.meas tran swing param='high-low'
.meas tran rise_20_80 trig par('v(out_p)-v(out_n)') val=-0.18 rise=2 targ par('v(out_p)-v(out_n)') val=0.18 rise=2
.meas tran fall_20_80 trig par('v(out_p)-v(out_n)') val=0.18 fall=2 targ par('v(out_p)-v(out_n)') val=-0.18 fall=2
.meas tran delay trig par('v(data_p)-v(data_n)') val=0 rise=2 targ par('v(out_p)-v(out_n)') val=0 rise=2
.meas tran emitter_max max v(xdut.emitter_n) from=1n to=6n
.meas tran nmos_vgd_max max par('v(xdut.emitter_n)-v(in_p)') from=1n to=6n
.meas tran cascode_vce_max max par('v(out_n)-v(xdut.emitter_n)') from=1n to=6n
.meas tran cascode_base avg v(xdut.cascode) from=2n to=6n
.meas tran tail_min min v(xdut.tail) from=1n to=6n
.meas tran icc_ma avg par('-i(vvcc)*1e3') from=2n to=6n
.meas tran idd_ua avg par('-i(vvdd)*1e6') from=2n to=6n

.end
