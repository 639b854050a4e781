v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d0 path} 200 -520 0 0 0.3 0.3 {}
T {d1 path, two latches so that d1 follows d0 by half a period} 200 -20 0 0 0.3 0.3 {}
T {selector} 1100 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -360 0 0 {name=p1 lab=d0_p}
C {devices/ipin.sym} 0 -340 0 0 {name=p2 lab=d0_n}
C {devices/ipin.sym} 0 140 0 0 {name=p3 lab=d1_p}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=d1_n}
C {devices/ipin.sym} 0 440 0 0 {name=p5 lab=clk_p}
C {devices/ipin.sym} 0 480 0 0 {name=p6 lab=clk_n}
C {devices/opin.sym} 1500 -160 0 0 {name=p7 lab=q_p}
C {devices/opin.sym} 1500 -140 0 0 {name=p8 lab=q_n}
C {devices/ipin.sym} 0 640 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} 0 700 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} 0 740 0 1 {name=p11 lab=gnd}

C {cml_latch.sym} 300 -300 0 0 {name=xl0 m=10}
T {d0 latch, open while the clock is high; m=10 gives 2.5 ma for 8 ghz edges} 180 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l1 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l2 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 200 -240 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 300 -400 1 0 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -200 3 0 {name=l5 sig_type=std_logic lab=gnd}

C {cml_latch.sym} 300 200 0 0 {name=xl1a m=10}
T {first d1 latch, as xl0} 180 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 220 0 0 {name=l6 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 200 240 0 0 {name=l7 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 200 260 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 300 100 1 0 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 300 3 0 {name=l10 sig_type=std_logic lab=gnd}

C {cml_latch.sym} 700 200 0 0 {name=xl1b m=10}
T {second d1 latch on the swapped clock, as xl0} 580 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 220 0 0 {name=l11 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 600 240 0 0 {name=l12 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 600 260 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 100 1 0 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 300 3 0 {name=l15 sig_type=std_logic lab=gnd}

C {cml_sel.sym} 1200 -100 0 0 {name=xsel m=10}
T {d0 while the clock is low; m=10 as the latches} 1080 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l16 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l17 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1200 -200 1 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 0 3 0 {name=l20 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cpara.sym} 700 -420 2 0 {name=wire_a0_p model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 -450 1 0 {name=l21 sig_type=std_logic lab=gnd}
T {route to the selector} 720 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 -280 0 0 {name=wire_a0_n model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 760 -250 3 0 {name=l22 sig_type=std_logic lab=gnd}
T {route to the selector} 780 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 80 2 0 {name=wire_b1_p model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 50 1 0 {name=l23 sig_type=std_logic lab=gnd}
T {latch to latch} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 220 0 0 {name=wire_b1_n model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 540 250 3 0 {name=l24 sig_type=std_logic lab=gnd}
T {latch to latch} 440 260 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 80 2 0 {name=wire_b2_p model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 880 50 1 0 {name=l25 sig_type=std_logic lab=gnd}
T {route to the selector} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 220 0 0 {name=wire_b2_n model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 940 250 3 0 {name=l26 sig_type=std_logic lab=gnd}
T {route to the selector} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 380 2 0 {name=wire_clk_p model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 80 350 1 0 {name=l27 sig_type=std_logic lab=gnd}
T {clock spine to four cells} 100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 540 0 0 {name=wire_clk_n model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 60 570 3 0 {name=l28 sig_type=std_logic lab=gnd}
T {clock spine to four cells} 80 530 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 600 -360 0 0 {name=l29 sig_type=std_logic lab=a0_p}
C {devices/lab_wire.sym} 600 -340 0 0 {name=l30 sig_type=std_logic lab=a0_n}
C {devices/lab_wire.sym} 440 140 0 0 {name=l31 sig_type=std_logic lab=b1_p}
C {devices/lab_wire.sym} 440 160 0 0 {name=l32 sig_type=std_logic lab=b1_n}
C {devices/lab_wire.sym} 1000 140 0 0 {name=l33 sig_type=std_logic lab=b2_p}
C {devices/lab_wire.sym} 1000 160 0 0 {name=l34 sig_type=std_logic lab=b2_n}
C {devices/lab_pin.sym} 160 440 0 1 {name=l35 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 160 480 0 1 {name=l36 sig_type=std_logic lab=clk_n}
N 0 -360 200 -360 {lab=d0_p}
N 0 -340 200 -340 {lab=d0_n}
N 0 140 200 140 {lab=d1_p}
N 0 160 200 160 {lab=d1_n}
N 400 -360 700 -360 {lab=a0_p}
N 700 -360 1000 -360 {lab=a0_p}
N 700 -360 700 -390 {lab=a0_p}
N 1000 -360 1000 -160 {lab=a0_p}
N 1000 -160 1100 -160 {lab=a0_p}
N 400 -340 760 -340 {lab=a0_n}
N 760 -340 980 -340 {lab=a0_n}
N 760 -340 760 -310 {lab=a0_n}
N 980 -340 980 -140 {lab=a0_n}
N 980 -140 1100 -140 {lab=a0_n}
N 400 140 460 140 {lab=b1_p}
N 460 140 600 140 {lab=b1_p}
N 460 140 460 110 {lab=b1_p}
N 400 160 540 160 {lab=b1_n}
N 540 160 600 160 {lab=b1_n}
N 540 160 540 190 {lab=b1_n}
N 800 140 880 140 {lab=b2_p}
N 880 140 1040 140 {lab=b2_p}
N 880 140 880 110 {lab=b2_p}
N 1040 140 1040 -120 {lab=b2_p}
N 1040 -120 1100 -120 {lab=b2_p}
N 800 160 940 160 {lab=b2_n}
N 940 160 1060 160 {lab=b2_n}
N 940 160 940 190 {lab=b2_n}
N 1060 160 1060 -100 {lab=b2_n}
N 1060 -100 1100 -100 {lab=b2_n}
N 1300 -160 1500 -160 {lab=q_p}
N 1300 -140 1500 -140 {lab=q_n}
N 0 440 80 440 {lab=clk_p}
N 80 440 160 440 {lab=clk_p}
N 80 440 80 410 {lab=clk_p}
N 0 480 60 480 {lab=clk_n}
N 60 480 160 480 {lab=clk_n}
N 60 480 60 510 {lab=clk_n}
