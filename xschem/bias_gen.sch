v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -200 -400 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -200 -370 0 0 {name=p3 lab=imod_ref}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=ibias_ref}
C {devices/opin.sym} -200 -220 0 0 {name=p8 lab=ical_mod}
C {devices/opin.sym} -200 -190 0 0 {name=p9 lab=ical_bias}
C {devices/iopin.sym} -200 -310 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -200 -250 0 0 {name=p7 lab=gnd}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MD l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {takes iref alone, 100 um2 so its copy holds 0.3 % under mismatch} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MDC l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l55 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {one vgs above md, biases the cascode of m2} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MC l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l59 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {matches mdc, holds the m2 drain at the md drain} 440 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {two tail fingers, 50 ua each, from a copy of iref} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 160 30 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {3 pf against lane kickback} 180 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=refd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {copies md, 100 ua to the pmos side} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {wide and long, copies hold 1 % from 0.3 to 0.6 v of vsd at every corner} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 sig_type=std_logic lab=imod_ref}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1:1, 100 ua to dac_mod} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l23 sig_type=std_logic lab=ibias_ref}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1:1, 100 ua to dac_bias} 740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M8 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1:1, 100 ua into the tail diode} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=pbias}
T {0.5 pf ties gate to source} 620 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {wire across the block} 1020 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -150 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {wire across the block} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M6 l=4u w=1920u ng=192 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l43 sig_type=std_logic lab=ical_mod}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {four copies, 400 ua against the dac_mod replica} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M7 l=4u w=487.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l47 sig_type=std_logic lab=ical_bias}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1.5 % wide for its 0.3 v lower drain} 1140 -260 0 0 0.2 0.2 {}
