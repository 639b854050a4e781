v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_sel low compares dac_mod against the tail, high compares dac_bias against 0.75 vdd} -600 -240 0 0 0.2 0.2 {}
T {the decision is taken on the rising edge of cal_clk and held while it is low} -600 -200 0 0 0.2 0.2 {}
T {cal_high is 1 when the selected replica sinks more than its reference} -600 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 60 0 0 {name=p1 lab=sense_mod}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=sense_bias}
C {devices/iopin.sym} -600 900 0 0 {name=p3 lab=tail}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=cal_sel}
C {devices/ipin.sym} -600 1100 0 0 {name=p5 lab=cal_clk}
C {devices/opin.sym} 2600 490 0 0 {name=p6 lab=cal_high}
C {devices/iopin.sym} -600 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=p8 lab=gnd}
N -600 60 0 60 {lab=sense_mod}
N 0 60 80 60 {lab=sense_mod}
N 80 60 80 240 {lab=sense_mod}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=CSM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l1 sig_type=std_logic lab=gnd}
T {0.2 pf on the high-impedance sense node} -240 80 0 0 0.2 0.2 {}
N -600 20 400 20 {lab=sense_bias}
N 400 20 480 20 {lab=sense_bias}
N 480 20 480 240 {lab=sense_bias}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=CSB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 80 0 0 {name=l2 sig_type=std_logic lab=gnd}
T {0.2 pf on the high-impedance sense node} 500 40 0 0 0.2 0.2 {}
N -600 160 280 160 {lab=cal_sel}
N -340 160 -340 580 {lab=cal_sel}
N -320 420 -340 420 {lab=cal_sel}
N -320 580 -340 580 {lab=cal_sel}
N 280 160 280 300 {lab=cal_sel}
N 280 300 280 700 {lab=cal_sel}
N 180 300 380 300 {lab=cal_sel}
N 180 700 380 700 {lab=cal_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=MSI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 420 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -280 390 -280 360 {lab=vdd}
C {devices/lab_pin.sym} -280 360 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {static select, minimum length} -520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 580 0 0 {name=MSI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 580 0 1 {name=l5 sig_type=std_logic lab=gnd}
N -280 610 -280 640 {lab=gnd}
C {devices/lab_pin.sym} -280 640 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {static select, minimum size} -520 600 0 0 0.2 0.2 {}
N -280 450 -280 550 {lab=selb}
N -280 500 -60 500 {lab=selb}
N -60 500 620 500 {lab=selb}
N -20 300 -60 300 {lab=selb}
N -60 300 -60 700 {lab=selb}
N -60 700 -20 700 {lab=selb}
N 580 300 620 300 {lab=selb}
N 620 300 620 700 {lab=selb}
N 620 700 580 700 {lab=selb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MPMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l7 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} -20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 2 0 {name=MPMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 120 380 0 0 0.2 0.2 {}
N 20 270 20 240 {lab=sense_mod}
N 140 270 140 240 {lab=sense_mod}
N 20 240 140 240 {lab=sense_mod}
N 20 330 20 360 {lab=inp}
N 140 330 140 360 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MPBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 1 {name=l9 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 2 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 300 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 520 380 0 0 0.2 0.2 {}
N 420 270 420 240 {lab=sense_bias}
N 540 270 540 240 {lab=sense_bias}
N 420 240 540 240 {lab=sense_bias}
N 420 330 420 360 {lab=inp}
N 540 330 540 360 {lab=inp}
N 20 360 1000 360 {lab=inp}
N 1000 360 1100 360 {lab=inp}
N 1100 360 1100 480 {lab=inp}
N 1100 480 1380 480 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1000 390 0 0 {name=CPI1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l11 sig_type=std_logic lab=gnd}
T {0.2 pf takes the kickback alike on both inputs} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 2 1 {name=MNMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 700 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} -20 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 700 0 1 {name=MNMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 700 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 120 600 0 0 0.2 0.2 {}
N 20 730 20 760 {lab=tailfilt}
N 140 730 140 760 {lab=tailfilt}
N 20 760 140 760 {lab=tailfilt}
N 20 670 20 640 {lab=inn}
N 140 670 140 640 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 2 1 {name=MNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 700 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 500 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 1 {name=MNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 700 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 520 600 0 0 0.2 0.2 {}
N 420 730 420 760 {lab=levelbias}
N 540 730 540 760 {lab=levelbias}
N 420 760 540 760 {lab=levelbias}
N 420 670 420 640 {lab=inn}
N 540 670 540 640 {lab=inn}
N 20 640 1060 640 {lab=inn}
N 1060 640 1060 780 {lab=inn}
N 1060 780 1300 780 {lab=inn}
N 1300 780 1680 780 {lab=inn}
N 1680 780 1680 480 {lab=inn}
N 1680 480 1620 480 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1300 810 0 0 {name=CPI2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {0.2 pf takes the kickback alike on both inputs} 1320 830 0 0 0.2 0.2 {}
N -600 900 -130 900 {lab=tail}
C {sg13g2_pr/rppd.sym} -100 900 3 0 {name=RT w=1e-6 l=180e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 k, keeps the data ripple of the tail out} -240 940 0 0 0.2 0.2 {}
N -70 900 0 900 {lab=tailfilt}
N 0 900 80 900 {lab=tailfilt}
N 80 900 80 760 {lab=tailfilt}
C {sg13g2_pr/cap_cmim.sym} 0 930 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 960 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {1 pf, 50 ns against the kickback} 20 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 850 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=RLT w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {top of a one to three divider} 150 820 0 0 0.2 0.2 {}
N 300 910 300 970 {lab=levelbias}
N 300 940 400 940 {lab=levelbias}
N 400 940 480 940 {lab=levelbias}
N 480 940 480 760 {lab=levelbias}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RLB w=1e-6 l=180e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {0.75 vdd keeps the bias replica 0.5 v out of saturation} 120 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 970 0 0 {name=CLB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1000 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {1 pf holds the level against the kickback} 500 980 0 0 0.2 0.2 {}
N -600 1100 1200 1100 {lab=cal_clk}
N 1200 200 1200 1100 {lab=cal_clk}
N 1200 740 1800 740 {lab=cal_clk}
N 1800 200 1800 740 {lab=cal_clk}
N 1230 200 1200 200 {lab=cal_clk}
N 1230 380 1200 380 {lab=cal_clk}
N 1770 200 1800 200 {lab=cal_clk}
N 1770 380 1800 380 {lab=cal_clk}
N 1460 620 1200 620 {lab=cal_clk}
N 1270 140 2420 140 {lab=vdd}
C {devices/lab_pin.sym} 1270 140 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1050 100 0 0 0.2 0.2 {}
N 1270 170 1270 140 {lab=vdd}
N 1270 230 1270 250 {lab=outn}
N 1270 250 1420 250 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 380 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 380 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 350 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1050 420 0 0 0.2 0.2 {}
N 1270 410 1420 410 {lab=node1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {regenerative pair} 1430 160 0 0 0.2 0.2 {}
N 1420 170 1420 140 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {regenerative pair} 1430 350 0 0 0.2 0.2 {}
N 1420 230 1420 310 {lab=outn}
N 1420 370 1420 450 {lab=node1}
N 1380 200 1360 200 {lab=outp}
N 1360 200 1360 340 {lab=outp}
N 1380 340 1360 340 {lab=outp}
N 1580 270 1360 270 {lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {2 um2 each, about 2.5 mv offset sigma} 1230 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {regenerative pair} 1590 160 0 0 0.2 0.2 {}
N 1580 170 1580 140 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 1 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l29 sig_type=std_logic lab=gnd}
T {regenerative pair} 1590 350 0 0 0.2 0.2 {}
N 1580 230 1580 310 {lab=outp}
N 1580 370 1580 450 {lab=node2}
N 1620 200 1640 200 {lab=outn}
N 1640 200 1640 340 {lab=outn}
N 1620 340 1640 340 {lab=outn}
N 1420 290 1640 290 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 1 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {2 um2 each, about 2.5 mv offset sigma} 1700 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 200 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1680 100 0 0 0.2 0.2 {}
N 1730 170 1730 140 {lab=vdd}
N 1730 230 1730 250 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 380 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 380 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 350 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1820 420 0 0 0.2 0.2 {}
N 1730 410 1580 410 {lab=node2}
N 1420 510 1420 550 {lab=source}
N 1580 510 1580 550 {lab=source}
N 1420 550 1580 550 {lab=source}
N 1500 550 1500 590 {lab=source}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 620 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 620 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {clocked tail} 1520 650 0 0 0.2 0.2 {}
N 1500 650 1500 700 {lab=gnd}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l35 sig_type=std_logic lab=gnd}
N 1580 250 1860 250 {lab=outp}
N 1860 250 1950 250 {lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1860 220 2 0 {name=CPO2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1860 190 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {latch wire} 1870 170 0 0 0.2 0.2 {}
N 1640 300 1860 300 {lab=outn}
N 1860 300 1900 300 {lab=outn}
N 1900 300 1900 770 {lab=outn}
N 1900 770 1950 770 {lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1860 330 0 0 {name=CPO1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {latch wire} 1820 380 0 0 0.2 0.2 {}
N 1980 200 1950 200 {lab=outp}
N 1950 200 1950 340 {lab=outp}
N 1980 340 1950 340 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MQ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2250 160 0 0 0.2 0.2 {}
N 2020 170 2020 140 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 200 0 1 {name=MQ2Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2250 200 0 0 0.2 0.2 {}
N 2160 170 2160 140 {lab=vdd}
N 2020 230 2020 310 {lab=keepb}
N 2160 230 2160 260 {lab=keepb}
N 2020 260 2160 260 {lab=keepb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 340 0 0 {name=MQ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2050 350 0 0 0.2 0.2 {}
N 2020 370 2020 430 {lab=stackqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 460 0 1 {name=MQ2M l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 460 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2070 480 0 0 0.2 0.2 {}
N 2020 490 2020 520 {lab=gnd}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l42 sig_type=std_logic lab=gnd}
N 2160 260 2280 260 {lab=keepb}
N 2280 260 2280 960 {lab=keepb}
N 2200 700 2280 700 {lab=keepb}
N 2060 960 2280 960 {lab=keepb}
N 2200 200 2240 200 {lab=keep}
N 2240 200 2240 760 {lab=keep}
N 2060 460 2240 460 {lab=keep}
N 2020 760 2240 760 {lab=keep}
N 1980 700 1950 700 {lab=outn}
N 1950 700 1950 840 {lab=outn}
N 1980 840 1950 840 {lab=outn}
N 2020 640 2160 640 {lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MQ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2250 1000 0 0 0.2 0.2 {}
N 2020 670 2020 640 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 700 0 1 {name=MQ1Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 700 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2300 660 0 0 0.2 0.2 {}
N 2160 670 2160 640 {lab=vdd}
N 2020 730 2020 810 {lab=keep}
N 2160 730 2160 760 {lab=keep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MQ1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2050 850 0 0 0.2 0.2 {}
N 2020 870 2020 930 {lab=stackq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 960 0 1 {name=MQ1M l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2070 980 0 0 0.2 0.2 {}
N 2020 990 2020 1020 {lab=gnd}
C {devices/lab_pin.sym} 2020 1020 0 0 {name=l48 sig_type=std_logic lab=gnd}
N 2240 490 2360 490 {lab=keep}
N 2380 420 2360 420 {lab=keep}
N 2360 420 2360 560 {lab=keep}
N 2380 560 2360 560 {lab=keep}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 420 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {drives the logic input} 2440 370 0 0 0.2 0.2 {}
N 2420 390 2420 140 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 560 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {drives the logic input} 2440 590 0 0 0.2 0.2 {}
N 2420 590 2420 620 {lab=gnd}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l51 sig_type=std_logic lab=gnd}
N 2420 450 2420 530 {lab=cal_high}
N 2420 490 2600 490 {lab=cal_high}
C {devices/lab_wire.sym} 100 500 0 0 {name=l52 sig_type=std_logic lab=selb}
C {devices/lab_wire.sym} 700 360 0 0 {name=l53 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} 700 640 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_wire.sym} -30 900 0 0 {name=l55 sig_type=std_logic lab=tailfilt}
C {devices/lab_wire.sym} 360 940 0 0 {name=l56 sig_type=std_logic lab=levelbias}
C {devices/lab_wire.sym} 1700 300 0 0 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 1700 250 0 0 {name=l58 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 1350 410 0 0 {name=l59 sig_type=std_logic lab=node1}
C {devices/lab_wire.sym} 1710 410 0 0 {name=l60 sig_type=std_logic lab=node2}
C {devices/lab_wire.sym} 1470 550 0 0 {name=l61 sig_type=std_logic lab=source}
C {devices/lab_wire.sym} 2340 490 0 0 {name=l62 sig_type=std_logic lab=keep}
C {devices/lab_wire.sym} 2230 260 0 0 {name=l63 sig_type=std_logic lab=keepb}
C {devices/lab_wire.sym} 2020 910 0 1 {name=l64 sig_type=std_logic lab=stackq}
C {devices/lab_wire.sym} 2020 410 0 1 {name=l65 sig_type=std_logic lab=stackqb}
