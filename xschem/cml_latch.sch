v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=d_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=d_n}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=clk_p}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=clk_n}
C {devices/opin.sym} -200 -400 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -200 -370 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -200 -340 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -200 -310 0 0 {name=p9 lab=gnd}

C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=R1 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=q_n}
T {0.25 ma at 1.2 k gives 0.3 v} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -300 0 0 {name=R2 w=0.5e-6 l=2.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 sig_type=std_logic lab=q_p}
T {matches r1 for balance} 240 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {data pair, nx=1 at 0.25 ma} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l9 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l11 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {data pair, nx=1 at 0.25 ma} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l13 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {hold pair, same as data pair} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l17 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l18 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {hold pair, same as data pair} 540 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l21 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 80 0 0 0 {name=l22 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 120 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 0 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l25 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {clock pair steers the full tail} 440 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M1 l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 150 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 180 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 150 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {five 5u tail fingers, 0.25 ma} 340 170 0 0 0.2 0.2 {}
T {fingers are set with ng, not m: ngspice overwrites a device m
when the cell is placed with an instance multiplier} 340 200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 -150 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l33 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {short emitter wire} 820 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l35 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {short emitter wire} 920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {tail wire to nmos} 1020 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l39 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {load and feedback wire} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l41 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {load and feedback wire} 920 -10 0 0 0.2 0.2 {}
