v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=duty0}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=duty1}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=duty2}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=duty3}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=duty4}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=duty5}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -300 -70 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p13 lab=vcc}
C {devices/iopin.sym} -300 -10 0 0 {name=p14 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l16 sig_type=std_logic lab=pre_n}
T {sets trim gain and first edge} -40 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l18 sig_type=std_logic lab=pre_p}
T {matches R1} 260 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {switches full tail} -40 48 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l25 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {matches Q1} 260 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 160 0 0 {name=R3 w=1e-6 l=6.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 130 0 0 {name=l27 sig_type=std_logic lab=pair1}
C {devices/lab_pin.sym} 150 190 0 0 {name=l28 sig_type=std_logic lab=tail1}
T {drops 0.7 v to keep vds low} 110 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=M1 l=0.5u w=5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 290 0 1 {name=l29 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 130 320 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 170 350 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 170 320 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {7 fingers, 0.42 ma} 110 368 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 -360 0 0 {name=R7 w=8e-6 l=0.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 -390 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l34 sig_type=std_logic lab=load_top}
T {shifts clock common mode 40 mv down} 710 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R4 w=2e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l35 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l36 sig_type=std_logic lab=mid_n}
T {1.2 ma gives 0.3 v swing} 560 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=R5 w=2e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l37 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l38 sig_type=std_logic lab=mid_p}
T {matches R4} 860 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l39 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l41 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {limits the trimmed clock} 560 48 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l43 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l44 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l45 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 920 0 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {matches Q3} 860 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 160 0 0 {name=R6 w=2e-6 l=3.97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 130 0 0 {name=l47 sig_type=std_logic lab=pair2}
C {devices/lab_pin.sym} 750 190 0 0 {name=l48 sig_type=std_logic lab=tail2}
T {drops 0.7 v to keep vds low} 710 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 320 0 0 {name=M2 l=0.5u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 290 0 1 {name=l49 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 730 320 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 770 350 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 770 320 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {20 fingers, 1.2 ma} 710 368 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l54 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l55 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {two emitters for edge current} 1260 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l58 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l59 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {matches Q5} 1560 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R8 w=4e-6 l=14.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l61 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {1.5 ma at 1.45 v} 1280 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 0 0 0 {name=R9 w=4e-6 l=14.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l63 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {matches R8} 1580 48 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 560 0 0 {name=l66 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 20 590 0 1 {name=l67 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 20 560 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {keeps switch drains near 1 v} -40 608 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 560 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l69 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 280 560 0 0 {name=l70 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 320 590 0 1 {name=l71 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 320 560 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {matches Q7} 260 608 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 500 0 0 {name=R10 w=0.5e-6 l=9.36e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 530 0 0 {name=l74 sig_type=std_logic lab=cascode_bias}
T {0.72 of vcc at 25 ua} 560 548 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 620 0 0 {name=R11 w=0.5e-6 l=24.24e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 590 0 0 {name=l75 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 600 650 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {lower leg of divider} 560 668 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l77 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 880 900 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 930 0 1 {name=l79 sig_type=std_logic lab=fixed_p}
C {devices/lab_pin.sym} 920 900 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 860 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=M4 l=2u w=0.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l81 sig_type=std_logic lab=fixed_p}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l83 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {two units keep Q8 on at code 63} 860 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=41 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l85 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l87 sig_type=std_logic lab=fixed_n}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 1060 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=M36 l=2u w=0.7u ng=1 m=41 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l89 sig_type=std_logic lab=fixed_n}
C {devices/lab_pin.sym} 1080 1060 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {41 units centre the trim on a 45% clock} 1060 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l93 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l94 sig_type=std_logic lab=duty0}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l95 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {one switch per unit} 1360 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l97 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l98 sig_type=std_logic lab=duty0_b}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l99 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1560 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=M7 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l101 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1480 1060 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1520 1060 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {one unit of 2.7 ua} 1460 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l106 sig_type=std_logic lab=duty0}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l107 sig_type=std_logic lab=duty0_b}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {minimum inverter} 1460 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l109 sig_type=std_logic lab=duty0_b}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l110 sig_type=std_logic lab=duty0}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l112 sig_type=std_logic lab=gnd}
T {minimum inverter} 1460 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 900 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 870 0 1 {name=l113 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 1830 900 0 0 {name=l114 sig_type=std_logic lab=duty1}
C {devices/lab_pin.sym} 1870 930 0 1 {name=l115 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1870 900 0 1 {name=l116 sig_type=std_logic lab=gnd}
T {one switch per unit} 1810 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 900 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2070 870 0 1 {name=l117 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 2030 900 0 0 {name=l118 sig_type=std_logic lab=duty1_b}
C {devices/lab_pin.sym} 2070 930 0 1 {name=l119 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2070 900 0 1 {name=l120 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2010 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1060 0 0 {name=M12 l=2u w=0.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 1030 0 1 {name=l121 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1930 1060 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1970 1090 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1970 1060 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {2 units of 2.7 ua} 1910 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 670 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1930 700 0 0 {name=l126 sig_type=std_logic lab=duty1}
C {devices/lab_pin.sym} 1970 730 0 1 {name=l127 sig_type=std_logic lab=duty1_b}
C {devices/lab_pin.sym} 1970 700 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {minimum inverter} 1910 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 780 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 750 0 1 {name=l129 sig_type=std_logic lab=duty1_b}
C {devices/lab_pin.sym} 1930 780 0 0 {name=l130 sig_type=std_logic lab=duty1}
C {devices/lab_pin.sym} 1970 810 0 1 {name=l131 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1970 780 0 1 {name=l132 sig_type=std_logic lab=gnd}
T {minimum inverter} 1910 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l133 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l134 sig_type=std_logic lab=duty2}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l135 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l136 sig_type=std_logic lab=gnd}
T {one switch per unit} 2260 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l137 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l138 sig_type=std_logic lab=duty2_b}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l139 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l140 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2460 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1060 0 0 {name=M17 l=2u w=0.7u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l141 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2380 1060 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2420 1090 0 1 {name=l143 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2420 1060 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {4 units of 2.7 ua} 2360 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l146 sig_type=std_logic lab=duty2}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l147 sig_type=std_logic lab=duty2_b}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {minimum inverter} 2360 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l149 sig_type=std_logic lab=duty2_b}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l150 sig_type=std_logic lab=duty2}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l152 sig_type=std_logic lab=gnd}
T {minimum inverter} 2360 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 870 0 1 {name=l153 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 2730 900 0 0 {name=l154 sig_type=std_logic lab=duty3}
C {devices/lab_pin.sym} 2770 930 0 1 {name=l155 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 2770 900 0 1 {name=l156 sig_type=std_logic lab=gnd}
T {one switch per unit} 2710 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 870 0 1 {name=l157 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 2930 900 0 0 {name=l158 sig_type=std_logic lab=duty3_b}
C {devices/lab_pin.sym} 2970 930 0 1 {name=l159 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 2970 900 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2910 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 1060 0 0 {name=M22 l=2u w=0.7u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 1030 0 1 {name=l161 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 2830 1060 0 0 {name=l162 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2870 1090 0 1 {name=l163 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2870 1060 0 1 {name=l164 sig_type=std_logic lab=gnd}
T {8 units of 2.7 ua} 2810 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 700 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 670 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2830 700 0 0 {name=l166 sig_type=std_logic lab=duty3}
C {devices/lab_pin.sym} 2870 730 0 1 {name=l167 sig_type=std_logic lab=duty3_b}
C {devices/lab_pin.sym} 2870 700 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {minimum inverter} 2810 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 780 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 750 0 1 {name=l169 sig_type=std_logic lab=duty3_b}
C {devices/lab_pin.sym} 2830 780 0 0 {name=l170 sig_type=std_logic lab=duty3}
C {devices/lab_pin.sym} 2870 810 0 1 {name=l171 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2870 780 0 1 {name=l172 sig_type=std_logic lab=gnd}
T {minimum inverter} 2810 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l173 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l174 sig_type=std_logic lab=duty4}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l175 sig_type=std_logic lab=cell4}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l176 sig_type=std_logic lab=gnd}
T {one switch per unit} 3160 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 870 0 1 {name=l177 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 3380 900 0 0 {name=l178 sig_type=std_logic lab=duty4_b}
C {devices/lab_pin.sym} 3420 930 0 1 {name=l179 sig_type=std_logic lab=cell4}
C {devices/lab_pin.sym} 3420 900 0 1 {name=l180 sig_type=std_logic lab=gnd}
T {same density as unit cells} 3360 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1060 0 0 {name=M27 l=2u w=0.7u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l181 sig_type=std_logic lab=cell4}
C {devices/lab_pin.sym} 3280 1060 0 0 {name=l182 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3320 1090 0 1 {name=l183 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3320 1060 0 1 {name=l184 sig_type=std_logic lab=gnd}
T {16 units of 2.7 ua} 3260 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 700 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 670 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l186 sig_type=std_logic lab=duty4}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l187 sig_type=std_logic lab=duty4_b}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {minimum inverter} 3260 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 780 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 750 0 1 {name=l189 sig_type=std_logic lab=duty4_b}
C {devices/lab_pin.sym} 3280 780 0 0 {name=l190 sig_type=std_logic lab=duty4}
C {devices/lab_pin.sym} 3320 810 0 1 {name=l191 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3320 780 0 1 {name=l192 sig_type=std_logic lab=gnd}
T {minimum inverter} 3260 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 900 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 870 0 1 {name=l193 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 3630 900 0 0 {name=l194 sig_type=std_logic lab=duty5}
C {devices/lab_pin.sym} 3670 930 0 1 {name=l195 sig_type=std_logic lab=cell5}
C {devices/lab_pin.sym} 3670 900 0 1 {name=l196 sig_type=std_logic lab=gnd}
T {one switch per unit} 3610 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 900 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3870 870 0 1 {name=l197 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 3830 900 0 0 {name=l198 sig_type=std_logic lab=duty5_b}
C {devices/lab_pin.sym} 3870 930 0 1 {name=l199 sig_type=std_logic lab=cell5}
C {devices/lab_pin.sym} 3870 900 0 1 {name=l200 sig_type=std_logic lab=gnd}
T {same density as unit cells} 3810 948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1060 0 0 {name=M32 l=2u w=0.7u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 1030 0 1 {name=l201 sig_type=std_logic lab=cell5}
C {devices/lab_pin.sym} 3730 1060 0 0 {name=l202 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3770 1090 0 1 {name=l203 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3770 1060 0 1 {name=l204 sig_type=std_logic lab=gnd}
T {32 units of 2.7 ua} 3710 1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 700 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 670 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3730 700 0 0 {name=l206 sig_type=std_logic lab=duty5}
C {devices/lab_pin.sym} 3770 730 0 1 {name=l207 sig_type=std_logic lab=duty5_b}
C {devices/lab_pin.sym} 3770 700 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {minimum inverter} 3710 748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 780 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 750 0 1 {name=l209 sig_type=std_logic lab=duty5_b}
C {devices/lab_pin.sym} 3730 780 0 0 {name=l210 sig_type=std_logic lab=duty5}
C {devices/lab_pin.sym} 3770 810 0 1 {name=l211 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3770 780 0 1 {name=l212 sig_type=std_logic lab=gnd}
T {minimum inverter} 3710 828 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -230 0 0 {name=l213 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 450 -170 0 0 {name=l214 sig_type=std_logic lab=gnd}
T {wire to second pair} 410 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l215 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 450 30 0 0 {name=l216 sig_type=std_logic lab=gnd}
T {wire to second pair} 410 48 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l217 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l218 sig_type=std_logic lab=gnd}
T {wire to follower} 1060 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l219 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l220 sig_type=std_logic lab=gnd}
T {wire to follower} 1060 48 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 720 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 150 690 0 0 {name=l221 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 150 750 0 0 {name=l222 sig_type=std_logic lab=gnd}
T {trim bus across block} 110 768 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 720 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 450 690 0 0 {name=l223 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 450 750 0 0 {name=l224 sig_type=std_logic lab=gnd}
T {trim bus across block} 410 768 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 560 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 530 0 0 {name=l225 sig_type=std_logic lab=cascode_bias}
C {devices/lab_pin.sym} 800 590 0 0 {name=l226 sig_type=std_logic lab=gnd}
T {bias wire} 760 608 0 0 0.2 0.2 {}
