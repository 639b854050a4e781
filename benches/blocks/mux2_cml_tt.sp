final_mux, 8 ghz clock, two 8 gb/s streams to 16 gb/s, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/cml_latch.spice
.include build/netlist/cml_sel.spice
.include build/netlist/final_mux.spice

* supplies and bias
vcc vcc 0 2.5
vcc_dut vcc_dut 0 2.5
vmid mid 0 2.35
ibias 0 nbias 100u
xbias nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* clock stand-in: 50 ohm source into emitter followers, falling edges mid-bit
vck_p ck_src_p 0 pulse(2.5 2.2 147.5p 30p 30p 32.5p 125p)
vck_n ck_src_n 0 pulse(2.2 2.5 147.5p 30p 30p 32.5p 125p)
rck_p ck_src_p ck_base_p 50
rck_n ck_src_n ck_base_n 50
xfollow_p vcc ck_base_p clk_p 0 npn13G2 Nx=4
xfollow_n vcc ck_base_n clk_n 0 npn13G2 Nx=4
rsink_p clk_p 0 360
rsink_n clk_n 0 360

* data, a prbs7 run split into even bits (d0) and odd bits (d1), 33 ps ramps
vd0 d0_src_p 0 pwl(0p 2.2 208.5p 2.2 241.5p 2.5 333.5p 2.5 366.5p 2.2 708.5p 2.2 741.5p 2.5 1208.5p 2.5
+ 1241.5p 2.2 1458.5p 2.2 1491.5p 2.5 1583.5p 2.5 1616.5p 2.2 1958.5p 2.2 1991.5p 2.5 2083.5p 2.5 2116.5p 2.2
+ 2208.5p 2.2 2241.5p 2.5 2458.5p 2.5 2491.5p 2.2 2708.5p 2.2 2741.5p 2.5)
vd1 d1_src_p 0 pwl(0p 2.5 583.5p 2.5 616.5p 2.2 708.5p 2.2 741.5p 2.5 958.5p 2.5 991.5p 2.2 1333.5p 2.2
+ 1366.5p 2.5 1583.5p 2.5 1616.5p 2.2 1708.5p 2.2 1741.5p 2.5 1833.5p 2.5 1866.5p 2.2 2083.5p 2.2 2116.5p 2.5
+ 2208.5p 2.5 2241.5p 2.2 2333.5p 2.2 2366.5p 2.5 2708.5p 2.5 2741.5p 2.2 2833.5p 2.2 2866.5p 2.5)
ed0 d0_src_n mid d0_src_p mid -1
ed1 d1_src_n mid d1_src_p mid -1
rd0_p d0_src_p d0_p 50
rd0_n d0_src_n d0_n 50
rd1_p d1_src_p d1_p 50
rd1_n d1_src_n d1_n 50

* device under test
xdut d0_p d0_n d1_p d1_n clk_p clk_n q_p q_n nbias vcc_dut 0 final_mux

* load: limiting amplifier input pair at m=8 plus wire
xin_p in_c_n q_p in_tail 0 npn13G2 Nx=1 m=8
xin_n in_c_p q_n in_tail 0 npn13G2 Nx=1 m=8
xin_tail in_tail nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=40
rin_p vcc in_c_p 150
rin_n vcc in_c_n 150
xwire_q_p q_p 0 cparasitic C=20f
xwire_q_n q_n 0 cparasitic C=20f

.tran 2p 3.2n 0 2p

.control
run
let clock_diff = v(clk_p) - v(clk_n)
let q_diff = v(q_p) - v(q_n)
let supply = -i(vcc_dut)

* select delay, falling clock edge to the d0 bit that follows
meas tran clock_fall when clock_diff=0 fall=1
meas tran select_delay trig clock_diff val=0 fall=1 td=0.64n targ q_diff val=0 cross=1 td=0.64n

* swing on a run of ones and a run of zeros
* rise time over 20-80% of the nominal 0.6 v differential swing
meas tran q_high find v(q_p) at=0.959n
meas tran q_low find v(q_p) at=1.334n
let swing = q_high - q_low
echo "swing = $&swing"
meas tran rise_time trig q_diff val=-0.18 rise=1 td=0.77n targ q_diff val=0.18 rise=1 td=0.77n

* supply current of the final mux
meas tran supply_current avg supply from=0.6n to=3.1n

* bit order and eye at mid-bit, output bits 4 to 47
let first_sample = clock_fall + select_delay + 0.5 * 62.5p
set first_sample = "$&first_sample"
linearize q_diff
compose expected values 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
let worst_one = 1
let worst_zero = -1
let order_errors = 0
let bits_checked = 0
let j = 4
while j lt 48
  let index = floor(($first_sample + j * 62.5p - time[0]) / (time[1] - time[0]) + 0.5)
  let sample = q_diff[index]
  if expected[j] eq 1
    let worst_one = (sample lt worst_one) ? sample : worst_one
    let order_errors = order_errors + (sample lt 0)
  else
    let worst_zero = (sample gt worst_zero) ? sample : worst_zero
    let order_errors = order_errors + (sample gt 0)
  end
  let bits_checked = bits_checked + 1
  let j = j + 1
end
let eye_opening = 1000 * (worst_one - worst_zero)
echo "bits_checked = $&bits_checked"
echo "order_errors = $&order_errors"
echo "eye_opening = $&eye_opening"
.endc

.end
