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
C {devices/ipin.sym} -200 120 0 0 {name=pla0 lab=la0}
C {devices/ipin.sym} -200 160 0 0 {name=pla1 lab=la1}
C {devices/ipin.sym} -200 200 0 0 {name=pla2 lab=la2}
C {devices/ipin.sym} -200 240 0 0 {name=pla3 lab=la3}
C {devices/ipin.sym} -200 280 0 0 {name=pla4 lab=la4}
C {devices/iopin.sym} -120 320 0 0 {name=pvdd lab=vdd}
C {devices/ipin.sym} -200 40 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -120 40 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -120 80 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1
w=4e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 70 0 0 {name=p8 lab=load1}
C {devices/lab_pin.sym} 200 130 0 0 {name=p9 lab=mid_n}
T {4 ma at 50 r gives 0.2 v, which switches the second pair fully} 210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R2
w=4e-6
l=0.5e-6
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
l=4.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p26 lab=vcc}
C {devices/lab_pin.sym} 700 30 0 0 {name=p27 lab=load2}
T {64 r, 0.26 v at 4 ma; with r5, r18 and the level sinks it sets the output level} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R5
w=4e-6
l=1.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 70 0 0 {name=p28 lab=load2}
C {devices/lab_pin.sym} 600 130 0 0 {name=p29 lab=stage_n}
T {4 ma at 96 r gives 0.38 v, for a 0.35 v swing at every crossing} 610 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R6
w=4e-6
l=1.2e-6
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
w=4e-6
l=1.3e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p46 lab=vcc}
C {devices/lab_pin.sym} 1100 30 0 0 {name=p47 lab=follow}
T {102 r takes 0.31 v off the followers' vce at 3 ma, as the off side sits 0.37 v below the on side} 1110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C14 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p100 lab=follow}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p101 lab=gnd}
T {1 pf holds follow through the followers' charging spikes} 1310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 150 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=3
}
C {devices/lab_pin.sym} 1000 120 0 0 {name=p48 lab=follow}
C {devices/lab_pin.sym} 960 150 0 0 {name=p49 lab=shift_p}
C {devices/lab_pin.sym} 1000 180 0 0 {name=p50 lab=out_p}
C {devices/lab_pin.sym} 1000 150 0 0 {name=p51 lab=gnd}
T {nx 3 charges the output pair's bases from 1.5 ma standing} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 150 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=3
}
C {devices/lab_pin.sym} 1200 120 0 0 {name=p52 lab=follow}
C {devices/lab_pin.sym} 1160 150 0 0 {name=p53 lab=shift_n}
C {devices/lab_pin.sym} 1200 180 0 0 {name=p54 lab=out_n}
C {devices/lab_pin.sym} 1200 150 0 0 {name=p55 lab=gnd}
T {matches q5} 1210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 300 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p56 lab=out_p}
C {devices/lab_pin.sym} 960 300 0 0 {name=p57 lab=pull_p}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p102 lab=pull_emit_p}
C {devices/lab_pin.sym} 1000 300 0 0 {name=p103 lab=gnd}
T {pull-down, 1.5 ma standing, nx 2 for the boost on a falling edge} 1010 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 300 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1200 270 0 0 {name=p58 lab=out_n}
C {devices/lab_pin.sym} 1160 300 0 0 {name=p59 lab=pull_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=p104 lab=pull_emit_n}
C {devices/lab_pin.sym} 1200 300 0 0 {name=p105 lab=gnd}
T {matches q9} 1210 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R9
w=4e-6
l=0.654e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 370 0 0 {name=p106 lab=pull_emit_p}
C {devices/lab_pin.sym} 1000 430 0 0 {name=p107 lab=gnd}
T {60 r, 0.09 v standing, sets the boost per volt at the base} 1010 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R10
w=4e-6
l=0.654e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 370 0 0 {name=p108 lab=pull_emit_n}
C {devices/lab_pin.sym} 1200 430 0 0 {name=p109 lab=gnd}
T {matches r9} 1210 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C10 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=p110 lab=stage_n}
C {devices/lab_pin.sym} 1400 330 0 0 {name=p111 lab=pull_p}
T {about 10 ff from the opposite stage node; 25 ff gave faster edges but an eye ratio under 0.5 at ff_cold} 1410 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C11 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=p112 lab=stage_p}
C {devices/lab_pin.sym} 1600 330 0 0 {name=p113 lab=pull_n}
T {matches c10} 1610 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R14
w=1e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1400 370 0 0 {name=p114 lab=pull_bias}
C {devices/lab_pin.sym} 1400 430 0 0 {name=p115 lab=pull_p}
T {500 r, the boost decays within a bit} 1410 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R15
w=1e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 370 0 0 {name=p116 lab=pull_bias}
C {devices/lab_pin.sym} 1600 430 0 0 {name=p117 lab=pull_n}
T {matches r14} 1610 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1780 400 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1800 370 0 0 {name=p118 lab=pull_bias}
C {devices/lab_pin.sym} 1760 400 0 0 {name=p119 lab=pull_bias}
C {devices/lab_pin.sym} 1800 430 0 0 {name=p120 lab=pull_emit_r}
C {devices/lab_pin.sym} 1800 400 0 0 {name=p121 lab=gnd}
T {reference at half the pull-down's size and current} 1810 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R16
w=2e-6
l=0.654e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 470 0 0 {name=p122 lab=pull_emit_r}
C {devices/lab_pin.sym} 1800 530 0 0 {name=p123 lab=gnd}
T {twice r9} 1810 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R17
w=1e-6
l=7.6e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 270 0 0 {name=p124 lab=vcc}
C {devices/lab_pin.sym} 1800 330 0 0 {name=p125 lab=pull_bias}
T {2 k from vcc gives the reference 0.75 ma} 1810 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 400 0 0 {name=C12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 370 0 0 {name=p126 lab=pull_bias}
C {devices/lab_pin.sym} 1950 430 0 0 {name=p127 lab=gnd}
T {0.6 pf keeps the two boosts off the shared bias} 1960 390 0 0 0.2 0.2 {}
T {output level, a current that grows with temperature} 940 560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 650 0 0 {name=R18
w=2e-6
l=1.425e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 620 0 0 {name=p128 lab=stage_p}
C {devices/lab_pin.sym} 1500 680 0 0 {name=p129 lab=shift_p}
T {220 r, 316 r with r6, 0.11 v at ss_hot and 12 ma; a few ps with the follower's input capacitance} 1510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 650 0 0 {name=R19
w=2e-6
l=1.425e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 620 0 0 {name=p130 lab=stage_n}
C {devices/lab_pin.sym} 1700 680 0 0 {name=p131 lab=shift_n}
T {matches r18} 1710 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 760 0 0 {name=Q14
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1500 730 0 0 {name=p132 lab=shift_p}
C {devices/lab_pin.sym} 1460 760 0 0 {name=p133 lab=shift_p}
C {devices/lab_pin.sym} 1500 790 0 0 {name=p134 lab=level_p}
C {devices/lab_pin.sym} 1500 760 0 0 {name=p135 lab=gnd}
T {diode, keeps q12 within 1.6 v} 1510 750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 760 0 0 {name=Q15
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1700 730 0 0 {name=p136 lab=shift_n}
C {devices/lab_pin.sym} 1660 760 0 0 {name=p137 lab=shift_n}
C {devices/lab_pin.sym} 1700 790 0 0 {name=p138 lab=level_n}
C {devices/lab_pin.sym} 1700 760 0 0 {name=p139 lab=gnd}
T {matches q14} 1710 750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 860 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1500 830 0 0 {name=p140 lab=level_p}
C {devices/lab_pin.sym} 1460 860 0 0 {name=p141 lab=level_bias}
C {devices/lab_pin.sym} 1500 890 0 0 {name=p142 lab=level_emit_p}
C {devices/lab_pin.sym} 1500 860 0 0 {name=p143 lab=gnd}
T {0.04 ma at ss_cold to 0.4 ma at ss_hot, since its vbe falls under a fixed base} 1510 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 860 0 0 {name=Q13
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1700 830 0 0 {name=p144 lab=level_n}
C {devices/lab_pin.sym} 1660 860 0 0 {name=p145 lab=level_bias}
C {devices/lab_pin.sym} 1700 890 0 0 {name=p146 lab=level_emit_n}
C {devices/lab_pin.sym} 1700 860 0 0 {name=p147 lab=gnd}
T {matches q12} 1710 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 960 0 0 {name=R20
w=4e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 930 0 0 {name=p148 lab=level_emit_p}
C {devices/lab_pin.sym} 1500 990 0 0 {name=p149 lab=gnd}
T {50 r, small, so the current follows vbe steeply} 1510 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 960 0 0 {name=R21
w=4e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 930 0 0 {name=p150 lab=level_emit_n}
C {devices/lab_pin.sym} 1700 990 0 0 {name=p151 lab=gnd}
T {matches r20} 1710 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 760 0 0 {name=R22
w=1e-6
l=19.35e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 730 0 0 {name=p152 lab=vcc}
C {devices/lab_pin.sym} 1900 790 0 0 {name=p153 lab=level_bias}
T {5.1 k over 2.69 k, base at 0.345 of vcc; 0.3 ma, stiff against the bases} 1910 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 860 0 0 {name=R23
w=1e-6
l=10.08e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 830 0 0 {name=p154 lab=level_bias}
C {devices/lab_pin.sym} 1900 890 0 0 {name=p155 lab=gnd}
T {lower leg of divider} 1910 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 860 0 0 {name=C13 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 830 0 0 {name=p156 lab=level_bias}
C {devices/lab_pin.sym} 2050 890 0 0 {name=p157 lab=gnd}
T {0.5 pf holds the base against the collectors' swing} 2060 850 0 0 0.2 0.2 {}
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
T {offset trim on the inputs, 5 bits, sign and magnitude, code 16 at zero} 160 760 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lt13 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lt14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lt15 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lt16 sig_type=std_logic lab=gnd}
T {always on, matches the half-unit switches} 760 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M4 l=0.5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1330 0 1 {name=lt17 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 780 1360 0 0 {name=lt18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 1390 0 1 {name=lt19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1360 0 1 {name=lt20 sig_type=std_logic lab=gnd}
T {half a unit, so that code 15 steers half a unit as code 17 does} 760 1408 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1360 0 0 {name=M7 l=0.5u w=12.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=lt29 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 1080 1360 0 0 {name=lt30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 1390 0 1 {name=lt31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 1360 0 1 {name=lt32 sig_type=std_logic lab=gnd}
T {1 unit, two fingers of the half cell's 6.25 um, since one 11 um finger carried 2.3 half cells} 1060 1408 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1360 0 0 {name=M12 l=0.5u w=12.5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 1330 0 1 {name=lt49 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 1530 1360 0 0 {name=lt50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1570 1390 0 1 {name=lt51 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1570 1360 0 1 {name=lt52 sig_type=std_logic lab=gnd}
T {2 units} 1510 1408 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1360 0 0 {name=M17 l=0.5u w=12.5u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=lt69 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 1980 1360 0 0 {name=lt70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 1390 0 1 {name=lt71 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2020 1360 0 1 {name=lt72 sig_type=std_logic lab=gnd}
T {4 units} 1960 1408 0 0 0.2 0.2 {}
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
T {sign switch, up to 7.5 units} 2310 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 1170 0 1 {name=lt85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 1200 0 0 {name=lt86 sig_type=std_logic lab=la4_b}
C {devices/lab_pin.sym} 2570 1230 0 1 {name=lt87 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 2570 1200 0 1 {name=lt88 sig_type=std_logic lab=gnd}
T {dumps node a below code 16} 2510 1248 0 0 0.2 0.2 {}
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
T {dumps node b from code 16} 2910 1248 0 0 0.2 0.2 {}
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
T {10 ua keeps q7 on at code 16} 160 1248 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M28 l=0.5u w=6.25u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=lt119 sig_type=std_logic lab=steer_n}
C {devices/lab_pin.sym} 180 1500 0 0 {name=lt120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1530 0 1 {name=lt121 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 220 1500 0 1 {name=lt122 sig_type=std_logic lab=gnd}
T {eight half cells always on, which put the vcsel's pulse width near zero at code 16} 160 1548 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R13
w=20e-6
l=4.29e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -90 0 0 {name=p90 lab=vcc}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p91 lab=load1}
T {0.27 v shift, holds the second pair's vbc near 0.5 v under the 0.38 v swing of r5} 310 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=lt123 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=lt124 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=lt125 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=lt126 sig_type=std_logic lab=gnd}
T {half switch for half a unit} 3160 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 1170 0 1 {name=lt127 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=lt128 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 3420 1230 0 1 {name=lt129 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 3420 1200 0 1 {name=lt130 sig_type=std_logic lab=gnd}
T {matches m29} 3360 1248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1360 0 0 {name=M31 l=0.5u w=6.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1330 0 1 {name=lt131 sig_type=std_logic lab=cell_half}
C {devices/lab_pin.sym} 3280 1360 0 0 {name=lt132 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3320 1390 0 1 {name=lt133 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3320 1360 0 1 {name=lt134 sig_type=std_logic lab=gnd}
T {half a unit, one finger, the lsb} 3260 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 1 {name=lt135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=lt136 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=lt137 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 3320 1000 0 1 {name=lt138 sig_type=std_logic lab=vdd}
T {minimum inverter} 3260 1048 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1080 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1050 0 1 {name=lt139 sig_type=std_logic lab=la0_b}
C {devices/lab_pin.sym} 3280 1080 0 0 {name=lt140 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 3320 1110 0 1 {name=lt141 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3320 1080 0 1 {name=lt142 sig_type=std_logic lab=gnd}
T {minimum inverter} 3260 1128 0 0 0.2 0.2 {}
