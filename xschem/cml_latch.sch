v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=d_p}
C {devices/ipin.sym} 0 -50 0 0 {name=p2 lab=d_n}
C {devices/ipin.sym} 0 220 0 0 {name=p3 lab=clk_p}
C {devices/ipin.sym} 0 170 0 0 {name=p4 lab=clk_n}
C {devices/opin.sym} 1360 -110 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} 1200 -80 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} 0 370 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} 500 -180 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 640 440 0 0 {name=p9 lab=gnd}

C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=R1 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.25 ma at 1.2 k gives 0.3 v} 105 -155 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=R2 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches r1 for balance} 405 -155 0 1 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {data pair, nx=1 at 0.25 ma} 70 25 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {data pair, nx=1 at 0.25 ma} 370 25 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {hold pair, same as data pair} 670 25 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {hold pair, same as data pair} 970 25 0 1 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 250 220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 220 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 220 245 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 220 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 870 220 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 820 245 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 550 370 0 0 {name=M1 l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {five 5u tail fingers, 0.25 ma} 590 470 0 0 0.2 0.2 {}
T {fingers are set with ng, not m: ngspice overwrites a device m
when the cell is placed with an instance multiplier} 590 500 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 500 90 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 120 3 0 {name=l34 sig_type=std_logic lab=gnd}
T {short emitter wire} 490 95 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 90 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 3 0 {name=l36 sig_type=std_logic lab=gnd}
T {short emitter wire} 1090 95 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 310 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 340 3 0 {name=l38 sig_type=std_logic lab=gnd}
T {tail wire to nmos} 690 315 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -80 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -50 3 0 {name=l40 sig_type=std_logic lab=gnd}
T {load and feedback wire} 1310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -50 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 -20 3 0 {name=l42 sig_type=std_logic lab=gnd}
T {load and feedback wire} 1150 20 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 200 60 0 0 {name=l1 sig_type=std_logic lab=track}
C {devices/lab_wire.sym} 800 60 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 420 280 0 0 {name=l3 sig_type=std_logic lab=tail}
N 120 -180 420 -180 {lab=vcc}
N 420 -180 500 -180 {lab=vcc}
N 120 -120 120 -80 {lab=q_n}
N 120 -80 120 -30 {lab=q_n}
N 120 -80 720 -80 {lab=q_n}
N 720 -80 720 -30 {lab=q_n}
N 720 -80 940 -80 {lab=q_n}
N 940 -80 940 0 {lab=q_n}
N 940 0 980 0 {lab=q_n}
N 940 -80 1140 -80 {lab=q_n}
N 1140 -80 1200 -80 {lab=q_n}
N 420 -120 420 -110 {lab=q_p}
N 420 -110 420 -30 {lab=q_p}
N 420 -110 640 -110 {lab=q_p}
N 640 -110 640 0 {lab=q_p}
N 640 0 680 0 {lab=q_p}
N 640 -110 1020 -110 {lab=q_p}
N 1020 -110 1020 -30 {lab=q_p}
N 1020 -110 1300 -110 {lab=q_p}
N 1300 -110 1360 -110 {lab=q_p}
N 0 0 80 0 {lab=d_p}
N 0 -50 360 -50 {lab=d_n}
N 360 -50 360 0 {lab=d_n}
N 360 0 380 0 {lab=d_n}
N 120 30 120 60 {lab=track}
N 120 60 270 60 {lab=track}
N 270 60 420 60 {lab=track}
N 420 60 420 30 {lab=track}
N 420 60 500 60 {lab=track}
N 270 60 270 190 {lab=track}
N 720 30 720 60 {lab=hold}
N 720 60 870 60 {lab=hold}
N 870 60 1020 60 {lab=hold}
N 1020 60 1020 30 {lab=hold}
N 1020 60 1100 60 {lab=hold}
N 870 60 870 190 {lab=hold}
N 0 220 230 220 {lab=clk_p}
N 0 170 790 170 {lab=clk_n}
N 790 170 790 220 {lab=clk_n}
N 790 220 830 220 {lab=clk_n}
N 270 250 270 280 {lab=tail}
N 270 280 570 280 {lab=tail}
N 570 280 700 280 {lab=tail}
N 700 280 870 280 {lab=tail}
N 870 280 870 250 {lab=tail}
N 570 280 570 340 {lab=tail}
N 0 370 530 370 {lab=nbias}
N 570 400 570 440 {lab=gnd}
N 570 440 640 440 {lab=gnd}
