from suilo import crossed

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.temp -20
.param vdd=1.14
.param vcc=2.375
"""

DECK = """block at tt
.lib cornerMOSlv.lib mos_tt
.include build/netlist/block.spice
.temp 25
.param vdd_level=1.2 vcc_level=2.5 edge=60p
vcc vcc 0 2.5
vcollector collector 0 2.35
vdata data 0 pwl(0 0 4.12n 1.2 8n 1.2)
vhold hold 0 0.433
vanode anode 0 3.3
xdut data hold vcc 0 block
.tran 5p 2n
"""

LOW = {"vdd": 1.14, "vcc": 2.375, "vanode": 3.135}


def test_corner_lines_replace_the_deck_own():
    lines = crossed.corner_deck(DECK, HEADER, LOW, "/run/cells.spice").splitlines()
    assert lines[0] == "block at tt"
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in lines
    assert ".temp -20" in lines
    assert not any(line.startswith(".lib cornerMOSlv.lib mos_tt") or line == ".temp 25" for line in lines)
    assert not any(line.startswith(".param vdd=") or line.startswith(".param vcc=") for line in lines)
    assert ".include /run/cells.spice" in lines
    assert not any("build/netlist" in line for line in lines)


def test_supply_levels_follow_the_corner():
    lines = crossed.corner_deck(DECK, HEADER, LOW, "/run/cells.spice").splitlines()
    assert ".param vdd_level=1.14 vcc_level=2.375 edge=60p" in lines
    assert "vcc vcc 0 2.375" in lines
    assert "vcollector collector 0 2.225" in lines
    assert "vdata data 0 pwl(0 0 4.12n 1.14 8n 1.14)" in lines
    assert "vhold hold 0 0.433" in lines
    assert "vanode anode 0 3.135" in lines
    assert "xdut data hold vcc 0 block" in lines


def test_every_continuation_line_of_a_source_moves():
    deck = """block at tt
vdata data 0 pwl(0 2.2 10p 2.5
+ 20p 2.5 30p 2.2
+ 40p 2.2 50p 2.5)
.meas tran level avg v(data)
+ from=2.2n to=2.5n
"""
    lines = crossed.corner_deck(deck, HEADER, LOW, "/run/cells.spice").splitlines()
    assert "vdata data 0 pwl(0 2.075 10p 2.375" in lines
    assert "+ 20p 2.375 30p 2.075" in lines
    assert "+ 40p 2.075 50p 2.375)" in lines
    assert "+ from=2.2n to=2.5n" in lines


def test_expressions_keep_their_numbers():
    line = "vclk clk 0 pulse(0 1.2 {period/2} 0.2n 0.2n {period/2-0.2n} {period}) 2.2 '2.4*x'"
    assert crossed.shift_line(line, LOW) == "vclk clk 0 pulse(0 1.14 {period/2} 0.2n 0.2n {period/2-0.2n} {period}) 2.075 '2.4*x'"


def test_levels_move_up_as_well():
    high = {"vdd": 1.26, "vcc": 2.625, "vanode": 3.465}
    assert crossed.shift_level("2.35", high) == "2.475"
    assert crossed.shift_level("1.2", high) == "1.26"
    assert crossed.shift_level("1.9", high) == "1.9"


def test_figures_and_failed_measures():
    log = """Error: measure  bad  trig(TRIG) : out of interval
 .meas tran bad trig v(a) val=2 rise=1 targ v(a) val=0.5 fall=1 failed!
good                =  1.000000e+00
derived             =   failed
delay_slot0         =  3.266051e-10 targ=  1.236090e-08 trig=  1.203173e-08
"""
    found, failed = crossed.figures(log)
    assert found == {"good": 1.0, "delay_slot0": 3.266051e-10}
    assert failed == ["bad", "derived"]


def test_no_figure_in_an_empty_log():
    assert crossed.figures("") == ({}, [])
