cml_latch at m=10, 8 ghz clock, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/cml_latch.spice

* supplies and bias
vcc vcc 0 2.5
vcc_dut vcc_dut 0 2.5
ibias 0 nbias 100u
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* clock stand-in: 50 ohm source into emitter followers
vck_p ck_src_p 0 pulse(2.2 2.5 100p 30p 30p 32.5p 125p)
vck_n ck_src_n 0 pulse(2.5 2.2 100p 30p 30p 32.5p 125p)
rck_p ck_src_p ck_base_p 50
rck_n ck_src_n ck_base_n 50
xfollow_p vcc ck_base_p clk_p 0 npn13G2 Nx=4
xfollow_n vcc ck_base_n clk_n 0 npn13G2 Nx=4
rsink_p clk_p 0 500
rsink_n clk_n 0 500
xwire_ck_p clk_p 0 cparasitic C=15f
xwire_ck_n clk_n 0 cparasitic C=15f

* data, 8 gb/s 1010 from the 240 ohm output of an m=5 stage
vd_p d_src_p 0 pulse(2.2 2.5 193.75p 30p 30p 95p 250p)
vd_n d_src_n 0 pulse(2.5 2.2 193.75p 30p 30p 95p 250p)
rd_p d_src_p d_p 240
rd_n d_src_n d_n 240
xwire_d_p d_p 0 cparasitic C=10f
xwire_d_n d_n 0 cparasitic C=10f

* device under test
xdut d_p d_n clk_p clk_n q_p q_n nbias vcc_dut 0 cml_latch m=10

* load: next latch of the chain plus wire
xload q_p q_n clk_n clk_p load_p load_n nbias vcc 0 cml_latch m=10
xwire_q_p q_p 0 cparasitic C=20f
xwire_q_n q_n 0 cparasitic C=20f

.tran 2p 2.2n 0 2p

* clock to q, one rising and one falling output
.meas tran delay_rise trig par('v(clk_p)-v(clk_n)') val=0 rise=1 td=1.46n targ par('v(q_p)-v(q_n)') val=0 cross=1 td=1.46n
.meas tran delay_fall trig par('v(clk_p)-v(clk_n)') val=0 rise=1 td=1.585n targ par('v(q_p)-v(q_n)') val=0 cross=1 td=1.585n
.meas tran delay_clk_q param='(delay_rise+delay_fall)/2'

* swing, and rise time over 20-80% of the nominal 0.6 v differential swing
.meas tran q_high find v(q_p) at=1.6n
.meas tran q_low find v(q_p) at=1.725n
.meas tran swing param='q_high-q_low'
.meas tran rise_time trig par('v(q_p)-v(q_n)') val=-0.18 rise=1 td=1.46n targ par('v(q_p)-v(q_n)') val=0.18 rise=1 td=1.46n

* supply current of the latch
.meas tran supply_current avg par('-i(vcc_dut)') from=1.2n to=2.2n

.end
