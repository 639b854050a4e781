v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first pair, 4 ma} 160 -120 0 0 0.3 0.3 {}
T {second pair, 4 ma} 560 -120 0 0 0.3 0.3 {}
T {output followers, 2 x 2 ma} 940 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -120 -40 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -120 0 0 0 {name=p4 lab=out_n}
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
C {devices/lab_pin.sym} 200 70 0 0 {name=p8 lab=vcc}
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
C {devices/lab_pin.sym} 400 70 0 0 {name=p10 lab=vcc}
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
l=0.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p26 lab=vcc}
C {devices/lab_pin.sym} 700 30 0 0 {name=p27 lab=load2}
T {12 r, 0.05 v shift sets output level} 710 -10 0 0 0.2 0.2 {}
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
l=1.65e-6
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
Nx=2
}
C {devices/lab_pin.sym} 1000 120 0 0 {name=p48 lab=follow}
C {devices/lab_pin.sym} 960 150 0 0 {name=p49 lab=stage_p}
C {devices/lab_pin.sym} 1000 180 0 0 {name=p50 lab=out_p}
C {devices/lab_pin.sym} 1000 150 0 0 {name=p51 lab=gnd}
T {2 ma, low output impedance} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 150 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1200 120 0 0 {name=p52 lab=follow}
C {devices/lab_pin.sym} 1160 150 0 0 {name=p53 lab=stage_n}
C {devices/lab_pin.sym} 1200 180 0 0 {name=p54 lab=out_n}
C {devices/lab_pin.sym} 1200 150 0 0 {name=p55 lab=gnd}
T {matches q5} 1210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R9
w=1e-6
l=2.53e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=p56 lab=out_p}
C {devices/lab_pin.sym} 1000 330 0 0 {name=p57 lab=gnd}
T {2 ma from 1.45 v} 1010 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R10
w=1e-6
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
