v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=chop}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=duty_clk}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=duty_high}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=gnd}
T {input pair, limits at the crossing of the followers} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l1 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {on while the vcsel current is high} -40 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -350 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 -380 0 1 {name=l5 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 230 -350 0 0 {name=l6 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 270 -320 0 1 {name=l7 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {matches q1} 210 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 125 -220 0 0 {name=R1 w=1e-6 l=2.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 125 -250 0 0 {name=l9 sig_type=std_logic lab=pair_emitter}
C {devices/lab_pin.sym} 125 -190 0 0 {name=l10 sig_type=std_logic lab=pair_tail}
T {0.3 v keeps the tail drain low} 85 -172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 125 -100 0 0 {name=M1 l=0.5u w=5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 145 -130 0 1 {name=l11 sig_type=std_logic lab=pair_tail}
C {devices/lab_pin.sym} 105 -100 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 145 -70 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 145 -100 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {10 fingers of 50 ua} 85 -52 0 0 0.2 0.2 {}
T {chopper, steers the pair currents, crossed while chop is high} 600 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 -350 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l15 sig_type=std_logic lab=limit_n}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l16 sig_type=std_logic lab=select_straight}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l17 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {straight} 560 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 -350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 870 -380 0 1 {name=l19 sig_type=std_logic lab=limit_p}
C {devices/lab_pin.sym} 830 -350 0 0 {name=l20 sig_type=std_logic lab=select_straight}
C {devices/lab_pin.sym} 870 -320 0 1 {name=l21 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 870 -350 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {straight} 810 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -350 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l23 sig_type=std_logic lab=limit_p}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l24 sig_type=std_logic lab=select_crossed}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l25 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {crossed} 1060 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1350 -350 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1370 -380 0 1 {name=l27 sig_type=std_logic lab=limit_n}
C {devices/lab_pin.sym} 1330 -350 0 0 {name=l28 sig_type=std_logic lab=select_crossed}
C {devices/lab_pin.sym} 1370 -320 0 1 {name=l29 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 1370 -350 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {crossed} 1310 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -650 0 0 {name=R2 w=2e-6 l=6.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -680 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l32 sig_type=std_logic lab=limit_n}
T {load, 0.45 v at 0.5 ma, wide for matching} 560 -602 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -650 0 0 {name=R3 w=2e-6 l=6.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -680 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 850 -620 0 0 {name=l34 sig_type=std_logic lab=limit_p}
T {matches r2} 810 -602 0 0 0.2 0.2 {}
T {select levels, 0.2 v and 0.6 v below vcc} 1700 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l36 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l37 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum inverter} 1660 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -180 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l39 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l40 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {minimum inverter} 1660 -132 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 -650 0 0 {name=R4 w=0.5e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1950 -680 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1950 -620 0 0 {name=l44 sig_type=std_logic lab=select_straight}
T {4 k, 0.2 v from the standing unit} 1910 -602 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -650 0 0 {name=R5 w=0.5e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -680 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 -620 0 0 {name=l46 sig_type=std_logic lab=select_crossed}
T {matches r4} 2160 -602 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1950 -500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1970 -530 0 1 {name=l47 sig_type=std_logic lab=select_straight}
C {devices/lab_pin.sym} 1930 -500 0 0 {name=l48 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 1970 -470 0 1 {name=l49 sig_type=std_logic lab=pull_straight}
C {devices/lab_pin.sym} 1970 -500 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {keeps switch drains near 1 v} 1910 -452 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l51 sig_type=std_logic lab=select_crossed}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l52 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l53 sig_type=std_logic lab=pull_crossed}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {matches q7} 2160 -452 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -100 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -130 0 1 {name=l55 sig_type=std_logic lab=pull_straight}
C {devices/lab_pin.sym} 1930 -100 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1970 -70 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1970 -100 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {standing unit, 50 ua} 1910 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l59 sig_type=std_logic lab=pull_crossed}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {standing unit, 50 ua} 2160 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 -330 0 1 {name=l63 sig_type=std_logic lab=pull_straight}
C {devices/lab_pin.sym} 2430 -300 0 0 {name=l64 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2470 -270 0 1 {name=l65 sig_type=std_logic lab=cell_straight}
C {devices/lab_pin.sym} 2470 -300 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {switch} 2410 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l67 sig_type=std_logic lab=pull_crossed}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l68 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l69 sig_type=std_logic lab=cell_crossed}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {switch} 2660 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -100 0 0 {name=M8 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 -130 0 1 {name=l71 sig_type=std_logic lab=cell_straight}
C {devices/lab_pin.sym} 2430 -100 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2470 -70 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2470 -100 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {two units, 0.4 v more} 2410 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M9 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l75 sig_type=std_logic lab=cell_crossed}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l77 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {two units, 0.4 v more} 2660 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2950 -650 0 0 {name=R6 w=0.5e-6 l=9.36e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2950 -680 0 0 {name=l79 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2950 -620 0 0 {name=l80 sig_type=std_logic lab=cascode_bias}
T {0.72 of vcc at 25 ua} 2910 -602 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2950 -500 0 0 {name=R7 w=0.5e-6 l=24.24e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2950 -530 0 0 {name=l81 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 2950 -470 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {lower leg of divider} 2910 -452 0 0 0.2 0.2 {}
T {level shift and average} 600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 200 0 0 {name=l84 sig_type=std_logic lab=limit_p}
C {devices/lab_pin.sym} 620 230 0 1 {name=l85 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 620 200 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {follower, 0.1 ma each} 560 248 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 870 170 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 830 200 0 0 {name=l88 sig_type=std_logic lab=limit_n}
C {devices/lab_pin.sym} 870 230 0 1 {name=l89 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 870 200 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {matches q9} 810 248 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 50 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 20 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 50 0 0 {name=l92 sig_type=std_logic lab=limit_p}
C {devices/lab_pin.sym} 620 80 0 1 {name=l93 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 620 50 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {second follower halves the vbe mismatch} 560 98 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 50 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 870 20 0 1 {name=l95 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 830 50 0 0 {name=l96 sig_type=std_logic lab=limit_n}
C {devices/lab_pin.sym} 870 80 0 1 {name=l97 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 870 50 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {matches q11} 810 98 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=R8 w=1e-6 l=28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 620 0 0 {name=l99 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 600 680 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {0.2 ma, so the average barely loads q9} 560 698 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 650 0 0 {name=R9 w=1e-6 l=28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 620 0 0 {name=l101 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 850 680 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {matches r8} 810 698 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 350 0 0 {name=R10 w=2e-6 l=69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l103 sig_type=std_logic lab=shift_p}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l104 sig_type=std_logic lab=average_p}
T {upper leg, rppd 2 um wide, since rhigh mismatches by 5%} 1060 398 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=R11 w=2e-6 l=85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l105 sig_type=std_logic lab=average_p}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {lower leg, sets the comparator level} 1060 548 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 350 0 0 {name=R12 w=2e-6 l=69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 320 0 0 {name=l107 sig_type=std_logic lab=shift_n}
C {devices/lab_pin.sym} 1350 380 0 0 {name=l108 sig_type=std_logic lab=average_n}
T {matches r10} 1310 398 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 500 0 0 {name=R13 w=2e-6 l=85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1350 470 0 0 {name=l109 sig_type=std_logic lab=average_n}
C {devices/lab_pin.sym} 1350 530 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {matches r11} 1310 548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 650 0 0 {name=C1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l111 sig_type=std_logic lab=average_p}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {2 pf, 10 ns with the divider} 1060 698 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 650 0 0 {name=C2 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 620 0 0 {name=l113 sig_type=std_logic lab=average_n}
C {devices/lab_pin.sym} 1350 680 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {matches c1} 1310 698 0 0 0.2 0.2 {}
T {clocked comparator, decides while duty_clk is high} 1600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=M10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l115 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l116 sig_type=std_logic lab=duty_clk}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l117 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l118 sig_type=std_logic lab=gnd}
T {evaluation switch} 1660 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=M11 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l119 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l120 sig_type=std_logic lab=average_p}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l121 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {large pair, low offset} 1560 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=M12 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l123 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l124 sig_type=std_logic lab=average_n}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l125 sig_type=std_logic lab=compare_tail}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {matches m11} 1760 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l127 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l128 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l129 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l130 sig_type=std_logic lab=gnd}
T {regenerative pair} 1560 468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l131 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l132 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l133 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l134 sig_type=std_logic lab=gnd}
T {matches m13} 1760 468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l136 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l137 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {regenerative pair} 1560 328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l140 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l141 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {matches m15} 1760 328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l144 sig_type=std_logic lab=duty_clk}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l145 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {precharge} 1960 328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 280 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 280 0 0 {name=l148 sig_type=std_logic lab=duty_clk}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l149 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {precharge} 2160 328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 420 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l152 sig_type=std_logic lab=duty_clk}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l153 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {precharge} 1960 468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 420 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l156 sig_type=std_logic lab=duty_clk}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l157 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {precharge} 2160 468 0 0 0.2 0.2 {}
T {buffers keep the latch state off the comparator, set-reset latch holds the decision} 1600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l160 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l161 sig_type=std_logic lab=won_p}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {equal loads on both sides} 1560 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l163 sig_type=std_logic lab=won_p}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l164 sig_type=std_logic lab=decide_n}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l165 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l166 sig_type=std_logic lab=gnd}
T {equal loads on both sides} 1560 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l168 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l169 sig_type=std_logic lab=won_n}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {matches m21} 1760 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1120 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l171 sig_type=std_logic lab=won_n}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l172 sig_type=std_logic lab=decide_p}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l173 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 1120 0 1 {name=l174 sig_type=std_logic lab=gnd}
T {matches m22} 1760 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l176 sig_type=std_logic lab=won_n}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l177 sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {minimum nor} 1960 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l179 sig_type=std_logic lab=stack_a}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l180 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l181 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {minimum nor} 1960 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l183 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l184 sig_type=std_logic lab=won_n}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l185 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l186 sig_type=std_logic lab=gnd}
T {minimum nor} 2160 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1120 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1090 0 1 {name=l187 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=l188 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l189 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l190 sig_type=std_logic lab=gnd}
T {minimum nor} 2160 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l192 sig_type=std_logic lab=won_p}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l193 sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {minimum nor} 2360 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1120 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 1 {name=l195 sig_type=std_logic lab=stack_b}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l196 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l197 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {minimum nor} 2360 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l199 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l200 sig_type=std_logic lab=won_p}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l201 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l202 sig_type=std_logic lab=gnd}
T {minimum nor} 2560 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1090 0 1 {name=l203 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2580 1120 0 0 {name=l204 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2620 1150 0 1 {name=l205 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2620 1120 0 1 {name=l206 sig_type=std_logic lab=gnd}
T {minimum nor} 2560 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l208 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l209 sig_type=std_logic lab=duty_high}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {output driver} 2760 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1120 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1090 0 1 {name=l211 sig_type=std_logic lab=duty_high}
C {devices/lab_pin.sym} 2780 1120 0 0 {name=l212 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2820 1150 0 1 {name=l213 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2820 1120 0 1 {name=l214 sig_type=std_logic lab=gnd}
T {output driver} 2760 1168 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l215 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 930 0 0 {name=l216 sig_type=std_logic lab=gnd}
T {wire from the pad} -40 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l217 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 200 930 0 0 {name=l218 sig_type=std_logic lab=gnd}
T {local wire} 160 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l219 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 400 930 0 0 {name=l220 sig_type=std_logic lab=gnd}
T {local wire} 360 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l221 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 600 930 0 0 {name=l222 sig_type=std_logic lab=gnd}
T {local wire} 560 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l223 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l224 sig_type=std_logic lab=gnd}
T {bias wire} 1560 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l225 sig_type=std_logic lab=limit_p}
C {devices/lab_pin.sym} 800 930 0 0 {name=l226 sig_type=std_logic lab=gnd}
T {local wire} 760 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l227 sig_type=std_logic lab=limit_n}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l228 sig_type=std_logic lab=gnd}
T {local wire} 960 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l229 sig_type=std_logic lab=average_p}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l230 sig_type=std_logic lab=gnd}
T {wire to the comparator} 1160 948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l231 sig_type=std_logic lab=average_n}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l232 sig_type=std_logic lab=gnd}
T {wire to the comparator} 1360 948 0 0 0.2 0.2 {}
T {pad mean, the preamplifier's reference} 0 -1550 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -1400 0 0 {name=R14 w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1430 0 0 {name=l233 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 0 -1370 0 0 {name=l234 sig_type=std_logic lab=mean}
T {2.1 k, little load on the pad} -40 -1352 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 -1400 0 0 {name=C12 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -1430 0 0 {name=l235 sig_type=std_logic lab=mean}
C {devices/lab_pin.sym} 250 -1370 0 0 {name=l236 sig_type=std_logic lab=gnd}
T {2 pf, 4 ns} 210 -1352 0 0 0.2 0.2 {}
T {preamplifier, a constant high level for the input pair} 0 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -1100 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l237 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l238 sig_type=std_logic lab=mean}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l239 sig_type=std_logic lab=pre_emitter}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l240 sig_type=std_logic lab=gnd}
T {on while the pad is below its mean} -40 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -1100 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 -1130 0 1 {name=l241 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 230 -1100 0 0 {name=l242 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 270 -1070 0 1 {name=l243 sig_type=std_logic lab=pre_emitter}
C {devices/lab_pin.sym} 270 -1100 0 1 {name=l244 sig_type=std_logic lab=gnd}
T {small load on the pad, matches q13} 210 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -1100 0 0 {name=R15 w=2e-6 l=1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -1130 0 0 {name=l245 sig_type=std_logic lab=pre_emitter}
C {devices/lab_pin.sym} 500 -1070 0 0 {name=l246 sig_type=std_logic lab=pre_tail}
T {keeps the tail drain up} 460 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1100 0 0 {name=M35 l=0.5u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -1130 0 1 {name=l247 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 730 -1100 0 0 {name=l248 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 770 -1070 0 1 {name=l249 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 770 -1100 0 1 {name=l250 sig_type=std_logic lab=gnd}
T {1 ma, so the emitter keeps up with the pad} 710 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -1100 0 0 {name=R16 w=2e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l251 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 -1070 0 0 {name=l252 sig_type=std_logic lab=pre_n}
T {0.45 v at 1 ma} 960 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -1100 0 0 {name=R17 w=2e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 -1130 0 0 {name=l253 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1250 -1070 0 0 {name=l254 sig_type=std_logic lab=pre_p}
T {matches r16} 1210 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -1100 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -1130 0 1 {name=l255 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l256 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=l257 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 1520 -1100 0 1 {name=l258 sig_type=std_logic lab=gnd}
T {follower, one vbe down} 1460 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1750 -1100 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1770 -1130 0 1 {name=l259 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1730 -1100 0 0 {name=l260 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1770 -1070 0 1 {name=l261 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 1770 -1100 0 1 {name=l262 sig_type=std_logic lab=gnd}
T {matches q15} 1710 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -1100 0 0 {name=R20 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -1130 0 0 {name=l263 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2000 -1070 0 0 {name=l264 sig_type=std_logic lab=sink_p}
T {3.4 k keeps m36 under 1.32 v} 1960 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 -1100 0 0 {name=R21 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2250 -1130 0 0 {name=l267 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 2250 -1070 0 0 {name=l268 sig_type=std_logic lab=sink_n}
T {matches r20} 2210 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -1100 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2500 -1130 0 0 {name=l271 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2500 -1070 0 0 {name=l272 sig_type=std_logic lab=gnd}
T {matches c4} 2460 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2750 -1100 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2750 -1130 0 0 {name=l273 sig_type=std_logic lab=pre_emitter}
C {devices/lab_pin.sym} 2750 -1070 0 0 {name=l274 sig_type=std_logic lab=gnd}
T {local wire} 2710 -1052 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -800 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l275 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l276 sig_type=std_logic lab=pre_cascode}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l277 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l278 sig_type=std_logic lab=gnd}
T {cascode, keeps q13 under 1.6 v} -40 -752 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 -800 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 -830 0 1 {name=l279 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l280 sig_type=std_logic lab=pre_cascode}
C {devices/lab_pin.sym} 270 -770 0 1 {name=l281 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 270 -800 0 1 {name=l282 sig_type=std_logic lab=gnd}
T {matches q17} 210 -752 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -800 0 0 {name=R18 w=0.5e-6 l=3.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l283 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l284 sig_type=std_logic lab=pre_cascode}
T {2 k, cascode base 0.2 v below vcc} 460 -752 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -800 0 0 {name=R19 w=0.5e-6 l=44e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -830 0 0 {name=l285 sig_type=std_logic lab=pre_cascode}
C {devices/lab_pin.sym} 750 -770 0 0 {name=l286 sig_type=std_logic lab=gnd}
T {lower leg, 0.1 ma, no lv device near vcc} 710 -752 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=M36 l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l287 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l288 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l289 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l290 sig_type=std_logic lab=gnd}
T {0.2 ma} 1960 -752 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -800 0 0 {name=M37 l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -830 0 1 {name=l291 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 2230 -800 0 0 {name=l292 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2270 -770 0 1 {name=l293 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2270 -800 0 1 {name=l294 sig_type=std_logic lab=gnd}
T {matches m36} 2210 -752 0 0 0.2 0.2 {}
