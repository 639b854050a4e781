v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first pair, 4 ma} 160 -120 0 0 0.3 0.3 {}
T {second pair, 4 ma} 560 -120 0 0 0.3 0.3 {}
T {output followers, 2 x 6 ma} 940 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -120 -40 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -120 0 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -200 100 0 0 {name=pla0 lab=la0}
C {devices/ipin.sym} -200 120 0 0 {name=pla1 lab=la1}
C {devices/ipin.sym} -200 160 0 0 {name=pla2 lab=la2}
C {devices/ipin.sym} -200 200 0 0 {name=pla3 lab=la3}
C {devices/ipin.sym} -200 240 0 0 {name=pla4 lab=la4}
C {devices/iopin.sym} -120 280 0 0 {name=pvdd lab=vdd}
C {devices/ipin.sym} -200 40 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -120 40 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -120 80 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1
w=4e-6
l=0.89e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 70 0 0 {name=p8 lab=load1}
C {devices/lab_pin.sym} 200 130 0 0 {name=p9 lab=mid_n}
T {4 ma at 75 r gives 0.3 v} 210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R2
w=4e-6
l=0.89e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 70 0 0 {name=p10 lab=load1}
C {devices/lab_pin.sym} 400 130 0 0 {name=p11 lab=mid_p}
T {matches r1} 410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 200 170 0 0 {name=p12 lab=mid_n}
C {devices/lab_pin.sym} 160 200 0 0 {name=p13 lab=in_p}
C {devices/lab_pin.sym} 200 230 0 0 {name=p14 lab=emit1}
C {devices/lab_pin.sym} 200 200 0 0 {name=p15 lab=gnd}
T {2 ma per emitter at full switch} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 400 170 0 0 {name=p16 lab=mid_p}
C {devices/lab_pin.sym} 360 200 0 0 {name=p17 lab=in_n}
C {devices/lab_pin.sym} 400 230 0 0 {name=p18 lab=emit1}
C {devices/lab_pin.sym} 400 200 0 0 {name=p19 lab=gnd}
T {matches q1} 410 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R3
w=2e-6
l=0.89e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 270 0 0 {name=p20 lab=emit1}
C {devices/lab_pin.sym} 300 330 0 0 {name=p21 lab=tail1}
T {0.6 v keeps tail drain below 1.2 v} 310 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=M1
l=0.5u
w=5u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 370 0 0 {name=p22 lab=tail1}
C {devices/lab_pin.sym} 260 400 0 0 {name=p23 lab=nbias}
C {devices/lab_pin.sym} 300 430 0 0 {name=p24 lab=gnd}
C {devices/lab_pin.sym} 300 400 0 0 {name=p25 lab=gnd}
T {80 fingers of 50 ua} 310 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R4
w=20e-6
l=2.6e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p26 lab=vcc}
C {devices/lab_pin.sym} 700 30 0 0 {name=p27 lab=load2}
T {0.19 v shift sets output level, output pair's tail near 0.37 v at ss_cold} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R5
w=4e-6
l=1.27e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 70 0 0 {name=p28 lab=load2}
C {devices/lab_pin.sym} 600 130 0 0 {name=p29 lab=stage_n}
T {4 ma at 100 r gives 0.4 v} 610 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R6
w=4e-6
l=1.27e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 70 0 0 {name=p30 lab=load2}
C {devices/lab_pin.sym} 800 130 0 0 {name=p31 lab=stage_p}
T {matches r5} 810 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 600 170 0 0 {name=p32 lab=stage_n}
C {devices/lab_pin.sym} 560 200 0 0 {name=p33 lab=mid_p}
C {devices/lab_pin.sym} 600 230 0 0 {name=p34 lab=emit2}
C {devices/lab_pin.sym} 600 200 0 0 {name=p35 lab=gnd}
T {2 ma per emitter at full switch} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 800 170 0 0 {name=p36 lab=stage_p}
C {devices/lab_pin.sym} 760 200 0 0 {name=p37 lab=mid_n}
C {devices/lab_pin.sym} 800 230 0 0 {name=p38 lab=emit2}
C {devices/lab_pin.sym} 800 200 0 0 {name=p39 lab=gnd}
T {matches q3} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R7
w=2e-6
l=0.89e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 270 0 0 {name=p40 lab=emit2}
C {devices/lab_pin.sym} 700 330 0 0 {name=p41 lab=tail2}
T {hides tail drain capacitance from emitters} 710 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=M2
l=0.5u
w=5u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 370 0 0 {name=p42 lab=tail2}
C {devices/lab_pin.sym} 660 400 0 0 {name=p43 lab=nbias}
C {devices/lab_pin.sym} 700 430 0 0 {name=p44 lab=gnd}
C {devices/lab_pin.sym} 700 400 0 0 {name=p45 lab=gnd}
T {80 fingers of 50 ua} 710 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R8
w=10e-6
l=0.55e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p46 lab=vcc}
C {devices/lab_pin.sym} 1100 30 0 0 {name=p47 lab=follow}
T {0.2 v off the follower vce} 1110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 150 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=3
}
C {devices/lab_pin.sym} 1000 120 0 0 {name=p48 lab=follow}
C {devices/lab_pin.sym} 960 150 0 0 {name=p49 lab=stage_p}
C {devices/lab_pin.sym} 1000 180 0 0 {name=p50 lab=out_p}
C {devices/lab_pin.sym} 1000 150 0 0 {name=p51 lab=gnd}
T {6 ma below the knee of nx 3, so that the pull-down discharges the pair's bases nearly as fast as the follower charges them} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 150 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=3
}
C {devices/lab_pin.sym} 1200 120 0 0 {name=p52 lab=follow}
C {devices/lab_pin.sym} 1160 150 0 0 {name=p53 lab=stage_n}
C {devices/lab_pin.sym} 1200 180 0 0 {name=p54 lab=out_n}
C {devices/lab_pin.sym} 1200 150 0 0 {name=p55 lab=gnd}
T {matches q5} 1210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R9
w=3e-6
l=2.53e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p56 lab=out_p}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p57 lab=gnd}
T {6 ma from 1.45 v} 1010 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R10
w=3e-6
l=2.53e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 270 0 0 {name=p58 lab=out_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=p59 lab=gnd}
T {matches r9} 1210 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=p60 lab=mid_p}
C {devices/lab_pin.sym} 200 630 0 0 {name=p61 lab=gnd}
T {local wire} 210 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=p62 lab=mid_n}
C {devices/lab_pin.sym} 300 630 0 0 {name=p63 lab=gnd}
T {local wire} 310 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=p64 lab=stage_p}
C {devices/lab_pin.sym} 600 630 0 0 {name=p65 lab=gnd}
T {local wire} 610 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=p66 lab=stage_n}
C {devices/lab_pin.sym} 700 630 0 0 {name=p67 lab=gnd}
T {local wire} 710 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=p68 lab=out_p}
C {devices/lab_pin.sym} 1000 630 0 0 {name=p69 lab=gnd}
T {local wire} 1010 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=p70 lab=out_n}
C {devices/lab_pin.sym} 1100 630 0 0 {name=p71 lab=gnd}
T {local wire} 1110 590 0 0 0.2 0.2 {}
T {offset trim on the inputs, 5 bits, sign and magnitude} 160 760 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v.sym} 200 900 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {devices/lab_pin.sym} 220 870 0 1 {name=lt1 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 180 900 0 0 {name=lt2 sig_type=std_logic lab=trim_bias}
C {devices/lab_pin.sym} 220 930 0 1 {name=lt3 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 220 900 0 1 {name=lt4 sig_type=std_logic lab=gnd}
T {pulls in_n, nx 2 keeps 0.9 ma clear of quasi-saturation, vce to 1.5 v} 160 948 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 400 900 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {devices/lab_pin.sym} 420 870 0 1 {name=lt5 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 380 900 0 0 {name=lt6 sig_type=std_logic lab=trim_bias}
C {devices/lab_pin.sym} 420 930 0 1 {name=lt7 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 420 900 0 1 {name=lt8 sig_type=std_logic lab=gnd}
T {matches q7} 360 948 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 860 0 0 {name=R11 w=0.5e-6 l=9.36e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 830 0 0 {name=lt9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 890 0 0 {name=lt10 sig_type=std_logic lab=trim_bias}
T {0.72 of vcc at 25 ua} 560 908 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 980 0 0 {name=R12 w=0.5e-6 l=24.24e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 950 0 0 {name=lt11 sig_type=std_logic lab=trim_bias}
C {devices/lab_pin.sym} 600 1010 0 0 {name=lt12 sig_type=std_logic lab=gnd}
T {lower leg of divider} 560 1028 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lt13 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lt14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lt15 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lt16 sig_type=std_logic lab=gnd}
T {always on, matches bit switches} 760 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M4 l=0.5u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1330 0 1 {name=lt17 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 780 1360 0 0 {name=lt18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 1390 0 1 {name=lt19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1360 0 1 {name=lt20 sig_type=std_logic lab=gnd}
T {11 um gives 110 ua, about 1.5 ps a code at tt} 760 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=lt21 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 980 1200 0 0 {name=lt22 sig_type=std_logic lab=la1}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=lt23 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=lt24 sig_type=std_logic lab=gnd}
T {one switch per unit} 960 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lt25 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lt26 sig_type=std_logic lab=la1_b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lt27 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lt28 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1160 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1360 0 0 {name=M7 l=0.5u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=lt29 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1080 1360 0 0 {name=lt30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 1390 0 1 {name=lt31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 1360 0 1 {name=lt32 sig_type=std_logic lab=gnd}
T {1 unit of 110 ua} 1060 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=lt33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=lt34 sig_type=std_logic lab=la1}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=lt35 sig_type=std_logic lab=la1_b}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=lt36 sig_type=std_logic lab=vdd}
T {minimum inverter} 1060 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1080 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1050 0 1 {name=lt37 sig_type=std_logic lab=la1_b}
C {devices/lab_pin.sym} 1080 1080 0 0 {name=lt38 sig_type=std_logic lab=la1}
C {devices/lab_pin.sym} 1120 1110 0 1 {name=lt39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 1080 0 1 {name=lt40 sig_type=std_logic lab=gnd}
T {minimum inverter} 1060 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=lth1 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 980 1900 0 0 {name=lth2 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=lth3 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=lth4 sig_type=std_logic lab=gnd}
T {one switch per unit} 960 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=lth7 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=lth8 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=lth9 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=lth10 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1160 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=M31 l=0.5u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=lth13 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 1080 2060 0 0 {name=lth14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 2090 0 1 {name=lth15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 2060 0 1 {name=lth16 sig_type=std_logic lab=gnd}
T {half unit, 0.43 of a unit from the per-finger width effect, which keeps the code monotonic} 1060 2108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=lth19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=lth20 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=lth21 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=lth22 sig_type=std_logic lab=vdd}
T {minimum inverter} 1060 1748 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1780 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=lth25 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 1080 1780 0 0 {name=lth26 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 1120 1810 0 1 {name=lth27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 1780 0 1 {name=lth28 sig_type=std_logic lab=gnd}
T {minimum inverter} 1060 1828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1200 0 0 {name=M10 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 1170 0 1 {name=lt41 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1430 1200 0 0 {name=lt42 sig_type=std_logic lab=la2}
C {devices/lab_pin.sym} 1470 1230 0 1 {name=lt43 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1470 1200 0 1 {name=lt44 sig_type=std_logic lab=gnd}
T {one switch per unit} 1410 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1200 0 0 {name=M11 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 1170 0 1 {name=lt45 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 1630 1200 0 0 {name=lt46 sig_type=std_logic lab=la2_b}
C {devices/lab_pin.sym} 1670 1230 0 1 {name=lt47 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1670 1200 0 1 {name=lt48 sig_type=std_logic lab=gnd}
T {same density as unit cells} 1610 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1360 0 0 {name=M12 l=0.5u w=11u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 1330 0 1 {name=lt49 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1530 1360 0 0 {name=lt50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1570 1390 0 1 {name=lt51 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1570 1360 0 1 {name=lt52 sig_type=std_logic lab=gnd}
T {2 units of 110 ua} 1510 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 970 0 1 {name=lt53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1530 1000 0 0 {name=lt54 sig_type=std_logic lab=la2}
C {devices/lab_pin.sym} 1570 1030 0 1 {name=lt55 sig_type=std_logic lab=la2_b}
C {devices/lab_pin.sym} 1570 1000 0 1 {name=lt56 sig_type=std_logic lab=vdd}
T {minimum inverter} 1510 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1080 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 1050 0 1 {name=lt57 sig_type=std_logic lab=la2_b}
C {devices/lab_pin.sym} 1530 1080 0 0 {name=lt58 sig_type=std_logic lab=la2}
C {devices/lab_pin.sym} 1570 1110 0 1 {name=lt59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1570 1080 0 1 {name=lt60 sig_type=std_logic lab=gnd}
T {minimum inverter} 1510 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1200 0 0 {name=M15 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=lt61 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=lt62 sig_type=std_logic lab=la3}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=lt63 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=lt64 sig_type=std_logic lab=gnd}
T {one switch per unit} 1860 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M16 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=lt65 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=lt66 sig_type=std_logic lab=la3_b}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=lt67 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=lt68 sig_type=std_logic lab=gnd}
T {same density as unit cells} 2060 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1360 0 0 {name=M17 l=0.5u w=11u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=lt69 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 1980 1360 0 0 {name=lt70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 1390 0 1 {name=lt71 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2020 1360 0 1 {name=lt72 sig_type=std_logic lab=gnd}
T {4 units of 110 ua} 1960 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=lt73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=lt74 sig_type=std_logic lab=la3}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=lt75 sig_type=std_logic lab=la3_b}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=lt76 sig_type=std_logic lab=vdd}
T {minimum inverter} 1960 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1080 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=lt77 sig_type=std_logic lab=la3_b}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=lt78 sig_type=std_logic lab=la3}
C {devices/lab_pin.sym} 2020 1110 0 1 {name=lt79 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2020 1080 0 1 {name=lt80 sig_type=std_logic lab=gnd}
T {minimum inverter} 1960 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1200 0 0 {name=M20 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 1170 0 1 {name=lt81 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 2330 1200 0 0 {name=lt82 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 2370 1230 0 1 {name=lt83 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 2370 1200 0 1 {name=lt84 sig_type=std_logic lab=gnd}
T {sign switch, up to 7 units} 2310 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 1170 0 1 {name=lt85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 1200 0 0 {name=lt86 sig_type=std_logic lab=la4_b}
C {devices/lab_pin.sym} 2570 1230 0 1 {name=lt87 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 2570 1200 0 1 {name=lt88 sig_type=std_logic lab=gnd}
T {dumps node a below code 8} 2510 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1200 0 0 {name=M22 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 1170 0 1 {name=lt89 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 2730 1200 0 0 {name=lt90 sig_type=std_logic lab=la4_b}
C {devices/lab_pin.sym} 2770 1230 0 1 {name=lt91 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 2770 1200 0 1 {name=lt92 sig_type=std_logic lab=gnd}
T {sign switch, up to 8 units} 2710 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1200 0 0 {name=M25 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 1170 0 1 {name=lt93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2930 1200 0 0 {name=lt94 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 2970 1230 0 1 {name=lt95 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 2970 1200 0 1 {name=lt96 sig_type=std_logic lab=gnd}
T {dumps node b from code 8} 2910 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1000 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 970 0 1 {name=lt97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2430 1000 0 0 {name=lt98 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 2470 1030 0 1 {name=lt99 sig_type=std_logic lab=la4_b}
C {devices/lab_pin.sym} 2470 1000 0 1 {name=lt100 sig_type=std_logic lab=vdd}
T {minimum inverter} 2410 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1080 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 1050 0 1 {name=lt101 sig_type=std_logic lab=la4_b}
C {devices/lab_pin.sym} 2430 1080 0 0 {name=lt102 sig_type=std_logic lab=la4}
C {devices/lab_pin.sym} 2470 1110 0 1 {name=lt103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2470 1080 0 1 {name=lt104 sig_type=std_logic lab=gnd}
T {minimum inverter} 2410 1128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=lt105 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lt106 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1230 0 1 {name=lt107 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 220 1200 0 1 {name=lt108 sig_type=std_logic lab=gnd}
T {10 ua keeps q7 on at code 8} 160 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lt109 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lt110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lt111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lt112 sig_type=std_logic lab=gnd}
T {matches m26} 360 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=lt113 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 200 1530 0 0 {name=lt114 sig_type=std_logic lab=gnd}
T {trim bus} 160 1548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=lt115 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 400 1530 0 0 {name=lt116 sig_type=std_logic lab=gnd}
T {trim bus} 360 1548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=lt117 sig_type=std_logic lab=trim_bias}
C {devices/lab_pin.sym} 600 1530 0 0 {name=lt118 sig_type=std_logic lab=gnd}
T {bias wire} 560 1548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M28 l=0.5u w=11u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=lt119 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 180 1500 0 0 {name=lt120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1530 0 1 {name=lt121 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 220 1500 0 1 {name=lt122 sig_type=std_logic lab=gnd}
T {eight units always on against the four below, centre the trim on the pad's width} 160 1548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=M34 l=0.5u w=11u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1620 0 1 {name=lt123 sig_type=std_logic lab=steer_p}
C {devices/lab_pin.sym} 380 1650 0 0 {name=lt124 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1680 0 1 {name=lt125 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1650 0 1 {name=lt126 sig_type=std_logic lab=gnd}
T {four units always on, keep the inputs' common mode at the trained point of eight alone} 360 1698 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R13
w=20e-6
l=1.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -90 0 0 {name=p90 lab=vcc}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p91 lab=load1}
T {0.14 v shift, holds the second pair's vbc near 0.45 v under r4's shift} 310 -70 0 0 0.2 0.2 {}
