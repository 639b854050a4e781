v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switching pair} 160 -160 0 0 0.3 0.3 {}
T {dummy side and cascode bias} 440 -160 0 0 0.3 0.3 {}
T {pad protection} 60 320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -120 -40 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -120 0 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -120 40 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -120 80 0 0 {name=p6 lab=vanode}
C {devices/iopin.sym} -120 120 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 220 170 0 0 {name=p8 lab=pad}
C {devices/lab_pin.sym} 180 200 0 0 {name=p9 lab=in_p}
C {devices/lab_pin.sym} 220 230 0 0 {name=p10 lab=pair}
C {devices/lab_pin.sym} 220 200 0 0 {name=p11 lab=gnd}
T {10 ma below the knee, vce under 1.5 v} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 520 170 0 0 {name=p12 lab=casc}
C {devices/lab_pin.sym} 480 200 0 0 {name=p13 lab=in_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=p14 lab=pair}
C {devices/lab_pin.sym} 520 200 0 0 {name=p15 lab=gnd}
T {matches q1} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 500 60 0 0 {name=Q3
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 520 30 0 0 {name=p16 lab=dump}
C {devices/lab_pin.sym} 480 60 0 0 {name=p17 lab=cascode_bias}
C {devices/lab_pin.sym} 520 90 0 0 {name=p18 lab=casc}
C {devices/lab_pin.sym} 520 60 0 0 {name=p19 lab=gnd}
T {long emitter, low rci at 10 ma} 530 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=R1
w=10e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 -90 0 0 {name=p20 lab=vcc}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p21 lab=dump}
T {50 r, 0.5 v at 10 ma} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R2
w=1e-6
l=1.66e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -90 0 0 {name=p22 lab=vcc}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p23 lab=cascode_bias}
T {500 r over 2.6 k, base at 0.84 vcc} 310 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 60 0 0 {name=R3
w=1e-6
l=9.79e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 30 0 0 {name=p24 lab=cascode_bias}
C {devices/lab_pin.sym} 300 90 0 0 {name=p25 lab=gnd}
T {stiff against 0.2 ma base current} 310 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=C1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 30 0 0 {name=p26 lab=cascode_bias}
C {devices/lab_pin.sym} 380 90 0 0 {name=p27 lab=gnd}
T {1 pf holds the base against dump} 390 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=R4
w=0.5e-6
l=3.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 640 170 0 0 {name=p28 lab=casc}
C {devices/lab_pin.sym} 640 230 0 0 {name=p29 lab=gnd}
T {0.5 ma keeps q3 on} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 100 400 0 0 {name=D1
model=diodevss_2kv
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 70 400 0 0 {name=p30 lab=vanode}
C {devices/lab_pin.sym} 100 370 0 0 {name=p31 lab=pad}
C {devices/lab_pin.sym} 100 430 0 0 {name=p32 lab=gnd}
T {kit 2 kv cell, gnd to pad} 110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 300 400 0 0 {name=D2
model=diodevdd_2kv
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 370 0 0 {name=p33 lab=vanode}
C {devices/lab_pin.sym} 300 430 0 0 {name=p34 lab=pad}
C {devices/lab_pin.sym} 270 400 0 0 {name=p35 lab=gnd}
T {kit 2 kv cell, pad to vanode} 310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 0 {name=p36 lab=casc}
C {devices/lab_pin.sym} 700 90 0 0 {name=p37 lab=gnd}
T {local wire} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 60 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=p38 lab=dump}
C {devices/lab_pin.sym} 800 90 0 0 {name=p39 lab=gnd}
T {local wire} 810 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 60 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=p40 lab=tail}
C {devices/lab_pin.sym} 900 90 0 0 {name=p41 lab=gnd}
T {cascode drain to dac drain} 910 50 0 0 0.2 0.2 {}
T {tail cascode and the loop that holds the dac drain} 160 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=M1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=p42 lab=pair}
C {devices/lab_pin.sym} 180 660 0 0 {name=p43 lab=cascode_gate}
C {devices/lab_pin.sym} 220 690 0 1 {name=p44 lab=tail}
C {devices/lab_pin.sym} 220 660 0 1 {name=p45 lab=gnd}
T {hides the dac drain from the pair} 100 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 660 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 1 {name=p46 lab=cascode_gate}
C {devices/lab_pin.sym} 480 660 0 0 {name=p47 lab=sense}
C {devices/lab_pin.sym} 520 690 0 1 {name=p48 lab=gnd}
C {devices/lab_pin.sym} 520 660 0 1 {name=p49 lab=gnd}
T {80 ua, loop gain near 35} 430 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 560 0 0 {name=R5
w=0.5e-6
l=140e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 640 530 0 0 {name=p50 lab=vcc}
C {devices/lab_pin.sym} 640 590 0 0 {name=p51 lab=sense}
T {380 k, 5 ua into r6} 650 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 760 0 0 {name=R6
w=0.5e-6
l=28e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 640 730 0 0 {name=p52 lab=sense}
C {devices/lab_pin.sym} 640 790 0 0 {name=p53 lab=tail}
T {76 k, tail 0.39 v below the m2 gate} 650 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=C7
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 930 0 0 {name=p58 lab=sense}
C {devices/lab_pin.sym} 640 990 0 0 {name=p59 lab=tail}
T {bypasses r6, keeps the loop free of ringing} 650 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=p60 lab=vcc}
C {devices/lab_pin.sym} 1080 560 0 0 {name=p61 lab=load_bias}
C {devices/lab_pin.sym} 1120 590 0 1 {name=p62 lab=load_mid}
C {devices/lab_pin.sym} 1120 560 0 1 {name=p63 lab=vcc}
T {load current, mirrors m5} 1030 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=p64 lab=load_mid}
C {devices/lab_pin.sym} 1080 760 0 0 {name=p65 lab=cascode_load}
C {devices/lab_pin.sym} 1120 790 0 1 {name=p66 lab=cascode_gate}
C {devices/lab_pin.sym} 1120 760 0 1 {name=p67 lab=load_mid}
T {keeps every pair of m3 and m4 under 1.32 v} 1030 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 560 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 1 {name=p68 lab=vcc}
C {devices/lab_pin.sym} 1380 560 0 0 {name=p69 lab=load_bias}
C {devices/lab_pin.sym} 1420 590 0 1 {name=p70 lab=load_bias}
C {devices/lab_pin.sym} 1420 560 0 1 {name=p71 lab=vcc}
T {reference of the load} 1330 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 760 0 0 {name=R7
w=1e-6
l=80e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1420 730 0 0 {name=p72 lab=load_bias}
C {devices/lab_pin.sym} 1420 790 0 0 {name=p73 lab=gnd}
T {21 k, 80 ua} 1430 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 560 0 0 {name=R8
w=0.5e-6
l=60e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 530 0 0 {name=p74 lab=vcc}
C {devices/lab_pin.sym} 1700 590 0 0 {name=p75 lab=cascode_load}
T {m4 gate at 0.4 of vcc} 1710 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 760 0 0 {name=R9
w=0.5e-6
l=40e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 730 0 0 {name=p76 lab=cascode_load}
C {devices/lab_pin.sym} 1700 790 0 0 {name=p77 lab=gnd}
T {lower leg} 1710 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=C5
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 630 0 0 {name=p54 lab=cascode_gate}
C {devices/lab_pin.sym} 780 690 0 0 {name=p55 lab=gnd}
T {holds the gate against the pair's steps} 790 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 660 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 0 {name=p56 lab=pair}
C {devices/lab_pin.sym} 900 690 0 0 {name=p57 lab=gnd}
T {emitters to cascode} 910 650 0 0 0.2 0.2 {}
