v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 -50 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 1000 -200 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 1000 60 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -100 90 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} 360 -420 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} 340 150 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 260 -390 0 0 {name=R6 w=8e-6 l=0.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {shifts clock common mode 42 mv down} 245 -395 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -310 0 0 {name=R1 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.3 ma gives 0.3 v swing} 105 -315 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -310 0 0 {name=R2 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches R1} 405 -315 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l1 lab=gnd}
T {switches full tail} 60 -125 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l2 lab=gnd}
T {matches Q1} 375 -115 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 -10 0 0 {name=R3 w=2e-6 l=3.59e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {drops 0.6 v to keep vds low} 255 -15 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 90 0 0 {name=M1 l=0.5u w=5u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 90 0 1 {name=l3 lab=gnd}
T {21 fingers, 1.3 ma at this vds} 240 75 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 720 -290 1 0 {name=l4 lab=vcc}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l5 lab=gnd}
T {two emitters for edge current} 830 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 720 -30 1 0 {name=l6 lab=vcc}
C {devices/lab_pin.sym} 720 0 0 1 {name=l7 lab=gnd}
T {matches Q3} 830 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -170 0 0 {name=R4 w=4e-6 l=16.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -140 3 0 {name=l8 lab=gnd}
T {1.3 ma at 1.45 v} 785 -165 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 90 0 0 {name=R5 w=4e-6 l=16.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 120 3 0 {name=l9 lab=gnd}
T {matches R4} 785 95 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -230 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 -200 3 0 {name=l10 lab=gnd}
T {wire to follower} 575 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 3 0 {name=l11 lab=gnd}
T {wire to follower} 575 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -120 -310 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -120 -280 3 0 {name=l12 lab=gnd}
T {shared load wire} -135 -315 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -10 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 20 3 0 {name=l13 lab=gnd}
T {emitter wire} 485 -15 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 190 -340 0 0 {name=l14 lab=load_top}
C {devices/lab_wire.sym} 220 -150 0 0 {name=l15 lab=stage_n}
C {devices/lab_wire.sym} 520 -260 0 0 {name=l16 lab=stage_p}
C {devices/lab_wire.sym} 210 -40 0 0 {name=l17 lab=pair}
C {devices/lab_wire.sym} 270 40 1 0 {name=l18 lab=tail}
N 260 -420 360 -420 {lab=vcc}
N 260 -360 260 -340 {lab=load_top}
N -120 -340 120 -340 {lab=load_top}
N 120 -340 260 -340 {lab=load_top}
N 260 -340 420 -340 {lab=load_top}
N 120 -280 120 -150 {lab=stage_n}
N 120 -150 120 -130 {lab=stage_n}
N 120 -150 560 -150 {lab=stage_n}
N 560 -150 640 -150 {lab=stage_n}
N 640 -150 640 0 {lab=stage_n}
N 640 0 680 0 {lab=stage_n}
N 420 -280 420 -260 {lab=stage_p}
N 420 -260 420 -130 {lab=stage_p}
N 420 -260 560 -260 {lab=stage_p}
N 560 -260 680 -260 {lab=stage_p}
N 720 -230 720 -200 {lab=out_p}
N 720 -200 800 -200 {lab=out_p}
N 800 -200 1000 -200 {lab=out_p}
N 720 30 720 60 {lab=out_n}
N 720 60 800 60 {lab=out_n}
N 800 60 1000 60 {lab=out_n}
N -100 -100 80 -100 {lab=in_p}
N -100 -50 360 -50 {lab=in_n}
N 360 -50 360 -100 {lab=in_n}
N 360 -100 380 -100 {lab=in_n}
N 120 -70 120 -40 {lab=pair}
N 120 -40 270 -40 {lab=pair}
N 270 -40 420 -40 {lab=pair}
N 420 -40 420 -70 {lab=pair}
N 420 -40 500 -40 {lab=pair}
N 270 20 270 60 {lab=tail}
N -100 90 230 90 {lab=nbias}
N 270 120 270 150 {lab=gnd}
N 270 150 340 150 {lab=gnd}
