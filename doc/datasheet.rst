Suilo lane datasheet
====================

Suilo is one 16 Gb/s NRZ transmitter lane in IHP SG13G2 that drives the cathode of a VCSEL.
It serves detector readout links, where the time from a data word to light must be short
and the same after every reset. The lane takes a 128-bit word at 125 MHz and sends it bit 0
first. Its data path has a fixed depth and no FIFO, so a word always reaches the pad after
the same number of clock edges.

Overview
--------

The lane has two parts. tx_logic is SystemVerilog clocked by ph0 at 1.2 V. It halves each
word into two 64-bit words at 250 MHz, holds the registers, and runs the power-up
sequencer, the calibration of both current DACs and the duty training. suilo_lane is the
analog part, hand-written SPICE above xschem leaf cells. Eight CMOS 8:1 muxes at 1.2 V,
clocked by eight 250 MHz phases, give eight 2 Gb/s streams. A tree of npn13G2 CML latches
and 2:1 selectors at 2.5 V takes them to 16 Gb/s on bench clocks of 2, 4 and 8 GHz, and its
last stage is a half-rate mux at 8 GHz. A two-stage limiting amplifier drives an
open-collector output stage. One collector sinks the VCSEL cathode at the pad, and the
other feeds an on-chip 50 Ohm pull-up to vcc.

::

   word[127:0] 125 MHz -> tx_logic -> 64 bits, 250 MHz -> 8 x mux8_cmos -> 8 x lvl_cmos2cml -> 4 x mux2_cml (2 GHz)
      -> 2 x mux2_cml (4 GHz) -> final_mux (8 GHz) -> limiting_amp (offset trim) -> output_stage -> pad
      -> trace (4 dB at 8 GHz) -> VCSEL
   clkbuf_2g, clkbuf_4g, clkbuf_8g (duty trim) <- bench clocks
   bias_gen <- iref      dac_mod, dac_bias, cal_comparator, duty_detector <-> tx_logic

The technique is pipelined serialisation with no FIFO. The 64-bit output register of
tx_logic is split, so its bits 0 to 31 leave on the rising edge of ph0 and bits 32 to 63 on
its falling edge. mux8_cmos holds each slot in latches timed by ph3 and ph7, away from the
edges that launch the bits (design notes, CMOS serialiser and clock window). The gearbox
takes its half select from clk_word sampled on the falling edge of ph0 rather than from a
toggle register, so every reset gives the same word alignment and the same latency.

The VCSEL current is the bias current when a 0 is sent and the sum of the bias and the
modulation current when a 1 is sent. dac_mod sets the modulation current from 2 to 10 mA in
64 codes through the output pair's tail, and dac_bias sets the bias current from 1 to 3 mA
in 32 codes through an npn13G2v sink on the pad. After reset tx_logic calibrates both DACs
against the reference current and trains the duty trim of the 8 GHz clock buffer and the
offset trim of the limiting amplifier from a detector on the pad. The lane needs no
register write to start sending.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - nominal
     - max
     - feeds
   * - vdd (V)
     - 1.14
     - 1.2
     - 1.26
     - tx_logic, mux8_cmos, the DACs, bias_gen, cal_comparator and the trims
   * - vcc (V)
     - 2.375
     - 2.5
     - 2.625
     - HBT circuits from the level shifters' outputs to the output stage, and the duty detector
   * - vanode (V)
     - 3.135
     - 3.3
     - 3.465
     - the module's VCSEL rail, seen by the pad's ESD up-diode
   * - temperature (C)
     - -20
     - 25
     - 85
     -

Sign-off runs at the corners tt, ss_hot, ss_cold and ff_cold, defined in
``signoff/suilo.limits.toml``. They pair the slow process with the low supplies at both ends
of the temperature range, and the fast process with the high supplies at the cold end.

Every clock comes from the bench, so their phases are fixed by the bench. The benches drive
them as below.

.. list-table::
   :header-rows: 1

   * - clock
     - frequency
     - level
     - bench source
   * - ph0 to ph7
     - 250 MHz, 50% duty, ph k rising k x 500 ps after ph0
     - 0 to vdd, 60 ps edges
     - 100 Ohm
   * - ck2_p, ck2_n
     - 2 GHz
     - CML, each side between vcc and 0.3 V below it, 60 ps edges
     - 50 Ohm on each side
   * - ck4_p, ck4_n
     - 4 GHz
     - as ck2, 40 ps edges
     - 50 Ohm on each side
   * - ck8_p, ck8_n
     - 8 GHz
     - as ck2, 25 ps edges
     - 50 Ohm on each side
   * - clk_word
     - 125 MHz
     - CMOS at vdd
     - logic bench, rising edges on every other rising edge of ph0

The falling edge of each CML clock must lie inside its clock window, timed after a rising
edge of any ph between the mid-points of the benches' source edges, ahead of the phases'
100 Ohm and the clocks' 50 Ohm. The window is not timed at the lane's pins: a phase
reaches its pin later than its source through its 100 Ohm, so clocks timed at the pins lie
earlier after ph than the window gives. The window is common to the four corners, and it
is given with its centre, where the lane runs, in the clock window table of the README's
Results section. The 8 GHz window holds with clkbuf_8g at duty code 32, and a trained duty
code moves the 8 GHz edge as well. The lane and window benches feed the CML clocks at 50%
duty. The duty bench feeds the 8 GHz clock at 45%, the duty that the specification names
for duty correction, and clkbuf_8g's trim is centred on that clock.

The reference current iref is 100 uA into the iref pin, where bias_gen's diode takes it
alone. bias_gen copies it to both DACs and to the calibration reference, so the calibrated
currents follow iref.

The VCSEL and the channel are those of the specification. The channel is a 50 Ohm package
trace with 4 dB of loss at 8 GHz, modelled as an RLGC ladder with skin and dielectric
loss, behind 150 fF of pad and ESD capacitance. On the schematics the IP's own devices
give all but 1 fF of it at 1 GHz and tt, and the benches add that 1 fF with the kit's
cparasitic. With the drawn output stage's extracted netlist in place of its schematic the
IP alone puts more than 150 fF on the pad at tt (README, Blocks), so a package budget
taken from the schematic's figure falls short. The VCSEL has its anode on vanode and is
modelled as a 1.5 V threshold, 50 Ohm in series and a 250 fF junction, and its current is
read through that resistance. The pad is not terminated on chip, so the trace is matched
only at its VCSEL end. These parts belong to the benches (``benches/parts``) and are not
part of the IP.

Ports
-----

tx_logic
~~~~~~~~

Every register of tx_logic is clocked by ph0. The ports from ``out_word`` down connect to
suilo_lane inside the IP.

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - timing
     - description
   * - ph0
     - in
     - 1
     -
     - 250 MHz phase that clocks tx_logic
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, asserted at once and released on the second rising edge of ph0 after it rises
   * - clk_word
     - in
     - 1
     - sampled on the falling edge of ph0
     - 125 MHz word clock, selects which half of the word is sent
   * - word
     - in
     - 128
     - captured on a rising edge of ph0
     - data word, bit 0 sent first
   * - reg_addr
     - in
     - 4
     - rising edge of ph0
     - register address
   * - reg_wdata
     - in
     - 8
     - rising edge of ph0
     - write data
   * - reg_we
     - in
     - 1
     - rising edge of ph0
     - write enable, one write for each rising edge at which it is high
   * - reg_rdata
     - out
     - 8
     - combinational from reg_addr
     - read data
   * - out_word
     - out
     - 64
     - bits 0 to 31 on the rising edge of ph0, bits 32 to 63 on the falling edge
     - the lane's w0 to w63
   * - mod_code, bias_code
     - out
     - 6, 5
     - rising edge of ph0
     - DAC codes, held at their reset values until both calibrations have ended
   * - mod_trim, bias_trim
     - out
     - 5, 5
     - rising edge of ph0
     - DAC gain trims, loaded at the end of each calibration
   * - mod_rtrim, bias_rtrim
     - out
     - 5, 5
     - rising edge of ph0
     - replica trims, stepped during calibration
   * - en
     - out
     - 1
     - rising edge of ph0
     - enable of both DACs, from the ctrl register
   * - duty_code
     - out
     - 6
     - rising edge of ph0
     - clkbuf_8g duty trim
   * - la_trim
     - out
     - 5
     - rising edge of ph0
     - limiting_amp offset trim, 16 at the middle
   * - cal_sel
     - out
     - 1
     - rising edge of ph0
     - replica at cal_comparator, 0 for dac_mod and 1 for dac_bias
   * - cal_clk
     - out
     - 1
     - high for one cycle for each compare
     - clock of cal_comparator
   * - cal_high
     - in
     - 1
     - read one cycle after cal_clk falls
     - 1 when the replica carries more than the reference
   * - chop
     - out
     - 1
     - rising edge of ph0
     - duty detector's chopper, straight at 0 and crossed at 1
   * - duty_clk
     - out
     - 1
     - high for one cycle for each decision
     - clock of the duty detector's comparator
   * - duty_high
     - in
     - 1
     - read one cycle after duty_clk falls
     - duty detector's decision
   * - duty_sample_one, duty_sample_zero
     - out
     - 1, 1
     - high from the falling to the rising edge of ph0, 6 to 8 ns after the launch of a ones or a zeros word
     - sample the pad at the end of a run of ones or of zeros for the detector's reference
   * - duty_share
     - out
     - 1
     - from two cycles after the last sample to the end of the last la_trim search
     - shorts the two samples into the reference and holds it

suilo_lane
~~~~~~~~~~

The pins of ``spice/suilo_lane.spice`` are listed below in the order of its subcircuit line.
The CMOS pins swing from gnd to vdd, and bit n of each code enters on the pin numbered n.

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - domain
     - description
   * - w0 to w63
     - in
     - vdd
     - from out_word, w(8 s + k) enters slot s of the mux8_cmos of stream k
   * - ph0 to ph7
     - in
     - vdd
     - eight 250 MHz phases
   * - ck2_p, ck2_n, ck4_p, ck4_n, ck8_p, ck8_n
     - in
     - CML at vcc
     - bench clocks of 2, 4 and 8 GHz
   * - duty0 to duty5
     - in
     - vdd
     - duty_code
   * - la0 to la4
     - in
     - vdd
     - la_trim
   * - mod0 to mod5, bias0 to bias4
     - in
     - vdd
     - mod_code and bias_code
   * - modtrim0 to modtrim4, modrtrim0 to modrtrim4
     - in
     - vdd
     - mod_trim and mod_rtrim
   * - biastrim0 to biastrim4, biasrtrim0 to biasrtrim4
     - in
     - vdd
     - bias_trim and bias_rtrim
   * - en, cal_sel, cal_clk
     - in
     - vdd
     - from tx_logic
   * - cal_high
     - out
     - vdd
     - cal_comparator's decision, held while cal_clk is low
   * - chop, sample_one, sample_zero, share, duty_clk
     - in
     - vdd
     - chop, duty_sample_one, duty_sample_zero, duty_share and duty_clk of tx_logic
   * - duty_high
     - out
     - vdd
     - duty detector's decision
   * - iref
     - in
     - current
     - 100 uA reference
   * - pad
     - out
     - open collector
     - VCSEL cathode
   * - vdd, vcc, vanode, gnd
     - supply
     -
     - 1.2 V, 2.5 V, the 3.3 V VCSEL rail and ground

Registers
---------

Registers are written on the rising edge of ph0 while reg_we is high, and read through
reg_rdata from reg_addr. Addresses 10 to 15 read 0, and writes to them or to a read-only
register have no effect.

.. list-table::
   :header-rows: 1

   * - register
     - addr
     - bits
     - access
     - reset
     - meaning
   * - ctrl
     - 0
     - 6:0
     - read and write
     - 0x01
     - control fields, below
   * - mod_code
     - 1
     - 5:0
     - read and write
     - 47
     - modulation current, 2 + code x 8/63 mA
   * - bias_code
     - 2
     - 4:0
     - read and write
     - 16
     - bias current, 1 + code x 2/31 mA
   * - mod_trim
     - 3
     - 4:0
     - read only
     - 16
     - dac_mod gain trim found by calibration
   * - bias_trim
     - 4
     - 4:0
     - read only
     - 16
     - dac_bias gain trim found by calibration
   * - duty_code
     - 5
     - 5:0
     - read and write
     - 32
     - clkbuf_8g duty trim, written by duty training and taken from the bus only while training is idle
   * - status
     - 6
     - 6:0
     - read only
     -
     - status bits, below
   * - state
     - 7
     - 3:0
     - read only
     - 0
     - power-up sequencer state, below
   * - la_trim
     - 8
     - 4:0
     - read only
     - 16
     - limiting_amp offset trim found by duty training
   * - duty_offset
     - 9
     - 3:0
     - read and write
     - 0
     - signed duty_code steps taken off the trained code at the end of the next duty training, read back sign-extended, for duty margin scans

.. list-table::
   :header-rows: 1

   * - ctrl bits
     - field
     - meaning
   * - 0
     - enable
     - 1 turns on both DACs, and at 0 the VCSEL carries only the bleeder's current
   * - 1
     - start_cal
     - writing 1 in the ready state calibrates both DACs again, reads 0
   * - 2
     - start_duty
     - writing 1 in the ready state runs duty training again, reads 0
   * - 3
     - prbs31
     - with source PRBS, 1 selects PRBS31 and 0 PRBS7
   * - 6:4
     - source
     - 0 data, 1 PRBS, 2 1010, 3 0101, 4 the last word repeated, and any other value data

The PRBS generators are x^7 + x^6 + 1 and x^31 + x^28 + 1, reseeded with all ones while they
are not selected, and give 64 bits a cycle, bit 0 first.

A write of mod_code or bias_code whose targets would sum above 12 mA with the other code as
it stands is cut to the highest code that keeps the sum within 12 mA, and sets sum_clamped.
Every write of either code sets or clears sum_clamped. The clamp judges each write against
the other code as it stands, so a code that is lowered is written before one that is raised
(design notes, Logic, Codes written before the bias code). Written codes
reach the DACs only once both calibrations have ended, done or failed, and until then the
DACs run at the reset codes.

Power-up and training
---------------------

After reset the sequencer steps through the states below on its own and ends in ready. The
lengths are cycles of ph0 (4 ns), set by the parameters of tx_logic (``BIAS_SETTLE``,
``CAL_SETTLE``, ``DUTY_SETTLE`` and ``REFERENCE_WORDS``), from which the time-outs follow.

.. list-table::
   :header-rows: 1

   * - state
     - step
     - length in cycles
     - time-out in cycles
   * - 0
     - reset
     - 1
     -
   * - 1
     - bias settling, DACs at the reset codes and mid-scale trims
     - 4096 (16.4 us)
     -
   * - 2
     - dac_mod calibration
     - 5 compares of 515, a sixth at a rail
     - 4128 (16.5 us)
   * - 3
     - dac_bias calibration
     - as dac_mod
     - 4128 (16.5 us)
   * - 4
     - duty training
     - reference 1157, then decisions of 1027
     - 330120 (1.32 ms)
   * - 5
     - ready
     -
     -

On the tables of transistor runs at tt, the logic bench goes from reset to ready in 30952
cycles (124 us), with 20 decisions in the duty loop (logic bench in Icarus, loops closed
around the model). A duty training can take at most 320 decisions.

Calibration finds each DAC's gain trim by a five-step successive approximation on the
replica's own trim (mod_rtrim or bias_rtrim), comparing the replica's current with the
reference through cal_comparator. The main trim is loaded once at the end, so the VCSEL
current does not step during the search. Each compare waits ``CAL_SETTLE`` cycles after a
replica trim step, clocks cal_comparator for one cycle and takes its decision a cycle
later. A result of 0 or 31 gets one more compare at that rail, and a decision that still
points outward fails the calibration.

Duty training first makes the detector's reference. The pattern source sends words of 64
ones and then 64 zeros for ``DUTY_SETTLE`` cycles while the pad's levels settle. Over the
next 64 words of each kind, duty_sample_one and duty_sample_zero sample the pad at the end
of each run, and two cycles after the last sample duty_share shorts the two samples into a
reference at the mid-level of the pad's held levels. duty_code is then searched four times,
on 1010 and on 0101 with the chopper straight and crossed, and set to the mean of the four
trip codes. la_trim is searched twice on words that hold a 1010 block in slots 0 to 3 and a
0101 block in slots 4 to 7, with the chopper straight and crossed, and set to the mean of
its two trip codes. duty_offset is then taken off duty_code. Each search steps its code by
one for each decision until the detector's sign changes, and each decision waits
``DUTY_SETTLE`` cycles and takes three more. The training words replace the selected source
until training ends.

A step that fails or times out sets its flag, loads its safe code and hands on to the next
step, so the lane always comes up with light. A failed calibration loads gain trim 0, the
lowest gain, so it never raises the current. A duty search that reaches the end of its trim
without a trip sets duty_fail, keeps its last code and ends the training. A time-out also
sets timed_out. From ready, start_cal calibrates both DACs and returns to ready without duty
training, and start_duty runs duty training alone. Both are ignored in every other state.

.. list-table::
   :header-rows: 1

   * - status bit
     - name
     - set when
   * - 0
     - ready
     - the sequencer is in the ready state
   * - 1
     - cal_done
     - both calibrations ended without a failure
   * - 2
     - cal_fail
     - a calibration failed or timed out
   * - 3
     - duty_done
     - duty training ended without a failure
   * - 4
     - duty_fail
     - a duty search found no trip or training timed out
   * - 5
     - sum_clamped
     - the last code write was cut by the 12 mA clamp
   * - 6
     - timed_out
     - a calibration or the duty training timed out

A new start_cal clears cal_done and cal_fail, and a new start_duty clears duty_done and
duty_fail. timed_out is cleared only by reset.

Interface timing of tx_logic
----------------------------

ph0 clocks tx_logic. clk_word is treated as data. Its level is taken on each falling edge of
ph0, and word is captured on the next rising edge of ph0 after a falling edge at which
clk_word was low. In the logic bench the rising edges of clk_word fall on every other rising
edge of ph0 and word changes on the falling edge of clk_word, so a word is captured on the
rising edge of clk_word. An edge of clk_word must therefore stay clear of the falling edges
of ph0. The offset of clk_word from ph0 that tx_logic accepts, and the setup and hold of
word about its capture edge, are not derived yet. They come with the OpenROAD flow and its
constraints, which are not built.

Bits 0 to 63 of a word enter the output register on the rising edge of ph0 one cycle
(4 ns) after its capture edge, and bits 64 to 127 a cycle later. The logic bench reads this
cycle count at every one of 100 resets at random phases with no spread (RTL in Icarus). The
transistor delay from that edge to bit 0 at the VCSEL and the latency that they sum to are
given in the README's Results.

Bits 0 to 31 of out_word (slots 0 to 3) are launched on the rising edge of ph0, and bits 32
to 63 (slots 4 to 7) on its falling edge. The launch delay, clock insertion and clock to
output together, must lie between 0 and 1.6 ns after its edge. The mux8 bench carries every
slot correctly with the register launching at 0 and at 1.6 ns at the four corners
(``signoff sim signoff/suilo.toml mux8``, schematic, rows mux8_slots and mux8_stress). The
lane bench launches each bit 120 ps after its edge through 500 Ohm with 50 ps edges, a
stimulus assumption until the flow gives the register's delay.

The register bus is synchronous to the rising edge of ph0. The logic bench drives reg_addr,
reg_wdata and reg_we on the falling edge of ph0, holds reg_we high for one cycle for each
write, and reads reg_rdata 1 ns after it sets reg_addr on a falling edge. The setup and hold
of the bus and the delay of reg_rdata are not derived yet, for the same reason as those of
word.

The strobes to the duty detector are timed against the pad. A word reaches the pad 4.9 ns
after the rising edge of ph0 that launches it, which puts each sample strobe 1.1 ns inside
the start of its run at the pad and 0.9 ns before its end. The strobes may therefore leave
tx_logic up to 0.5 ns after their edges (design notes, Duty correction at the data
threshold).

Characteristics
---------------

The electrical characteristics are the tables of the README's Results section. They come
from the clean-clone CI run named there, at the four corners, on the schematic unless a row
names the model or the extracted layout, and every figure there names its run. The rows
below are those of the specification in ``signoff/suilo.limits.toml`` and the project's own
rows in ``signoff/suilo.toml``, each with its limit and whether it is met. A row that is not
met stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - status
   * - prbs7_errors_tt, prbs7_bits_tt
     - no bit error at 16 Gb/s at the VCSEL at tt, in at least 254 bits compared
     - met, schematic
   * - prbs7_errors, prbs7_bits
     - the same at every corner
     - met, schematic
   * - imod_error, ibias_error
     - every code within 5% of its target after calibration, at the VCSEL
     - met, schematic
   * - imod_monotonic, ibias_monotonic
     - no code whose current does not exceed the previous code's
     - met, schematic
   * - imod_error_mismatch, ibias_error_mismatch
     - within 5% in five mismatch samples
     - met, schematic
   * - current_cap
     - at most 12.6 mA at any code pair that the logic allows
     - met, schematic
   * - eye_height
     - current eye at the VCSEL at least 0.5 of the low-frequency modulation current, default setting
     - met on the schematic, open on extracted layout
   * - model_eye_height, model_eye_height_tt
     - the model's eye at least 0.5 of the same current
     - met, model
   * - eye_agreement
     - model and transistor eye within 20%
     - met, schematic and model
   * - dcd, dcd_mismatch
     - at most 1.875 ps (3% UI) at the VCSEL current after correction, with the 8 GHz clock at 45% duty
     - open
   * - latency
     - at most 24 ns from the word's capture edge to bit 0 at the VCSEL
     - met, RTL and schematic
   * - latency_fixed, logic_resets
     - no latency spread over at least 100 resets
     - met, RTL
   * - energy
     - at most 20 pJ per bit at tt and the default setting
     - met, schematic
   * - safe_operating_area, safe_operating_area_codes
     - no device beyond its voltage limit in the lane's run and over every code
     - met, schematic
   * - powerup_current
     - at most 12.6 mA while the supplies come up in any order, each ramped in 0.5 us,
       0.3 us apart
     - met, schematic
   * - powerup_stress
     - no device beyond its voltage limit while the supplies come up in any order
     - open
   * - logic_bench, logic_reset_unknowns
     - no failed check and no unknown output after reset
     - met, RTL
   * - flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_derate, flow_routed
     - no negative slack at slow and fast corners with a 5% derate, routed with no violation
     - open, flow not built
   * - ami_agreement
     - IBIS-AMI eye within 10% of the statistical eye
     - open, model not built
   * - ber_eye_height (stretch)
     - the model's eye at 1e-12 at least 0.5 of the low-frequency modulation current
     - met, model
   * - total_jitter (stretch)
     - the model's total jitter at 1e-12 at most 0.3 UI
     - not met at ff_cold, model
   * - lane_settled
     - no bias or DAC node more than 0.5% from its DC solution before the first compared bit
     - met, schematic
   * - comparator_decisions, compare_settle
     - no wrong compare next to the calibrated trims, and a decision within the 2.052 us compare interval
     - met, schematic
   * - mux8_slots, mux8_stress
     - no slot wrong with the register launching at 0 and 1.6 ns, and no device beyond its limit
     - met, schematic
   * - serialiser_window, serialiser_timing, serialiser_races
     - no bit error and at least 12.5 ps of setup and hold at both ends of the clock window
     - met, schematic

Every row above comes from the clean-clone run named in the README's Results, with the
lane's clocks at the centre of the present window. Stretch rows are printed and gate
nothing.

Known limits
------------

The limits below stand in ``signoff/pending``, where each carries its figures and run.

- DCD at the VCSEL current is two to five times its limit at the four corners. The
  detector nulls the width at the pad, but the VCSEL current rises in about 18 ps and
  falls in about 45 ps, so a width nulled at the pad's mid-level leaves several ps at the
  current's, and the final runs leave 4 to 7 ps between the two phases at the pad.
- While a supply is down or the reference loops start, lv MOS in the vcc domain and the
  duty detector's npn13G2 input pair leave their voltage limits. No collector on the pad
  leaves its limit, and with each supply ramped in 0.5 us, 0.3 us apart, the VCSEL current
  stays within 12.6 mA. A vcc ramp of 100 ns or faster after vdd and vanode, with iref
  already flowing, can overshoot 12.6 mA for tens of nanoseconds (design notes, Power-up);
  the specification's cap is on the sum of the set currents, which the logic's clamp keeps.
- final_mux is not drawn yet. output_stage is drawn, clean in DRC and matched in LVS
  without its ESD diodes and wire loads, but the lane still runs on the schematic, so
  eye_height is not yet shown after extraction.
- The OpenROAD flow of tx_logic is not built, so its slack, routing and the interface
  timing of word, clk_word and the register bus are not derived.
- The IBIS-AMI model is not built.
- The 2 GHz stage's inputs change over more than half its clock period across the corners,
  so its window is set by setup and hold instead.
- The lane bench and CI take more CPU time than the plan's budgets.
