v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 150 -360 0 0 {name=R6 w=8e-6 l=0.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -390 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l9 sig_type=std_logic lab=load_top}
T {shifts clock common mode 42 mv down} 110 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l10 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l11 sig_type=std_logic lab=stage_n}
T {1.3 ma gives 0.3 v swing} -40 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l12 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l13 sig_type=std_logic lab=stage_p}
T {matches R1} 260 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=gnd}
T {switches full tail} -40 48 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 320 0 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {matches Q1} 260 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 160 0 0 {name=R3 w=2e-6 l=3.59e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 130 0 0 {name=l22 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 150 190 0 0 {name=l23 sig_type=std_logic lab=tail}
T {drops 0.6 v to keep vds low} 110 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=M1 l=0.5u w=5u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 290 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 320 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 170 350 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 170 320 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {21 fingers, 1.3 ma at this vds} 110 368 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l29 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l30 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {two emitters for edge current} 660 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l32 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l34 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l35 sig_type=std_logic lab=gnd}
T {matches Q3} 960 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R4 w=4e-6 l=16.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l36 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {1.3 ma at 1.45 v} 680 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R5 w=4e-6 l=16.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l38 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {matches R4} 980 48 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l40 sig_type=std_logic lab=stage_p}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {wire to follower} 460 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l42 sig_type=std_logic lab=stage_n}
C {devices/lab_pin.sym} 500 30 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {wire to follower} 460 48 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -360 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l44 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {shared load wire} 360 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 160 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 0 {name=l46 sig_type=std_logic lab=pair}
C {devices/lab_pin.sym} 400 190 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {emitter wire} 360 208 0 0 0.2 0.2 {}
