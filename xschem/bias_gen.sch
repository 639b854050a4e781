v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -220 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 1800 -120 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 1800 -150 0 0 {name=p3 lab=imod_ref}
C {devices/opin.sym} 1800 -180 0 0 {name=p4 lab=ibias_ref}
C {devices/opin.sym} 1800 -210 0 0 {name=p8 lab=ical_mod}
C {devices/opin.sym} 1800 -240 0 0 {name=p9 lab=ical_bias}
C {devices/iopin.sym} 1800 -420 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 140 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} 1080 80 0 0 {name=p7 lab=gnd}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
T {takes iref alone, 100 um2 so its copy holds 0.3 % under mismatch} 150 25 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MDC l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l2 sig_type=std_logic lab=gnd}
T {one vgs above md, biases the cascode of m2} 150 -125 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -150 0 0 {name=MC l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l3 sig_type=std_logic lab=gnd}
T {matches mdc, holds the m2 drain at the md drain} 490 -95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=M1 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {two tail fingers, 50 ua each, from a copy of iref} 880 20 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -90 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {3 pf against lane kickback} 765 -65 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M2 l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {copies md, 100 ua to the pmos side} 480 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -330 0 0 {name=M3 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {wide and long, copies hold 1 % from 0.3 to 0.6 v of vsd at every corner} 580 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -330 0 0 {name=M4 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {1:1, 100 ua to dac_mod} 1080 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -330 0 0 {name=M5 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1:1, 100 ua to dac_bias} 1280 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -330 0 0 {name=M8 l=4u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {1:1, 100 ua into the tail diode} 880 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -330 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pf ties gate to source} 485 -335 0 1 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1000 -90 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {wire across the block} 1010 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 -240 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 540 -210 3 0 {name=l10 sig_type=std_logic lab=gnd}
T {wire across the block} 555 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -330 0 0 {name=M6 l=4u w=1920u ng=192 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {four copies, 400 ua against the dac_mod replica} 1480 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -330 0 0 {name=M7 l=4u w=487.2u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1.5 % wide for its 0.3 v lower drain} 1680 -465 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 300 -60 0 0 {name=l13 sig_type=std_logic lab=refd}
C {devices/lab_wire.sym} 460 -80 1 0 {name=l14 sig_type=std_logic lab=sink}
C {devices/lab_wire.sym} 760 -270 0 0 {name=l15 sig_type=std_logic lab=pbias}
N 500 -420 620 -420 {lab=vdd}
N 620 -420 920 -420 {lab=vdd}
N 920 -420 1120 -420 {lab=vdd}
N 1120 -420 1320 -420 {lab=vdd}
N 1320 -420 1520 -420 {lab=vdd}
N 1520 -420 1720 -420 {lab=vdd}
N 1720 -420 1800 -420 {lab=vdd}
N 500 -420 500 -360 {lab=vdd}
N 620 -420 620 -360 {lab=vdd}
N 920 -420 920 -360 {lab=vdd}
N 1120 -420 1120 -360 {lab=vdd}
N 1320 -420 1320 -360 {lab=vdd}
N 1520 -420 1520 -360 {lab=vdd}
N 1720 -420 1720 -360 {lab=vdd}
N 460 -270 500 -270 {lab=pbias}
N 500 -270 540 -270 {lab=pbias}
N 540 -270 580 -270 {lab=pbias}
N 580 -270 620 -270 {lab=pbias}
N 620 -270 880 -270 {lab=pbias}
N 880 -270 1080 -270 {lab=pbias}
N 1080 -270 1280 -270 {lab=pbias}
N 1280 -270 1480 -270 {lab=pbias}
N 1480 -270 1680 -270 {lab=pbias}
N 460 -270 460 -180 {lab=pbias}
N 500 -300 500 -270 {lab=pbias}
N 580 -330 580 -270 {lab=pbias}
N 620 -300 620 -270 {lab=pbias}
N 880 -330 880 -270 {lab=pbias}
N 1080 -330 1080 -270 {lab=pbias}
N 1280 -330 1280 -270 {lab=pbias}
N 1480 -330 1480 -270 {lab=pbias}
N 1680 -330 1680 -270 {lab=pbias}
N 920 -300 920 -120 {lab=nbias}
N 920 -120 920 -80 {lab=nbias}
N 780 -120 860 -120 {lab=nbias}
N 860 -120 920 -120 {lab=nbias}
N 860 -120 860 -50 {lab=nbias}
N 860 -50 880 -50 {lab=nbias}
N 920 -120 1000 -120 {lab=nbias}
N 1000 -120 1800 -120 {lab=nbias}
N 1120 -300 1120 -150 {lab=imod_ref}
N 1120 -150 1800 -150 {lab=imod_ref}
N 1320 -300 1320 -180 {lab=ibias_ref}
N 1320 -180 1800 -180 {lab=ibias_ref}
N 1520 -300 1520 -210 {lab=ical_mod}
N 1520 -210 1800 -210 {lab=ical_mod}
N 1720 -300 1720 -240 {lab=ical_bias}
N 1720 -240 1800 -240 {lab=ical_bias}
N 0 -220 160 -220 {lab=iref}
N 160 -220 220 -220 {lab=iref}
N 220 -220 400 -220 {lab=iref}
N 220 -220 220 -180 {lab=iref}
N 160 -220 160 -150 {lab=iref}
N 160 -150 180 -150 {lab=iref}
N 400 -220 400 -150 {lab=iref}
N 400 -150 420 -150 {lab=iref}
N 220 -120 220 -60 {lab=refd}
N 220 -60 220 -30 {lab=refd}
N 160 -60 220 -60 {lab=refd}
N 160 -60 160 0 {lab=refd}
N 160 0 180 0 {lab=refd}
N 220 -60 400 -60 {lab=refd}
N 400 -60 400 0 {lab=refd}
N 400 0 420 0 {lab=refd}
N 460 -120 460 -30 {lab=sink}
N 220 30 220 80 {lab=gnd}
N 460 30 460 80 {lab=gnd}
N 780 -60 780 80 {lab=gnd}
N 920 -20 920 80 {lab=gnd}
N 1000 -60 1000 80 {lab=gnd}
N 220 80 460 80 {lab=gnd}
N 460 80 780 80 {lab=gnd}
N 780 80 920 80 {lab=gnd}
N 920 80 1000 80 {lab=gnd}
N 1000 80 1080 80 {lab=gnd}
