# run by make layout after kit_cells.py; with esd=0 in the environment the ESD diodes are left out
# readonly keeps the kit cells' own layers, which Magic would otherwise redraw without EXTBlock
gds readonly true
gds rescale false
gds read build/layout/kit_cells.gds
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
units microns
load output_stage -silent

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}
proc rect {layers x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# pad pair Q1 left, dump pair Q2 right, mirrored about x 31.38; cascodes Q3 over Q2
place os_npn 0 0
place os_npn 16 0
place os_npn 32 0
place os_npn 48 0
place os_npn 32 13
place os_npn 48 13
place os_r1 42 26
place os_r2 67 15.5
place os_r3 67 0
place os_r4 64 -1
place os_r5 -4 -1
place os_c1 3 14
set esd [expr {[info exists ::env(esd)] ? $::env(esd) : 1}]
if {$esd} {
    place diodevss_2kv -30 0
    place diodevdd_2kv -16 0
}
foreach x {-10 10 40 70} { place ptap1 $x -4.64 }

# ground bus with the substrate taps under it
rect metal1 -33 -5 68 -3.5
# tail, emitters of Q1 and Q2
rect metal2 2.7 5 60.06 6.2
# bases
rect metal1 3.345 1.45 27.415 2.1
rect metal1 35.345 1.45 59.415 2.1
# cascode_bias, Q3 bases to the R2 R3 divider and the MIM's top plate
rect metal1 29 14.45 67.98 15.1
rect metal1 67.02 9.92 67.98 15.37
# TopMetal1 0.42 beyond TopVia1 (TV1.d)
rect metal6 27 14.5 31.5 17.5
rect {via1 via2 via3 via4 via5} 29 15 31 17
# MIM bottom plate to ground
rect metal5 2.4 -5 4.4 14
rect {via1 via2 via3 via4} 2.4 -5 4.4 -3.5
# casc, Q2 collectors to Q3 emitters and R4
rect metal1 34.7 9.1 64.48 9.75
rect {via1 metal2} 38 9.1 39 9.75
rect {via1 metal2} 54 9.1 55 9.75
rect metal2 38 9.1 39 16.5
rect metal2 54 9.1 55 16.5
rect metal1 64.02 3.03 64.48 9.75
# dump, Q3 collectors to R1
rect metal1 34.7 22.1 60.06 22.75
rect metal1 46 22.1 48 25.87
# vcc, R1 and R2
rect metal1 42.02 27.78 67.98 29.5
rect metal1 67.02 17.29 67.98 29.5
# resistor ends on ground
rect metal1 64.02 -5 64.48 -1.13
rect metal1 67.02 -5 67.98 -0.13
rect metal1 -3.98 -5 -3.52 -1.15
# pad, Q1 collectors to R5 and the ESD diodes on metal3
rect metal1 -3 9.1 28.06 9.75
rect via1 -3 9.1 -2 9.75
rect metal2 -3 9.1 -2 15.3
rect via1 -3 14.6 -2 15.3
rect metal1 -3.98 14.6 -2 15.3
rect via2 -3 11 -2 12
rect metal3 -31.8 16 -2 18
rect metal3 -3 11 -2 18
rect via2 -31.8 16 -30.3 18
rect via2 -17.9 16 -16.4 18
# diode grounds, D1 on its right comb, D2 on its ring
rect metal2 -20.2 -5 -19.1 4
rect via1 -20.2 -4.8 -19.1 -3.7
rect metal1 -14 -5 -8 0.4
# vanode, D2's right comb to D1's ring
rect metal2 -6.2 33 -5.1 39.5
rect metal2 -26 38 -5.1 39.5
rect {metal1 via1} -26 38 -24 39.5
rect metal1 -26 36.5 -24 39.5

foreach {name layer x y} {
    in_p metal1 14 1.775
    in_n metal1 47 1.775
    pad metal1 15 9.425
    tail metal2 31.4 5.6
    vcc metal1 55 28.6
    vanode metal2 -15 38.75
    gnd metal1 31 -4.25
} {
    box $x $y $x $y
    label $name c $layer
    port make
}
file mkdir build/layout/core
gds write [expr {$esd ? "build/layout/output_stage.gds" : "build/layout/core/output_stage.gds"}]
quit -noprompt
