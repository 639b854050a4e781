v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 0 50 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1800 190 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1800 50 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -200 600 0 0 {name=p5 lab=duty0}
C {devices/ipin.sym} -200 640 0 0 {name=p6 lab=duty1}
C {devices/ipin.sym} -200 680 0 0 {name=p7 lab=duty2}
C {devices/ipin.sym} -200 720 0 0 {name=p8 lab=duty3}
C {devices/ipin.sym} -200 760 0 0 {name=p9 lab=duty4}
C {devices/ipin.sym} -200 800 0 0 {name=p10 lab=duty5}
C {devices/ipin.sym} 0 190 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -200 860 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} 0 -260 0 1 {name=p13 lab=vcc}
C {devices/iopin.sym} 0 250 0 1 {name=p14 lab=gnd}

C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {sets trim gain and first edge} 210 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches R1} 410 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 200 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {switches full tail} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 sig_type=std_logic lab=gnd}
T {matches Q1} 410 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R3 w=1e-6 l=6.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {drops 0.7 v to keep vds low} 310 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 190 0 0 {name=M1 l=0.5u w=5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 190 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {7 fingers, 0.42 ma} 310 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=R7 w=8e-6 l=0.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 440 180 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {wire to second pair} 430 150 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R4 w=2e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 180 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {wire to second pair} 570 135 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R5 w=2e-6 l=1.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {shifts clock common mode 40 mv down} 1115 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {1.2 ma gives 0.3 v swing} 1010 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {matches R4} 1210 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R6 w=2e-6 l=3.97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {limits the trimmed clock} 1010 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 190 0 0 {name=M2 l=0.5u w=5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l7 sig_type=std_logic lab=gnd}
T {matches Q3} 1210 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1380 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
T {drops 0.7 v to keep vds low} 1110 85 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {20 fingers, 1.2 ma} 1110 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=R8 w=4e-6 l=14.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {wire to follower} 1270 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=R9 w=4e-6 l=14.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {wire to follower} 1570 75 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 340 400 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {two emitters for edge current} 1410 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {matches Q5} 1710 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 350 0 0 {name=R10 w=0.5e-6 l=9.36e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l17 sig_type=std_logic lab=gnd}
T {1.5 ma at 1.45 v} 1330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 430 0 0 {name=R11 w=0.5e-6 l=24.24e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {matches R8} 1710 85 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 200 -50 0 1 {name=l20 sig_type=std_logic lab=pre_n}
C {devices/lab_wire.sym} 400 -60 0 0 {name=l21 sig_type=std_logic lab=pre_p}
C {devices/lab_wire.sym} 400 70 0 0 {name=l22 sig_type=std_logic lab=pair1}
C {devices/lab_wire.sym} 300 160 0 1 {name=l23 sig_type=std_logic lab=tail1}
C {devices/lab_wire.sym} 1200 -140 0 0 {name=l24 sig_type=std_logic lab=load_top}
C {devices/lab_wire.sym} 1620 -60 0 0 {name=l25 sig_type=std_logic lab=mid_n}
C {devices/lab_wire.sym} 1320 -50 0 0 {name=l26 sig_type=std_logic lab=mid_p}
C {devices/lab_wire.sym} 1200 70 0 0 {name=l27 sig_type=std_logic lab=pair2}
C {devices/lab_wire.sym} 1100 160 0 1 {name=l28 sig_type=std_logic lab=tail2}
N 0 -260 200 -260 {lab=vcc}
N 200 -260 400 -260 {lab=vcc}
N 400 -260 1100 -260 {lab=vcc}
N 200 -260 200 -130 {lab=vcc}
N 400 -260 400 -130 {lab=vcc}
N 1100 -260 1100 -230 {lab=vcc}
N 0 0 160 0 {lab=in_p}
N 0 50 340 50 {lab=in_n}
N 340 50 340 0 {lab=in_n}
N 340 0 360 0 {lab=in_n}
N 200 -70 200 -50 {lab=pre_n}
N 200 -50 200 -30 {lab=pre_n}
N 200 -50 480 -50 {lab=pre_n}
N 480 -50 1120 -50 {lab=pre_n}
N 1120 -50 1120 0 {lab=pre_n}
N 1120 0 1160 0 {lab=pre_n}
N 480 -50 480 120 {lab=pre_n}
N 480 120 480 280 {lab=pre_n}
N 440 120 480 120 {lab=pre_n}
N 480 280 320 280 {lab=pre_n}
N 320 280 320 370 {lab=pre_n}
N 400 -70 400 -60 {lab=pre_p}
N 400 -60 400 -30 {lab=pre_p}
N 400 -60 520 -60 {lab=pre_p}
N 520 -60 900 -60 {lab=pre_p}
N 900 -60 900 0 {lab=pre_p}
N 900 0 960 0 {lab=pre_p}
N 520 -60 520 120 {lab=pre_p}
N 520 120 520 280 {lab=pre_p}
N 520 120 560 120 {lab=pre_p}
N 520 280 700 280 {lab=pre_p}
N 700 280 700 370 {lab=pre_p}
N 200 30 200 70 {lab=pair1}
N 400 30 400 70 {lab=pair1}
N 200 70 300 70 {lab=pair1}
N 300 70 400 70 {lab=pair1}
N 300 130 300 160 {lab=tail1}
N 0 190 260 190 {lab=nbias}
N 300 220 300 250 {lab=gnd}
N 0 250 300 250 {lab=gnd}
N 1100 -170 1100 -140 {lab=load_top}
N 1000 -140 1100 -140 {lab=load_top}
N 1100 -140 1200 -140 {lab=load_top}
N 1000 -140 1000 -130 {lab=load_top}
N 1200 -140 1200 -130 {lab=load_top}
N 1000 -70 1000 -60 {lab=mid_n}
N 1000 -60 1000 -30 {lab=mid_n}
N 1000 -60 1620 -60 {lab=mid_n}
N 1620 -60 1620 0 {lab=mid_n}
N 1620 0 1660 0 {lab=mid_n}
N 1200 -70 1200 -50 {lab=mid_p}
N 1200 -50 1200 -30 {lab=mid_p}
N 1200 -50 1320 -50 {lab=mid_p}
N 1320 -50 1320 0 {lab=mid_p}
N 1320 0 1360 0 {lab=mid_p}
N 1000 30 1000 70 {lab=pair2}
N 1200 30 1200 70 {lab=pair2}
N 1000 70 1100 70 {lab=pair2}
N 1100 70 1200 70 {lab=pair2}
N 1100 130 1100 160 {lab=tail2}
N 1400 30 1400 50 {lab=out_p}
N 1400 50 1400 70 {lab=out_p}
N 1400 50 1460 50 {lab=out_p}
N 1460 50 1460 190 {lab=out_p}
N 1460 190 1800 190 {lab=out_p}
N 1700 30 1700 50 {lab=out_n}
N 1700 50 1700 70 {lab=out_n}
N 1700 50 1800 50 {lab=out_n}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 1 {name=M3 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 400 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {keeps switch drains near 1 v} 310 440 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 790 0 0 {name=M4 l=2u w=0.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {matches Q7} 710 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=41 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 320 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {0.72 of vcc at 25 ua} 570 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 790 0 0 {name=M36 l=2u w=0.7u ng=1 m=41 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 460 0 1 {name=l33 sig_type=std_logic lab=gnd}
T {lower leg of divider} 450 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 460 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {bias wire} 510 425 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 440 400 0 0 {name=l35 sig_type=std_logic lab=cascode_bias}
N 360 400 440 400 {lab=cascode_bias}
N 440 400 500 400 {lab=cascode_bias}
N 500 400 560 400 {lab=cascode_bias}
N 560 400 660 400 {lab=cascode_bias}
N 560 380 560 400 {lab=cascode_bias}

C {sg13g2_pr/sg13_lv_nmos.sym} 820 680 0 1 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 680 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 680 0 1 {name=l41 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 50 700 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 790 0 0 {name=M7 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 790 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 790 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 120 820 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {41 units centre the trim on a 45% clock} 50 810 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 890 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 680 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 680 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 970 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 790 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 790 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 280 820 0 1 {name=l49 sig_type=std_logic lab=gnd}
T {two units keep Q8 on at code 63} 290 835 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 120 730 0 0 {name=l50 sig_type=std_logic lab=fixed_n}
C {devices/lab_wire.sym} 280 730 0 0 {name=l51 sig_type=std_logic lab=fixed_p}
C {devices/lab_wire.sym} 320 560 0 0 {name=l52 sig_type=std_logic lab=steer_n}
C {devices/lab_wire.sym} 700 580 0 0 {name=l53 sig_type=std_logic lab=steer_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 680 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 620 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {trim bus across block} 3330 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 680 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3240 640 0 1 {name=l55 sig_type=std_logic lab=gnd}
T {trim bus across block} 3250 655 0 0 0.2 0.2 {}
N 320 430 320 560 {lab=steer_n}
N 120 650 120 560 {lab=steer_n}
N 120 560 320 560 {lab=steer_n}
N 320 560 640 560 {lab=steer_n}
N 640 560 1080 560 {lab=steer_n}
N 1080 560 1520 560 {lab=steer_n}
N 1520 560 1960 560 {lab=steer_n}
N 1960 560 2400 560 {lab=steer_n}
N 2400 560 2840 560 {lab=steer_n}
N 2840 560 3320 560 {lab=steer_n}
N 700 430 700 580 {lab=steer_p}
N 280 650 280 580 {lab=steer_p}
N 280 580 700 580 {lab=steer_p}
N 700 580 800 580 {lab=steer_p}
N 800 580 1240 580 {lab=steer_p}
N 1240 580 1680 580 {lab=steer_p}
N 1680 580 2120 580 {lab=steer_p}
N 2120 580 2560 580 {lab=steer_p}
N 2560 580 3000 580 {lab=steer_p}
N 3000 580 3240 580 {lab=steer_p}
N 120 710 120 730 {lab=fixed_n}
N 120 730 120 760 {lab=fixed_n}
N 280 710 280 730 {lab=fixed_p}
N 280 730 280 760 {lab=fixed_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 1140 790 0 0 {name=M12 l=2u w=0.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 680 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {one switch per unit} 650 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 890 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 680 0 0 {name=l61 sig_type=std_logic lab=gnd}
T {same density as unit cells} 940 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 970 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 790 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 790 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 720 820 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {one unit of 2.7 ua} 670 805 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 680 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 910 860 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 910 890 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {minimum inverter} 860 860 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 680 0 1 {name=M16 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 910 1000 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 910 970 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {minimum inverter} 860 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l69 sig_type=std_logic lab=duty0}
C {devices/lab_wire.sym} 720 730 0 0 {name=l70 sig_type=std_logic lab=cell0}
C {devices/lab_wire.sym} 950 930 0 0 {name=l71 sig_type=std_logic lab=duty0_b}
N 560 680 600 680 {lab=duty0}
N 560 680 560 930 {lab=duty0}
N 560 930 870 930 {lab=duty0}
N 560 930 560 1010 {lab=duty0}
N 870 890 870 930 {lab=duty0}
N 870 930 870 970 {lab=duty0}
N 910 920 910 930 {lab=duty0_b}
N 910 930 910 940 {lab=duty0_b}
N 910 930 950 930 {lab=duty0_b}
N 950 930 950 680 {lab=duty0_b}
N 950 680 840 680 {lab=duty0_b}
N 640 710 640 730 {lab=cell0}
N 800 710 800 730 {lab=cell0}
N 640 730 720 730 {lab=cell0}
N 720 730 800 730 {lab=cell0}
N 720 730 720 760 {lab=cell0}
N 640 650 640 560 {lab=steer_n}
N 800 650 800 580 {lab=steer_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 1580 790 0 0 {name=M17 l=2u w=0.7u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 680 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {one switch per unit} 1090 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1770 890 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l73 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1380 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1770 970 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 790 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1160 790 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1160 820 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {2 units of 2.7 ua} 1110 805 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 680 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1350 860 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 890 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {minimum inverter} 1300 860 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 680 0 1 {name=M21 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1350 1000 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1350 970 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {minimum inverter} 1300 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l81 sig_type=std_logic lab=duty1}
C {devices/lab_wire.sym} 1160 730 0 0 {name=l82 sig_type=std_logic lab=cell1}
C {devices/lab_wire.sym} 1390 930 0 0 {name=l83 sig_type=std_logic lab=duty1_b}
N 1000 680 1040 680 {lab=duty1}
N 1000 680 1000 930 {lab=duty1}
N 1000 930 1310 930 {lab=duty1}
N 1000 930 1000 1010 {lab=duty1}
N 1310 890 1310 930 {lab=duty1}
N 1310 930 1310 970 {lab=duty1}
N 1350 920 1350 930 {lab=duty1_b}
N 1350 930 1350 940 {lab=duty1_b}
N 1350 930 1390 930 {lab=duty1_b}
N 1390 930 1390 680 {lab=duty1_b}
N 1390 680 1280 680 {lab=duty1_b}
N 1080 710 1080 730 {lab=cell1}
N 1240 710 1240 730 {lab=cell1}
N 1080 730 1160 730 {lab=cell1}
N 1160 730 1240 730 {lab=cell1}
N 1160 730 1160 760 {lab=cell1}
N 1080 650 1080 560 {lab=steer_n}
N 1240 650 1240 580 {lab=steer_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 2020 790 0 0 {name=M22 l=2u w=0.7u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {one switch per unit} 1530 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 890 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l85 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1820 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 970 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 790 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1600 790 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1600 820 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {4 units of 2.7 ua} 1550 805 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 680 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1790 860 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1790 890 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {minimum inverter} 1740 860 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 680 0 1 {name=M26 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1790 1000 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1790 970 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {minimum inverter} 1740 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 1010 0 0 {name=l93 sig_type=std_logic lab=duty2}
C {devices/lab_wire.sym} 1600 730 0 0 {name=l94 sig_type=std_logic lab=cell2}
C {devices/lab_wire.sym} 1830 930 0 0 {name=l95 sig_type=std_logic lab=duty2_b}
N 1440 680 1480 680 {lab=duty2}
N 1440 680 1440 930 {lab=duty2}
N 1440 930 1750 930 {lab=duty2}
N 1440 930 1440 1010 {lab=duty2}
N 1750 890 1750 930 {lab=duty2}
N 1750 930 1750 970 {lab=duty2}
N 1790 920 1790 930 {lab=duty2_b}
N 1790 930 1790 940 {lab=duty2_b}
N 1790 930 1830 930 {lab=duty2_b}
N 1830 930 1830 680 {lab=duty2_b}
N 1830 680 1720 680 {lab=duty2_b}
N 1520 710 1520 730 {lab=cell2}
N 1680 710 1680 730 {lab=cell2}
N 1520 730 1600 730 {lab=cell2}
N 1600 730 1680 730 {lab=cell2}
N 1600 730 1600 760 {lab=cell2}
N 1520 650 1520 560 {lab=steer_n}
N 1680 650 1680 580 {lab=steer_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 2460 790 0 0 {name=M27 l=2u w=0.7u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 680 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {one switch per unit} 1970 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 890 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l97 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2260 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 970 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 790 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2040 790 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2040 820 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {8 units of 2.7 ua} 1990 805 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 680 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2230 860 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2230 890 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {minimum inverter} 2180 860 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 680 0 1 {name=M31 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2230 1000 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2230 970 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {minimum inverter} 2180 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l105 sig_type=std_logic lab=duty3}
C {devices/lab_wire.sym} 2040 730 0 0 {name=l106 sig_type=std_logic lab=cell3}
C {devices/lab_wire.sym} 2270 930 0 0 {name=l107 sig_type=std_logic lab=duty3_b}
N 1880 680 1920 680 {lab=duty3}
N 1880 680 1880 930 {lab=duty3}
N 1880 930 2190 930 {lab=duty3}
N 1880 930 1880 1010 {lab=duty3}
N 2190 890 2190 930 {lab=duty3}
N 2190 930 2190 970 {lab=duty3}
N 2230 920 2230 930 {lab=duty3_b}
N 2230 930 2230 940 {lab=duty3_b}
N 2230 930 2270 930 {lab=duty3_b}
N 2270 930 2270 680 {lab=duty3_b}
N 2270 680 2160 680 {lab=duty3_b}
N 1960 710 1960 730 {lab=cell3}
N 2120 710 2120 730 {lab=cell3}
N 1960 730 2040 730 {lab=cell3}
N 2040 730 2120 730 {lab=cell3}
N 2040 730 2040 760 {lab=cell3}
N 1960 650 1960 560 {lab=steer_n}
N 2120 650 2120 580 {lab=steer_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 2900 790 0 0 {name=M32 l=2u w=0.7u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 680 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {one switch per unit} 2410 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3090 890 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 680 0 0 {name=l109 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2700 750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 970 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2440 790 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2480 790 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2480 820 0 1 {name=l112 sig_type=std_logic lab=gnd}
T {16 units of 2.7 ua} 2430 805 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2670 860 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 890 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {minimum inverter} 2620 860 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2670 1000 0 1 {name=l115 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2670 970 0 1 {name=l116 sig_type=std_logic lab=gnd}
T {minimum inverter} 2620 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1010 0 0 {name=l117 sig_type=std_logic lab=duty4}
C {devices/lab_wire.sym} 2480 730 0 0 {name=l118 sig_type=std_logic lab=cell4}
C {devices/lab_wire.sym} 2710 930 0 0 {name=l119 sig_type=std_logic lab=duty4_b}
N 2320 680 2360 680 {lab=duty4}
N 2320 680 2320 930 {lab=duty4}
N 2320 930 2630 930 {lab=duty4}
N 2320 930 2320 1010 {lab=duty4}
N 2630 890 2630 930 {lab=duty4}
N 2630 930 2630 970 {lab=duty4}
N 2670 920 2670 930 {lab=duty4_b}
N 2670 930 2670 940 {lab=duty4_b}
N 2670 930 2710 930 {lab=duty4_b}
N 2710 930 2710 680 {lab=duty4_b}
N 2710 680 2600 680 {lab=duty4_b}
N 2400 710 2400 730 {lab=cell4}
N 2560 710 2560 730 {lab=cell4}
N 2400 730 2480 730 {lab=cell4}
N 2480 730 2560 730 {lab=cell4}
N 2480 730 2480 760 {lab=cell4}
N 2400 650 2400 560 {lab=steer_n}
N 2560 650 2560 580 {lab=steer_p}

C {sg13g2_pr/cap_cpara.sym} 1320 30 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2840 680 0 1 {name=l120 sig_type=std_logic lab=gnd}
T {one switch per unit} 2850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 30 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 680 0 0 {name=l121 sig_type=std_logic lab=gnd}
T {same density as unit cells} 3140 750 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 590 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2880 790 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2920 790 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2920 820 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {32 units of 2.7 ua} 2870 805 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3240 610 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 3110 860 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3110 890 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {minimum inverter} 3060 860 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 430 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3110 1000 0 1 {name=l127 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3110 970 0 1 {name=l128 sig_type=std_logic lab=gnd}
T {minimum inverter} 3060 980 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 1010 0 0 {name=l129 sig_type=std_logic lab=duty5}
C {devices/lab_wire.sym} 2920 730 0 0 {name=l130 sig_type=std_logic lab=cell5}
C {devices/lab_wire.sym} 3150 930 0 0 {name=l131 sig_type=std_logic lab=duty5_b}
N 2760 680 2800 680 {lab=duty5}
N 2760 680 2760 930 {lab=duty5}
N 2760 930 3070 930 {lab=duty5}
N 2760 930 2760 1010 {lab=duty5}
N 3070 890 3070 930 {lab=duty5}
N 3070 930 3070 970 {lab=duty5}
N 3110 920 3110 930 {lab=duty5_b}
N 3110 930 3110 940 {lab=duty5_b}
N 3110 930 3150 930 {lab=duty5_b}
N 3150 930 3150 680 {lab=duty5_b}
N 3150 680 3040 680 {lab=duty5_b}
N 2840 710 2840 730 {lab=cell5}
N 3000 710 3000 730 {lab=cell5}
N 2840 730 2920 730 {lab=cell5}
N 2920 730 3000 730 {lab=cell5}
N 2920 730 2920 760 {lab=cell5}
N 2840 650 2840 560 {lab=steer_n}
N 3000 650 3000 580 {lab=steer_p}
