v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 80 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -500 120 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1500 -150 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1500 -180 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -500 210 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -500 300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 1000 -260 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} 620 280 0 0 {name=p8 lab=gnd}

C {sg13g2_pr/rppd.sym} 200 -230 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.6 ma at 500 ohm gives 0.3 v} 185 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -230 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {same as r1} 885 -235 0 1 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 220 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l1 sig_type=std_logic lab=gnd}
T {cascode, keeps nmos drain near 1 v} 180 -150 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l2 sig_type=std_logic lab=gnd}
T {same as q1} 880 -120 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 80 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {wide, leaves tail headroom at ss} 150 95 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 80 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 80 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {same as m1} 830 95 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 520 210 0 0 {name=M3 l=0.5u w=5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {twelve tail fingers, 0.6 ma} 490 235 0 1 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 480 -230 0 0 {name=R3 w=1e-6 l=9.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {cascode base at 0.76 vcc} 465 -235 0 1 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -30 0 0 {name=R4 w=1e-6 l=30e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 0 3 0 {name=l6 sig_type=std_logic lab=gnd}
T {about 40 ua divider} 240 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -30 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 3 0 {name=l7 sig_type=std_logic lab=gnd}
T {0.3 pf holds the base still} 420 55 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 120 -10 0 0 {name=R5 w=0.5e-6 l=34e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 20 3 0 {name=l8 sig_type=std_logic lab=gnd}
T {10 ua bleed, off side cannot float} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 980 -10 0 0 {name=R6 w=0.5e-6 l=34e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 20 3 0 {name=l9 sig_type=std_logic lab=gnd}
T {same as r5} 990 45 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -130 -10 0 0 {name=C6 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -130 20 3 0 {name=l10 sig_type=std_logic lab=gnd}
T {30 ff soaks gate kick} -140 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -10 0 0 {name=C7 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 20 3 0 {name=l11 sig_type=std_logic lab=gnd}
T {same as c6} 1110 45 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -380 -10 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -380 20 3 0 {name=l12 sig_type=std_logic lab=gnd}
T {short local wire} -390 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1220 -10 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 3 0 {name=l13 sig_type=std_logic lab=gnd}
T {short local wire} 1230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 170 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 700 200 3 0 {name=l14 sig_type=std_logic lab=gnd}
T {short local wire} 710 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 -30 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 660 0 3 0 {name=l15 sig_type=std_logic lab=gnd}
T {base wire to both cascodes} 600 35 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 380 -100 0 0 {name=l16 sig_type=std_logic lab=cascode}
C {devices/lab_wire.sym} 60 -40 0 0 {name=l17 sig_type=std_logic lab=emitter_n}
C {devices/lab_wire.sym} 1060 -40 0 0 {name=l18 sig_type=std_logic lab=emitter_p}
C {devices/lab_wire.sym} 380 140 0 0 {name=l19 sig_type=std_logic lab=tail}
N 200 -260 480 -260 {lab=vcc}
N 480 -260 900 -260 {lab=vcc}
N 900 -260 1000 -260 {lab=vcc}
N 200 -200 200 -180 {lab=out_n}
N 200 -180 200 -130 {lab=out_n}
N 200 -180 1500 -180 {lab=out_n}
N 900 -200 900 -150 {lab=out_p}
N 900 -150 900 -130 {lab=out_p}
N 900 -150 1500 -150 {lab=out_p}
N 240 -100 480 -100 {lab=cascode}
N 480 -100 860 -100 {lab=cascode}
N 480 -200 480 -100 {lab=cascode}
N 480 -100 480 -60 {lab=cascode}
N 300 -60 480 -60 {lab=cascode}
N 480 -60 660 -60 {lab=cascode}
N 200 -70 200 -40 {lab=emitter_n}
N 200 -40 200 50 {lab=emitter_n}
N 200 -40 120 -40 {lab=emitter_n}
N 120 -40 -130 -40 {lab=emitter_n}
N -130 -40 -380 -40 {lab=emitter_n}
N 900 -70 900 -40 {lab=emitter_p}
N 900 -40 900 50 {lab=emitter_p}
N 900 -40 980 -40 {lab=emitter_p}
N 980 -40 1100 -40 {lab=emitter_p}
N 1100 -40 1220 -40 {lab=emitter_p}
N 200 110 200 140 {lab=tail}
N 200 140 540 140 {lab=tail}
N 540 140 700 140 {lab=tail}
N 700 140 900 140 {lab=tail}
N 900 140 900 110 {lab=tail}
N 540 140 540 180 {lab=tail}
N -500 80 160 80 {lab=in_p}
N -500 120 840 120 {lab=in_n}
N 840 120 840 80 {lab=in_n}
N 840 80 860 80 {lab=in_n}
N -500 210 500 210 {lab=nbias}
N 540 240 540 280 {lab=gnd}
N 540 280 620 280 {lab=gnd}
