v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -340 0 0 {name=p1 lab=sense_mod}
C {devices/iopin.sym} -500 -310 0 0 {name=p2 lab=sense_bias}
C {devices/iopin.sym} -500 -280 0 0 {name=p3 lab=tail}
C {devices/ipin.sym} -500 -250 0 0 {name=p4 lab=cal_sel}
C {devices/ipin.sym} -500 -220 0 0 {name=p5 lab=cal_clk}
C {devices/opin.sym} -500 -190 0 0 {name=p6 lab=cal_high}
C {devices/iopin.sym} -500 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 -130 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT w=1e-6 l=180e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=tailfilt}
T {50 k, keeps the data ripple of the tail out} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 sig_type=std_logic lab=tailfilt}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {1 pf, 50 ns against the kickback} 570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RLT w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l6 sig_type=std_logic lab=levelbias}
T {top of a one to three divider} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RLB w=1e-6 l=180e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l7 sig_type=std_logic lab=levelbias}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {0.75 vdd keeps the bias replica 0.5 v out of saturation} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CLB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l9 sig_type=std_logic lab=levelbias}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {1 pf holds the level against the kickback} 2070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CSM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l11 sig_type=std_logic lab=sense_mod}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {0.2 pf on the high-impedance sense node} 2570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=sense_bias}
C {devices/lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {0.2 pf on the high-impedance sense node} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MSI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l15 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 480 200 0 0 {name=l16 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {static select, minimum length} 570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MSI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l19 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l20 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {static select, minimum size} 1070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MPMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l23 sig_type=std_logic lab=sense_mod}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l24 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 1570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l27 sig_type=std_logic lab=sense_mod}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l28 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 2070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MPBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l31 sig_type=std_logic lab=sense_bias}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l32 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 2570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=sense_bias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l39 sig_type=std_logic lab=tailfilt}
C {devices/lab_pin.sym} 480 400 0 0 {name=l40 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 520 430 0 1 {name=l41 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 400 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MNMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=tailfilt}
C {devices/lab_pin.sym} 980 400 0 0 {name=l44 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 1070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l47 sig_type=std_logic lab=levelbias}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l48 sig_type=std_logic lab=cal_sel}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l49 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {a few k, so the input caps take the kick first} 1570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l51 sig_type=std_logic lab=levelbias}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l52 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l53 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {pmos half passes the high levels} 2070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l55 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l56 sig_type=std_logic lab=cal_clk}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {clocked tail} 2570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {2 um2 each, about 2.5 mv offset sigma} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l63 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l64 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 630 0 1 {name=l65 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 520 600 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {2 um2 each, about 2.5 mv offset sigma} 570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 600 0 0 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l69 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {regenerative pair} 1070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l72 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l73 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {regenerative pair} 1570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l76 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {regenerative pair} 2070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l80 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {regenerative pair} 2570 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l84 sig_type=std_logic lab=cal_clk}
C {devices/lab_pin.sym} 20 770 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 1 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 800 0 0 {name=l88 sig_type=std_logic lab=cal_clk}
C {devices/lab_pin.sym} 520 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 800 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l91 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l92 sig_type=std_logic lab=cal_clk}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1070 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l95 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l96 sig_type=std_logic lab=cal_clk}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {precharge while the clock is low} 1570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MQ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l99 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l100 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2070 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MQ1Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l103 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l104 sig_type=std_logic lab=keepb}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 2570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MQ1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l107 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l108 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l109 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l110 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MQ1M l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l111 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l112 sig_type=std_logic lab=keepb}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l113 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l114 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MQ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l115 sig_type=std_logic lab=keepb}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l116 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 1070 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MQ2Q l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l119 sig_type=std_logic lab=keepb}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l120 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {nand latch holds the decision} 1570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MQ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l123 sig_type=std_logic lab=keepb}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l124 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l125 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2070 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MQ2M l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l127 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l128 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l129 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l130 sig_type=std_logic lab=gnd}
T {nand latch holds the decision} 2570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=cal_high}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l132 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {drives the logic input} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l135 sig_type=std_logic lab=cal_high}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l136 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l138 sig_type=std_logic lab=gnd}
T {drives the logic input} 570 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CPO1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l139 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l140 sig_type=std_logic lab=gnd}
T {latch wire} 1070 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CPO2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l141 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {latch wire} 1570 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CPI1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l143 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {0.2 pf takes the kickback alike on both inputs} 2070 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1200 0 0 {name=CPI2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l145 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l146 sig_type=std_logic lab=gnd}
T {0.2 pf takes the kickback alike on both inputs} 2570 1190 0 0 0.2 0.2 {}
T {cal_high is 1 when the selected replica sinks more than its reference} 0 -400 0 0 0.2 0.2 {}
T {the decision is taken on the rising edge of cal_clk and held while it is low} 0 -440 0 0 0.2 0.2 {}
T {cal_sel low compares dac_mod against the tail, high compares dac_bias against 0.75 vdd} 0 -480 0 0 0.2 0.2 {}
