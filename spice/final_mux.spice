.subckt final_mux d0_p d0_n d1_p d1_n clk_p clk_n q_p q_n nbias vcc gnd

* d0 path, one latch open while the clock is high
xl0 d0_p d0_n clk_p clk_n a0_p a0_n nbias vcc gnd cml_latch m=10

* d1 path, two latches so that d1 follows d0 by half a period
xl1a d1_p d1_n clk_p clk_n b1_p b1_n nbias vcc gnd cml_latch m=10
xl1b b1_p b1_n clk_n clk_p b2_p b2_n nbias vcc gnd cml_latch m=10

* selector, d0 while the clock is low
xsel a0_p a0_n b2_p b2_n clk_p clk_n q_p q_n nbias vcc gnd cml_sel m=10

* wires between the cells
xwire_a0_p a0_p gnd cparasitic C=20f
xwire_a0_n a0_n gnd cparasitic C=20f
xwire_b1_p b1_p gnd cparasitic C=20f
xwire_b1_n b1_n gnd cparasitic C=20f
xwire_b2_p b2_p gnd cparasitic C=20f
xwire_b2_n b2_n gnd cparasitic C=20f
xwire_clk_p clk_p gnd cparasitic C=30f
xwire_clk_n clk_n gnd cparasitic C=30f

.ends final_mux
