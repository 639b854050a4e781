v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -20 0 0 {name=p1 lab=d0_p}
C {devices/ipin.sym} 0 10 0 0 {name=p2 lab=d0_n}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=d1_p}
C {devices/ipin.sym} 0 -50 0 0 {name=p4 lab=d1_n}
C {devices/ipin.sym} 0 280 0 0 {name=p5 lab=clk_p}
C {devices/ipin.sym} 0 230 0 0 {name=p6 lab=clk_n}
C {devices/opin.sym} 1360 -110 0 0 {name=p7 lab=q_p}
C {devices/opin.sym} 1200 -80 0 0 {name=p8 lab=q_n}
C {devices/ipin.sym} 0 430 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} 500 -180 0 0 {name=p10 lab=vcc}
C {devices/iopin.sym} 640 500 0 0 {name=p11 lab=gnd}

C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=R1 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.25 ma at 1.2 k gives 0.3 v} 105 -155 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=R2 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches r1 for balance} 405 -155 0 1 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 60 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {d1 pair, nx=1 at 0.25 ma} 70 85 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 60 0 1 {name=l2 sig_type=std_logic lab=gnd}
T {d1 pair, nx=1 at 0.25 ma} 370 85 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 60 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {d0 pair, same as d1 pair} 670 85 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {d0 pair, same as d1 pair} 970 85 0 1 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 250 280 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 280 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 220 305 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 280 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 870 280 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 820 305 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 550 430 0 0 {name=M1 l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 430 0 1 {name=l7 sig_type=std_logic lab=gnd}
T {five 5u tail fingers, 0.25 ma} 590 530 0 0 0.2 0.2 {}
T {fingers are set with ng, not m: ngspice overwrites a device m
when the cell is placed with an instance multiplier} 590 560 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 180 3 0 {name=l8 sig_type=std_logic lab=gnd}
T {short emitter wire} 490 155 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 180 3 0 {name=l9 sig_type=std_logic lab=gnd}
T {short emitter wire} 1090 155 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 370 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 400 3 0 {name=l10 sig_type=std_logic lab=gnd}
T {tail wire to nmos} 690 375 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -80 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -50 3 0 {name=l11 sig_type=std_logic lab=gnd}
T {output wire across pairs} 1310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -50 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 -20 3 0 {name=l12 sig_type=std_logic lab=gnd}
T {output wire across pairs} 1150 20 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 200 120 0 0 {name=l13 sig_type=std_logic lab=pass1}
C {devices/lab_wire.sym} 800 120 0 0 {name=l14 sig_type=std_logic lab=pass0}
C {devices/lab_wire.sym} 420 340 0 0 {name=l15 sig_type=std_logic lab=tail}
N 120 -180 420 -180 {lab=vcc}
N 420 -180 500 -180 {lab=vcc}
N 120 -120 120 -80 {lab=q_n}
N 120 -80 120 30 {lab=q_n}
N 120 -80 720 -80 {lab=q_n}
N 720 -80 720 30 {lab=q_n}
N 720 -80 1140 -80 {lab=q_n}
N 1140 -80 1200 -80 {lab=q_n}
N 420 -120 420 -110 {lab=q_p}
N 420 -110 420 30 {lab=q_p}
N 420 -110 1020 -110 {lab=q_p}
N 1020 -110 1020 30 {lab=q_p}
N 1020 -110 1300 -110 {lab=q_p}
N 1300 -110 1360 -110 {lab=q_p}
N 0 60 80 60 {lab=d1_p}
N 0 -50 360 -50 {lab=d1_n}
N 360 -50 360 60 {lab=d1_n}
N 360 60 380 60 {lab=d1_n}
N 0 -20 640 -20 {lab=d0_p}
N 640 -20 640 60 {lab=d0_p}
N 640 60 680 60 {lab=d0_p}
N 0 10 940 10 {lab=d0_n}
N 940 10 940 60 {lab=d0_n}
N 940 60 980 60 {lab=d0_n}
N 120 90 120 120 {lab=pass1}
N 120 120 270 120 {lab=pass1}
N 270 120 420 120 {lab=pass1}
N 420 120 420 90 {lab=pass1}
N 420 120 500 120 {lab=pass1}
N 270 120 270 250 {lab=pass1}
N 720 90 720 120 {lab=pass0}
N 720 120 870 120 {lab=pass0}
N 870 120 1020 120 {lab=pass0}
N 1020 120 1020 90 {lab=pass0}
N 1020 120 1100 120 {lab=pass0}
N 870 120 870 250 {lab=pass0}
N 0 280 230 280 {lab=clk_p}
N 0 230 790 230 {lab=clk_n}
N 790 230 790 280 {lab=clk_n}
N 790 280 830 280 {lab=clk_n}
N 270 310 270 340 {lab=tail}
N 270 340 570 340 {lab=tail}
N 570 340 700 340 {lab=tail}
N 700 340 870 340 {lab=tail}
N 870 340 870 310 {lab=tail}
N 570 340 570 400 {lab=tail}
N 0 430 530 430 {lab=nbias}
N 570 460 570 500 {lab=gnd}
N 570 500 640 500 {lab=gnd}
