v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switching pair} 160 -160 0 0 0.3 0.3 {}
T {dummy side and cascode bias} 440 -160 0 0 0.3 0.3 {}
T {pad protection and bleeder} 60 320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -120 -40 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -120 0 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} -120 40 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -120 80 0 0 {name=p6 lab=vanode}
C {devices/iopin.sym} -120 120 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 200 200 0 0 {name=Q1[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 220 170 0 0 {name=p8 lab=pad}
C {devices/lab_pin.sym} 180 200 0 0 {name=p9 lab=in_p}
C {devices/lab_pin.sym} 220 230 0 0 {name=p10 lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=p11 lab=gnd}
T {two of the kit's largest npn13G2v: 5 ma each at 12 ma, out of quasi-saturation at ss_cold; 2.2 v with the pad unloaded} 100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 500 200 0 0 {name=Q2[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 520 170 0 0 {name=p12 lab=casc}
C {devices/lab_pin.sym} 480 200 0 0 {name=p13 lab=in_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=p14 lab=tail}
C {devices/lab_pin.sym} 520 200 0 0 {name=p15 lab=gnd}
T {matches q1} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 500 60 0 0 {name=Q3[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 520 30 0 0 {name=p16 lab=dump}
C {devices/lab_pin.sym} 480 60 0 0 {name=p17 lab=cascode_bias}
C {devices/lab_pin.sym} 520 90 0 0 {name=p18 lab=casc}
C {devices/lab_pin.sym} 520 60 0 0 {name=p19 lab=gnd}
T {as q1, so that 10 ma leaves it out of quasi-saturation at ss_hot} 530 50 0 0 0.2 0.2 {}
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
T {emitters to dac drain} 910 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R5
w=0.5e-6
l=15.6e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 370 0 0 {name=p42 lab=pad}
C {devices/lab_pin.sym} 500 430 0 0 {name=p43 lab=gnd}
T {bleeder, one dac_bias unit near 1.5 v; 20 ua holds the pad 0.1 v inside 2.2 v with no other current} 510 390 0 0 0.2 0.2 {}
