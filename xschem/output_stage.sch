v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switching pair} 440 530 0 0 0.3 0.3 {}
T {dummy side and cascode bias} 20 -180 0 0 0.3 0.3 {}
T {pad protection and bleeder} 1000 -70 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 440 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 0 300 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} 1240 200 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} 1000 380 0 0 {name=p4 lab=tail}
C {devices/iopin.sym} 460 -80 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} 1240 60 0 0 {name=p6 lab=vanode}
C {devices/iopin.sym} 1240 560 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 700 300 0 0 {name=Q1[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 720 300 0 1 {name=p11 lab=gnd}
T {two of the kit's largest npn13G2v: 5 ma each at 12 ma, out of quasi-saturation at ss_cold; 2.2 v with the pad unloaded} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 300 0 0 {name=Q2[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 320 300 0 1 {name=p15 lab=gnd}
T {matches q1} 270 325 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 100 0 0 {name=Q3[1:0]
model=npn13G2v
spiceprefix=X
Nx=4
El=5
}
C {devices/lab_pin.sym} 320 100 0 1 {name=p19 lab=gnd}
T {as q1, so that 10 ma leaves it out of quasi-saturation at ss_hot} 430 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -50 0 0 {name=R1
w=10e-6
l=1.65e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {50 r, 0.5 v at 10 ma} 305 -45 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -50 0 0 {name=R2
w=1e-6
l=1.66e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {500 r over 2.6 k, base at 0.84 vcc} 85 -45 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R3
w=1e-6
l=9.79e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 180 3 0 {name=p25 lab=gnd}
T {stiff against 0.2 ma base current} -10 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=C1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 180 3 0 {name=p27 lab=gnd}
T {1 pf holds the base against dump} 120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 230 0 0 {name=R4
w=0.5e-6
l=3.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 440 260 3 0 {name=p29 lab=gnd}
T {0.5 ma keeps q3 on} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 1040 290 0 0 {name=D1
model=diodevss_2kv
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1010 290 0 0 {name=p30 lab=vanode}
C {devices/lab_pin.sym} 1040 320 3 0 {name=p32 lab=gnd}
T {kit 2 kv cell, gnd to pad} 1050 330 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 940 120 0 0 {name=D2
model=diodevdd_2kv
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 910 120 0 0 {name=p35 lab=gnd}
T {kit 2 kv cell, pad to vanode} 950 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 230 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 540 260 3 0 {name=p37 lab=gnd}
T {local wire} 555 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 50 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 80 3 0 {name=p39 lab=gnd}
T {local wire} 430 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 410 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 860 440 3 0 {name=p41 lab=gnd}
T {emitters to dac drain} 870 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 230 0 0 {name=R5
w=0.5e-6
l=15.6e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1140 260 3 0 {name=p43 lab=gnd}
T {bleeder, one dac_bias unit near 1.5 v; 20 ua holds the pad 0.1 v inside 2.2 v with no other current} 1150 180 0 0 0.2 0.2 {}
N 0 300 280 300 {lab=in_n}
N 0 440 640 440 {lab=in_p}
N 640 440 640 300 {lab=in_p}
N 640 300 680 300 {lab=in_p}
N 100 -80 320 -80 {lab=vcc}
N 320 -80 460 -80 {lab=vcc}
N 100 -20 100 100 {lab=cascode_bias}
N 100 100 100 120 {lab=cascode_bias}
N 100 100 200 100 {lab=cascode_bias}
N 200 100 200 120 {lab=cascode_bias}
N 200 100 280 100 {lab=cascode_bias}
N 320 -20 320 20 {lab=dump}
N 320 20 320 70 {lab=dump}
N 320 20 420 20 {lab=dump}
N 320 130 320 200 {lab=casc}
N 320 200 320 270 {lab=casc}
N 320 200 440 200 {lab=casc}
N 440 200 540 200 {lab=casc}
N 320 330 320 380 {lab=tail}
N 320 380 720 380 {lab=tail}
N 720 330 720 380 {lab=tail}
N 720 380 860 380 {lab=tail}
N 860 380 1000 380 {lab=tail}
N 720 270 720 200 {lab=pad}
N 720 200 940 200 {lab=pad}
N 940 200 1040 200 {lab=pad}
N 1040 200 1140 200 {lab=pad}
N 1140 200 1240 200 {lab=pad}
N 940 150 940 200 {lab=pad}
N 1040 200 1040 260 {lab=pad}
N 940 90 940 60 {lab=vanode}
N 940 60 1240 60 {lab=vanode}
C {devices/lab_wire.sym} 250 100 0 0 {name=l1 lab=cascode_bias}
C {devices/lab_wire.sym} 380 20 0 0 {name=l2 lab=dump}
C {devices/lab_wire.sym} 400 200 0 0 {name=l3 lab=casc}
