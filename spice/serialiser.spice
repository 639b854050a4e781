.subckt serialiser s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n
+ ck2_p ck2_n ck4_p ck4_n ck8_p ck8_n out_p out_n nbias vcc gnd

* 2 ghz muxes, stream a+2b on d0 and a+2b+4 on d1
xm2_00 s0_p s0_n s4_p s4_n ck2_p ck2_n n00_p n00_n nbias vcc gnd mux2_cml m=3
xm2_01 s2_p s2_n s6_p s6_n ck2_p ck2_n n01_p n01_n nbias vcc gnd mux2_cml m=3
xm2_10 s1_p s1_n s5_p s5_n ck2_p ck2_n n10_p n10_n nbias vcc gnd mux2_cml m=3
xm2_11 s3_p s3_n s7_p s7_n ck2_p ck2_n n11_p n11_n nbias vcc gnd mux2_cml m=3

* 4 ghz muxes
xm4_0 n00_p n00_n n01_p n01_n ck4_p ck4_n n0_p n0_n nbias vcc gnd mux2_cml m=5
xm4_1 n10_p n10_n n11_p n11_n ck4_p ck4_n n1_p n1_n nbias vcc gnd mux2_cml m=5

* 8 ghz final mux, even bits on d0
xfinal n0_p n0_n n1_p n1_n ck8_p ck8_n out_p out_n nbias vcc gnd final_mux

* wires between stages
xw00p n00_p gnd cparasitic C=8f
xw00n n00_n gnd cparasitic C=8f
xw01p n01_p gnd cparasitic C=8f
xw01n n01_n gnd cparasitic C=8f
xw10p n10_p gnd cparasitic C=8f
xw10n n10_n gnd cparasitic C=8f
xw11p n11_p gnd cparasitic C=8f
xw11n n11_n gnd cparasitic C=8f
xw0p n0_p gnd cparasitic C=10f
xw0n n0_n gnd cparasitic C=10f
xw1p n1_p gnd cparasitic C=10f
xw1n n1_n gnd cparasitic C=10f
.ends serialiser
