v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first pair, 4 ma} 160 -340 0 0 0.3 0.3 {}
T {second pair, 4 ma} 560 -340 0 0 0.3 0.3 {}
T {output followers, 2 x 6 ma} 960 -340 0 0 0.3 0.3 {}
T {offset trim on the inputs, 5 bits, sign and magnitude} 0 340 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 0 50 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1300 190 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1300 50 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -200 800 0 0 {name=pla0 lab=la0}
C {devices/ipin.sym} -200 840 0 0 {name=pla1 lab=la1}
C {devices/ipin.sym} -200 880 0 0 {name=pla2 lab=la2}
C {devices/ipin.sym} -200 920 0 0 {name=pla3 lab=la3}
C {devices/ipin.sym} -200 760 0 0 {name=pla4 lab=la4}
C {devices/iopin.sym} -200 980 0 1 {name=pvdd lab=vdd}
C {devices/ipin.sym} 0 190 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} 0 -260 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} 0 250 0 1 {name=p7 lab=gnd}

C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=4e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.14 v shift, holds the second pair's vbc near 0.45 v under r4's shift} 285 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R2 w=4e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4 ma at 75 r gives 0.3 v} 210 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {matches r1} 410 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 200 0 0 1 {name=p15 lab=gnd}
T {2 ma per emitter at full switch} 150 -45 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R3 w=2e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 0 0 1 {name=p19 lab=gnd}
T {matches q1} 410 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 190 0 0 {name=M1 l=0.5u w=5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 10 0 1 {name=p63 lab=gnd}
T {local wire} 270 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=R4 w=20e-6 l=2.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 60 0 1 {name=p61 lab=gnd}
T {local wire} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R5 w=4e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.6 v keeps tail drain below 1.2 v} 310 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R6 w=4e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 190 0 1 {name=p25 lab=gnd}
T {80 fingers of 50 ua} 310 200 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
T {0.19 v shift sets output level, output pair's tail near 0.37 v at ss_cold} 715 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
T {4 ma at 100 r gives 0.4 v} 610 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R7 w=2e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches r5} 810 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 190 0 0 {name=M2 l=0.5u w=5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=p35 lab=gnd}
T {2 ma per emitter at full switch} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=R8 w=10e-6 l=0.55e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 0 0 1 {name=p39 lab=gnd}
T {matches q3} 810 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 920 60 0 1 {name=p65 lab=gnd}
T {local wire} 860 75 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1120 60 0 1 {name=p67 lab=gnd}
T {local wire} 1070 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R9 w=3e-6 l=2.53e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {hides tail drain capacitance from emitters} 710 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R10 w=3e-6 l=2.53e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 190 0 0 {name=p43 lab=nbias}
C {devices/lab_pin.sym} 700 190 0 1 {name=p45 lab=gnd}
C {devices/lab_pin.sym} 700 220 0 1 {name=p44 lab=gnd}
T {80 fingers of 50 ua} 710 235 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 520 30 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {0.2 v off the follower vce} 1110 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 -20 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 0 0 1 {name=p51 lab=gnd}
T {6 ma below the knee of nx 3, so that the pull-down discharges the pair's bases nearly as fast as the follower charges them} 940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 30 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 0 0 1 {name=p55 lab=gnd}
T {matches q5} 1210 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 30 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=p57 lab=gnd}
T {6 ma from 1.45 v} 930 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 220 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 130 0 1 {name=p59 lab=gnd}
T {matches r9} 1210 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 80 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 1 {name=p69 lab=gnd}
T {local wire} 1110 205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 480 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {devices/lab_pin.sym} 1260 110 0 1 {name=p71 lab=gnd}
T {local wire} 1270 65 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 200 -140 0 0 {name=l1 sig_type=std_logic lab=load1}
C {devices/lab_wire.sym} 260 -50 0 0 {name=l2 sig_type=std_logic lab=mid_n}
C {devices/lab_wire.sym} 520 -60 0 0 {name=l3 sig_type=std_logic lab=mid_p}
C {devices/lab_wire.sym} 400 70 0 0 {name=l4 sig_type=std_logic lab=emit1}
C {devices/lab_wire.sym} 300 160 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {devices/lab_wire.sym} 800 -140 0 0 {name=l6 sig_type=std_logic lab=load2}
C {devices/lab_wire.sym} 1120 -60 0 0 {name=l7 sig_type=std_logic lab=stage_n}
C {devices/lab_wire.sym} 920 -50 0 0 {name=l8 sig_type=std_logic lab=stage_p}
C {devices/lab_wire.sym} 800 70 0 0 {name=l9 sig_type=std_logic lab=emit2}
C {devices/lab_wire.sym} 700 160 0 1 {name=l10 sig_type=std_logic lab=tail2}
C {devices/lab_wire.sym} 1200 -140 0 0 {name=l11 sig_type=std_logic lab=follow}
N 0 -260 300 -260 {lab=vcc}
N 300 -260 700 -260 {lab=vcc}
N 700 -260 1100 -260 {lab=vcc}
N 300 -260 300 -230 {lab=vcc}
N 700 -260 700 -230 {lab=vcc}
N 1100 -260 1100 -230 {lab=vcc}
N 300 -170 300 -140 {lab=load1}
N 200 -140 300 -140 {lab=load1}
N 300 -140 400 -140 {lab=load1}
N 200 -140 200 -130 {lab=load1}
N 400 -140 400 -130 {lab=load1}
N 200 -70 200 -50 {lab=mid_n}
N 200 -50 200 -30 {lab=mid_n}
N 200 -50 260 -50 {lab=mid_n}
N 260 -50 720 -50 {lab=mid_n}
N 720 -50 720 0 {lab=mid_n}
N 720 0 760 0 {lab=mid_n}
N 400 -70 400 -60 {lab=mid_p}
N 400 -60 400 -30 {lab=mid_p}
N 400 -60 520 -60 {lab=mid_p}
N 520 -60 520 0 {lab=mid_p}
N 520 0 560 0 {lab=mid_p}
N 0 0 160 0 {lab=in_p}
N 0 50 340 50 {lab=in_n}
N 340 50 340 0 {lab=in_n}
N 340 0 360 0 {lab=in_n}
N 200 30 200 70 {lab=emit1}
N 400 30 400 70 {lab=emit1}
N 200 70 300 70 {lab=emit1}
N 300 70 400 70 {lab=emit1}
N 300 130 300 160 {lab=tail1}
N 0 190 260 190 {lab=nbias}
N 300 220 300 250 {lab=gnd}
N 0 250 300 250 {lab=gnd}
N 700 -170 700 -140 {lab=load2}
N 600 -140 700 -140 {lab=load2}
N 700 -140 800 -140 {lab=load2}
N 600 -140 600 -130 {lab=load2}
N 800 -140 800 -130 {lab=load2}
N 600 -70 600 -60 {lab=stage_n}
N 600 -60 600 -30 {lab=stage_n}
N 600 -60 1120 -60 {lab=stage_n}
N 1120 -60 1120 0 {lab=stage_n}
N 1120 0 1160 0 {lab=stage_n}
N 800 -70 800 -50 {lab=stage_p}
N 800 -50 800 -30 {lab=stage_p}
N 800 -50 920 -50 {lab=stage_p}
N 920 -50 920 0 {lab=stage_p}
N 920 0 960 0 {lab=stage_p}
N 600 30 600 70 {lab=emit2}
N 800 30 800 70 {lab=emit2}
N 600 70 700 70 {lab=emit2}
N 700 70 800 70 {lab=emit2}
N 700 130 700 160 {lab=tail2}
N 1100 -170 1100 -140 {lab=follow}
N 1000 -140 1100 -140 {lab=follow}
N 1100 -140 1200 -140 {lab=follow}
N 1000 -140 1000 -30 {lab=follow}
N 1200 -140 1200 -30 {lab=follow}
N 1000 30 1000 50 {lab=out_p}
N 1000 50 1000 70 {lab=out_p}
N 1000 50 1060 50 {lab=out_p}
N 1060 50 1060 190 {lab=out_p}
N 1060 190 1100 190 {lab=out_p}
N 1100 190 1300 190 {lab=out_p}
N 1200 30 1200 50 {lab=out_n}
N 1200 50 1200 70 {lab=out_n}
N 1200 50 1260 50 {lab=out_n}
N 1260 50 1300 50 {lab=out_n}

C {sg13g2_pr/npn13G2v.sym} 1300 480 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {devices/lab_pin.sym} 0 410 0 1 {name=lt9 sig_type=std_logic lab=vcc}
T {0.72 of vcc at 25 ua} -15 425 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R11 w=0.5e-6 l=9.36e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 560 0 1 {name=lt12 sig_type=std_logic lab=gnd}
T {lower leg of divider} -15 515 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 530 0 0 {name=R12 w=0.5e-6 l=24.24e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 540 0 1 {name=lt118 sig_type=std_logic lab=gnd}
T {bias wire} 90 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=lt1 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 320 480 0 1 {name=lt4 sig_type=std_logic lab=gnd}
T {pulls in_n, nx 2 keeps 0.9 ma clear of quasi-saturation, vce to 1.5 v} 330 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1090 0 0 {name=M4 l=0.5u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=lt5 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1320 480 0 1 {name=lt8 sig_type=std_logic lab=gnd}
T {matches q7} 1330 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=lt114 sig_type=std_logic lab=gnd}
T {trim bus} 390 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 980 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 0 {name=lt106 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 630 0 1 {name=lt108 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 660 0 1 {name=lt107 sig_type=std_logic lab=gnd}
T {10 ua keeps q7 on at code 8} 510 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1090 0 0 {name=M7 l=0.5u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=lt120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 630 0 1 {name=lt122 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 680 660 0 1 {name=lt121 sig_type=std_logic lab=gnd}
T {eight units always on against the four below, centre the trim on the pad's width} 690 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1190 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 630 0 1 {name=lt116 sig_type=std_logic lab=gnd}
T {trim bus} 1390 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1270 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=lt110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1500 630 0 1 {name=lt112 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1500 660 0 1 {name=lt111 sig_type=std_logic lab=gnd}
T {matches m26} 1510 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 980 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 630 0 0 {name=lt124 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1680 630 0 1 {name=lt126 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1680 660 0 1 {name=lt125 sig_type=std_logic lab=gnd}
T {four units always on, keep the inputs' common mode at the trained point of eight alone} 1690 670 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 980 0 1 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=lt97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 720 0 1 {name=lt100 sig_type=std_logic lab=vdd}
T {minimum inverter} 70 695 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1090 0 0 {name=M31 l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=lt103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 120 800 0 1 {name=lt104 sig_type=std_logic lab=gnd}
T {minimum inverter} 70 815 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 40 760 0 0 {name=lt102 sig_type=std_logic lab=la4}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 1190 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 790 0 0 {name=lt82 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 320 790 0 1 {name=lt84 sig_type=std_logic lab=gnd}
T {sign switch, up to 7 units} 330 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 1270 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 760 0 1 {name=lt85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 790 0 1 {name=lt88 sig_type=std_logic lab=gnd}
T {dumps node a below code 8} 530 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 980 0 0 {name=M10 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 790 0 1 {name=lt92 sig_type=std_logic lab=gnd}
T {sign switch, up to 8 units} 1330 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 980 0 1 {name=M11 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 760 0 1 {name=lt93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 790 0 0 {name=lt94 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 1520 790 0 1 {name=lt96 sig_type=std_logic lab=gnd}
T {dumps node b from code 8} 1530 825 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1090 0 0 {name=M12 l=0.5u w=11u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 980 0 1 {name=lt14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 980 0 0 {name=lt16 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 1190 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1090 0 0 {name=lt18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 180 1090 0 1 {name=lt20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 180 1120 0 1 {name=lt19 sig_type=std_logic lab=gnd}
T {11 um gives 110 ua, about 1.5 ps a code at tt} 190 1135 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 180 1030 0 1 {name=l12 sig_type=std_logic lab=fixed}

C {sg13g2_pr/sg13_lv_nmos.sym} 1690 1270 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 980 0 1 {name=lth4 sig_type=std_logic lab=gnd}
T {one switch per unit} 570 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 980 0 0 {name=M15 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 980 0 0 {name=lth10 sig_type=std_logic lab=gnd}
T {same density as unit cells} 860 1050 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 980 0 1 {name=M16 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 1090 0 0 {name=lth14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 1090 0 1 {name=lth16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 640 1120 0 1 {name=lth15 sig_type=std_logic lab=gnd}
T {half unit, 0.43 of a unit from the per-finger width effect, which keeps the code monotonic} 500 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1090 0 0 {name=M17 l=0.5u w=11u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 1160 0 1 {name=lth19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 1190 0 1 {name=lth22 sig_type=std_logic lab=vdd}
T {minimum inverter} 780 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 1190 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 1300 0 1 {name=lth27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 830 1270 0 1 {name=lth28 sig_type=std_logic lab=gnd}
T {minimum inverter} 780 1280 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 480 1230 0 0 {name=lth2 sig_type=std_logic lab=la0}
C {devices/lab_wire.sym} 640 1030 0 0 {name=l13 sig_type=std_logic lab=cell_half}
C {devices/lab_wire.sym} 870 1230 0 0 {name=l14 sig_type=std_logic lab=la0_b}

C {sg13g2_pr/sg13_lv_nmos.sym} 2130 1270 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 980 0 1 {name=lt24 sig_type=std_logic lab=gnd}
T {one switch per unit} 1010 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 790 0 0 {name=M20 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 980 0 0 {name=lt28 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1300 1050 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 790 0 0 {name=M21 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=lt30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1080 1090 0 1 {name=lt32 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=lt31 sig_type=std_logic lab=gnd}
T {1 unit of 110 ua} 1030 1105 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 790 0 0 {name=M22 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1160 0 1 {name=lt33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 1190 0 1 {name=lt36 sig_type=std_logic lab=vdd}
T {minimum inverter} 1220 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 790 0 0 {name=M25 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1300 0 1 {name=lt39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1270 1270 0 1 {name=lt40 sig_type=std_logic lab=gnd}
T {minimum inverter} 1220 1280 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1230 0 0 {name=lt22 sig_type=std_logic lab=la1}
C {devices/lab_wire.sym} 1080 1030 0 0 {name=l15 sig_type=std_logic lab=cell0}
C {devices/lab_wire.sym} 1310 1230 0 0 {name=l16 sig_type=std_logic lab=la1_b}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 980 0 1 {name=lt44 sig_type=std_logic lab=gnd}
T {one switch per unit} 1450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 980 0 0 {name=lt48 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1740 1050 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 630 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1090 0 0 {name=lt50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=lt52 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=lt51 sig_type=std_logic lab=gnd}
T {2 units of 110 ua} 1470 1105 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 630 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1710 1160 0 1 {name=lt53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1710 1190 0 1 {name=lt56 sig_type=std_logic lab=vdd}
T {minimum inverter} 1660 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 600 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1710 1300 0 1 {name=lt59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1710 1270 0 1 {name=lt60 sig_type=std_logic lab=gnd}
T {minimum inverter} 1660 1280 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=lt42 sig_type=std_logic lab=la2}
C {devices/lab_wire.sym} 1520 1030 0 0 {name=l17 sig_type=std_logic lab=cell1}
C {devices/lab_wire.sym} 1750 1230 0 0 {name=l18 sig_type=std_logic lab=la2_b}

C {sg13g2_pr/cap_cpara.sym} 1380 600 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1880 980 0 1 {name=lt64 sig_type=std_logic lab=gnd}
T {one switch per unit} 1890 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 510 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2040 980 0 0 {name=lt68 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2180 1050 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 630 0 0 {name=M28 l=0.5u w=11u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1090 0 0 {name=lt70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1960 1090 0 1 {name=lt72 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1960 1120 0 1 {name=lt71 sig_type=std_logic lab=gnd}
T {4 units of 110 ua} 1910 1105 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 630 0 0 {name=M34 l=0.5u w=11u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2150 1160 0 1 {name=lt73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2150 1190 0 1 {name=lt76 sig_type=std_logic lab=vdd}
T {minimum inverter} 2100 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R13 w=20e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2150 1300 0 1 {name=lt79 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2150 1270 0 1 {name=lt80 sig_type=std_logic lab=gnd}
T {minimum inverter} 2100 1280 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=lt62 sig_type=std_logic lab=la3}
C {devices/lab_wire.sym} 1960 1030 0 0 {name=l19 sig_type=std_logic lab=cell2}
C {devices/lab_wire.sym} 2190 1230 0 0 {name=l20 sig_type=std_logic lab=la3_b}

C {devices/lab_wire.sym} 240 420 0 0 {name=l21 sig_type=std_logic lab=trim_bias}
C {devices/lab_wire.sym} 320 570 0 1 {name=l22 sig_type=std_logic lab=steer_n}
C {devices/lab_wire.sym} 1320 570 0 1 {name=l23 sig_type=std_logic lab=steer_p}
C {devices/lab_wire.sym} 200 710 0 0 {name=l24 sig_type=std_logic lab=la4_b}
C {devices/lab_wire.sym} 320 880 0 0 {name=l25 sig_type=std_logic lab=node_a}
C {devices/lab_wire.sym} 180 900 0 1 {name=l26 sig_type=std_logic lab=node_b}
N 0 470 0 480 {lab=trim_bias}
N 0 480 0 500 {lab=trim_bias}
N 0 480 80 480 {lab=trim_bias}
N 80 480 240 480 {lab=trim_bias}
N 240 480 280 480 {lab=trim_bias}
N 240 480 240 420 {lab=trim_bias}
N 240 420 1240 420 {lab=trim_bias}
N 1240 420 1240 480 {lab=trim_bias}
N 1240 480 1280 480 {lab=trim_bias}
N 320 510 320 570 {lab=steer_n}
N 320 570 320 760 {lab=steer_n}
N 320 570 380 570 {lab=steer_n}
N 380 570 500 570 {lab=steer_n}
N 500 570 680 570 {lab=steer_n}
N 500 570 500 600 {lab=steer_n}
N 680 570 680 600 {lab=steer_n}
N 1320 510 1320 570 {lab=steer_p}
N 1320 570 1320 760 {lab=steer_p}
N 1320 570 1380 570 {lab=steer_p}
N 1380 570 1500 570 {lab=steer_p}
N 1500 570 1680 570 {lab=steer_p}
N 1500 570 1500 600 {lab=steer_p}
N 1680 570 1680 600 {lab=steer_p}
N 80 720 80 760 {lab=la4}
N 80 760 80 800 {lab=la4}
N 40 760 80 760 {lab=la4}
N 120 750 120 760 {lab=la4_b}
N 120 760 120 770 {lab=la4_b}
N 120 760 200 760 {lab=la4_b}
N 200 760 200 710 {lab=la4_b}
N 200 710 460 710 {lab=la4_b}
N 460 710 460 790 {lab=la4_b}
N 460 790 480 790 {lab=la4_b}
N 460 710 1260 710 {lab=la4_b}
N 1260 710 1260 790 {lab=la4_b}
N 1260 790 1280 790 {lab=la4_b}
N 320 820 320 880 {lab=node_a}
N 520 820 520 880 {lab=node_a}
N 320 880 520 880 {lab=node_a}
N 520 880 560 880 {lab=node_a}
N 560 880 1000 880 {lab=node_a}
N 1000 880 1440 880 {lab=node_a}
N 1440 880 1880 880 {lab=node_a}
N 560 950 560 880 {lab=node_a}
N 1000 950 1000 880 {lab=node_a}
N 1440 950 1440 880 {lab=node_a}
N 1880 950 1880 880 {lab=node_a}
N 1320 820 1320 900 {lab=node_b}
N 1520 820 1520 900 {lab=node_b}
N 180 950 180 900 {lab=node_b}
N 720 950 720 900 {lab=node_b}
N 1160 950 1160 900 {lab=node_b}
N 1600 950 1600 900 {lab=node_b}
N 2040 950 2040 900 {lab=node_b}
N 180 900 720 900 {lab=node_b}
N 720 900 1160 900 {lab=node_b}
N 1160 900 1320 900 {lab=node_b}
N 1320 900 1520 900 {lab=node_b}
N 1520 900 1600 900 {lab=node_b}
N 1600 900 2040 900 {lab=node_b}
N 180 1010 180 1030 {lab=fixed}
N 180 1030 180 1060 {lab=fixed}
N 480 980 520 980 {lab=la0}
N 480 980 480 1230 {lab=la0}
N 480 1230 790 1230 {lab=la0}
N 790 1190 790 1230 {lab=la0}
N 790 1230 790 1270 {lab=la0}
N 830 1220 830 1230 {lab=la0_b}
N 830 1230 830 1240 {lab=la0_b}
N 830 1230 870 1230 {lab=la0_b}
N 870 1230 870 980 {lab=la0_b}
N 870 980 760 980 {lab=la0_b}
N 560 1010 560 1030 {lab=cell_half}
N 720 1010 720 1030 {lab=cell_half}
N 560 1030 640 1030 {lab=cell_half}
N 640 1030 720 1030 {lab=cell_half}
N 640 1030 640 1060 {lab=cell_half}
N 920 980 960 980 {lab=la1}
N 920 980 920 1230 {lab=la1}
N 920 1230 1230 1230 {lab=la1}
N 1230 1190 1230 1230 {lab=la1}
N 1230 1230 1230 1270 {lab=la1}
N 1270 1220 1270 1230 {lab=la1_b}
N 1270 1230 1270 1240 {lab=la1_b}
N 1270 1230 1310 1230 {lab=la1_b}
N 1310 1230 1310 980 {lab=la1_b}
N 1310 980 1200 980 {lab=la1_b}
N 1000 1010 1000 1030 {lab=cell0}
N 1160 1010 1160 1030 {lab=cell0}
N 1000 1030 1080 1030 {lab=cell0}
N 1080 1030 1160 1030 {lab=cell0}
N 1080 1030 1080 1060 {lab=cell0}
N 1360 980 1400 980 {lab=la2}
N 1360 980 1360 1230 {lab=la2}
N 1360 1230 1670 1230 {lab=la2}
N 1670 1190 1670 1230 {lab=la2}
N 1670 1230 1670 1270 {lab=la2}
N 1710 1220 1710 1230 {lab=la2_b}
N 1710 1230 1710 1240 {lab=la2_b}
N 1710 1230 1750 1230 {lab=la2_b}
N 1750 1230 1750 980 {lab=la2_b}
N 1750 980 1640 980 {lab=la2_b}
N 1440 1010 1440 1030 {lab=cell1}
N 1600 1010 1600 1030 {lab=cell1}
N 1440 1030 1520 1030 {lab=cell1}
N 1520 1030 1600 1030 {lab=cell1}
N 1520 1030 1520 1060 {lab=cell1}
N 1800 980 1840 980 {lab=la3}
N 1800 980 1800 1230 {lab=la3}
N 1800 1230 2110 1230 {lab=la3}
N 2110 1190 2110 1230 {lab=la3}
N 2110 1230 2110 1270 {lab=la3}
N 2150 1220 2150 1230 {lab=la3_b}
N 2150 1230 2150 1240 {lab=la3_b}
N 2150 1230 2190 1230 {lab=la3_b}
N 2190 1230 2190 980 {lab=la3_b}
N 2190 980 2080 980 {lab=la3_b}
N 1880 1010 1880 1030 {lab=cell2}
N 2040 1010 2040 1030 {lab=cell2}
N 1880 1030 1960 1030 {lab=cell2}
N 1960 1030 2040 1030 {lab=cell2}
N 1960 1030 1960 1060 {lab=cell2}
