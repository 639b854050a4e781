v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -200 -400 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -200 -370 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 -340 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 -340 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -310 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=gnd}

C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=out_n}
T {0.6 ma at 500 ohm gives 0.3 v} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -300 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 sig_type=std_logic lab=out_p}
T {same as r1} 240 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {cascode, keeps nmos drain near 1 v} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l11 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {same as q1} 140 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {wide, leaves tail headroom at ss} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {same as m1} 140 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M3 l=0.5u w=5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 150 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 180 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 120 150 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {twelve tail fingers, 0.6 ma} 140 170 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 420 -300 0 0 {name=R3 w=1e-6 l=9.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l26 sig_type=std_logic lab=cascode}
T {cascode base at 0.76 vcc} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 -150 0 0 {name=R4 w=1e-6 l=30e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l27 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {about 40 ua divider} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -150 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l29 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {0.3 pf holds the base still} 580 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=R5 w=0.5e-6 l=34e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l31 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {10 ua bleed, off side cannot float} 440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R6 w=0.5e-6 l=34e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l33 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 560 30 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {same as r5} 580 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C6 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l43 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 700 30 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {30 ff soaks gate kick} 720 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l45 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 840 30 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {same as c6} 860 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 -150 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l35 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {short local wire} 820 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l37 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {short local wire} 920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {short local wire} 1020 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l41 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {base wire to both cascodes} 1120 -160 0 0 0.2 0.2 {}
