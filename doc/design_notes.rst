Design notes
============

Failures met while the lane was brought up, each with its cause and fix. Figures are
from the block decks in ``benches/blocks`` at tt unless a corner is named.

Lane and bench
--------------

Behavioural stand-ins
   The lane bench takes ``--behavioural CELLS`` to replace leaf cells by the stand-ins of
   ``benches/behavioural/blocks.spice``. With every cell replaced, the run stalled at
   85 ps, where the time step collapsed on the switch model of the stand-in latch, and
   that run was not closed. The transistor blocks were ready by then, so the lane was
   brought up on transistors directly, and the stand-ins served to replace one block or
   a group at a time while the operating-point failures below were hunted down.

Supplies disconnected inside the lane
   The first lane deck named its supply nets ``vdd``, ``vcc`` and ``vanode``, as the
   corner header also defines parameters of those names. ngspice then left every
   supply port of the lane instance unconnected, and the operating point came out with
   no current in any supply. The bench now names its supply nets ``supply_vdd``,
   ``supply_vcc`` and ``supply_vanode``.

Floating replica outputs stop the transient at its first point
   The replica outputs ``irep_mod`` and ``irep_bias`` were left open in the lane. The
   operating point then needed gmin stepping, and the transient stopped at its initial
   time point on a converge failure reported in whichever HBT was evaluated first. The
   bench now holds each replica output through 1 kOhm at the level the calibration
   comparator will hold it (0.4 V and 1.5 V).

Operating point of the whole lane
   Newton, gmin stepping and source stepping failed on the whole lane, or gave an
   operating point from which the first time step could not converge, depending on
   small changes elsewhere in the lane. Half the latches hold at t = 0 and are
   bistable, and the DAC reference loops settle slowly. The deck now takes its operating
   point from 2 us of transient with every source held at its t = 0 value
   (``optran 0 0 0 1n 2u 0``), which settles the bias lines fully: the vcc current
   matches the one from gmin stepping to 0.1 mA, where 50 ns left it 20 mA short. At
   ss_hot the 1 ns steps of that transient stall as well, so the bench then repeats the
   run with 100 ps steps, which settle there.

Nodesets on the latches
   Forcing every latch output to one state by ``.nodeset`` made the operating point
   fail outright, since half the latches are transparent at t = 0 and their outputs
   must follow their inputs. The nodesets were taken out.

Raw file of an interpolated run
   ``.options interp`` wrote a raw file whose time vector repeats and ends early. The
   deck now runs the transient from a control block, linearises it to 2 ps and writes
   that, and the bench refuses a run whose last point falls short of the stop time.

Instance multiplier
   ngspice 45 sets the ``m`` of every device inside a subcircuit to the ``m`` of the
   instance instead of multiplying the two. A latch tail written as ``m=5`` became one
   finger at ``m=1`` and ten at ``m=10``. Every device inside a leaf that is placed with
   a multiplier now has ``m=1`` (the tail is ``ng=5``), and ``final_mux`` is never placed
   with one.

Blocks
------

mux8_cmos
   Bus edges of about 300 ps and 0.48 ns of delay came from three PMOS in series and
   eight drains on the output bus. The device shared by two slots now sits at the bus
   end, which halves the drains on the bus, and the legs are wider. out_p and out_n were
   70 to 90 ps apart because out_n was one stage from the slow bus and out_p two; the
   bus is now sharpened once and split into an inverter path and a matched pass-gate
   path to identical drivers. Flop outputs swung to -0.4 V and 1.6 V when the data
   device sat mid-stack; the data device now has its source on the rail. Floating nodes
   between series slot devices still overshot the rails by up to 0.3 V on clock edges,
   and the lane read -0.137 V of stress margin there. Static NAND3 gates in their place
   dumped channel charge onto their stack nodes (-0.2 to -0.5 V). The slot select is now a
   tree of pass-gate 2:1 selectors, one gate of each pair always on, and the flops are
   static master-slave flops with weak keepers, so no node floats. The root selector's
   phases pass one loaded inverter each, since the root otherwise switched 70 to 120 ps
   ahead of the leaves. The block deck reads +0.078 V of margin at tt and +0.020 V at
   ff_cold.

lvl_cmos2cml
   A 4 um input pair needed 0.86 V of gate drive at 0.6 mA and left 0.34 V on the tail;
   the pair is now 10 um. The turning-on cascode emitter was kicked to 1.41 V at
   ff_cold through the gate-drain capacitance, past the 1.32 V limit of the NMOS below
   it; 30 fF on each emitter holds it to 1.27 V. A 10 uA bleed on each cascode emitter
   stops the off side from drifting up.

bias_gen
   The first PMOS mirror at 10/1 um needed 0.84 V of gate drive and gave 94.8 uA; it is
   now 40/1 um. The copy pair sat at 0.60 V of drain voltage against 0.44 V on the
   diode and gave 106 uA; a 1.6 kOhm rppd equalises them at tt.

cml_latch and cml_sel
   The tail fingers carry 0.27 to 0.28 mA per unit instead of 0.25 mA, because they sit
   at 0.6 to 0.75 V of drain voltage while the bias diode sits at 0.44 V. The swing is
   therefore 0.33 to 0.36 V instead of 0.30 V. This is left as it is for now.

clkbuf_2g, clkbuf_4g and clkbuf_8g
   A 50 uA finger carries about 60 uA at 1 V of drain voltage, so the first loads gave
   370 mV; the loads are now sized from the real tail current. The tail drain sat at the
   pair emitter (1.32 V at ff); an rppd between them drops 0.6 to 0.7 V. The duty trim
   was non-monotonic at code 31 to 32 because fixed switches gave the large cells less
   drain voltage; the switches now scale with the cell weight. At code 0 one cascode
   carried no current and its emitter floated to 1.34 V; a fixed unit on each side now
   keeps both cascodes on.

limiting_amp and output_stage
   An npn13G2v on the pad quasi-saturated at 0.8 V of Vce (its rci is 153 Ohm) and gave
   an eye of 0.40; the pair is an npn13G2 Nx=4, which gives 0.89 in the block deck.
   Followers feeding the second stage put the 400 um tail drain capacitance on the
   emitters and gave 0.5 V spikes; the second stage is fed from the first stage's
   collectors, with 150 Ohm between the emitters and the tail. The cascode base on a
   2 kOhm divider bounced through Cbc and took the cascode emitter to 2.3 V; 1 pF on the
   base and a 0.5 mA bleed hold it.

dac_mod and dac_bias
   The trim mirror drain sat at 0.55 V against 0.22 V on the reference diode and gave
   +23% gain; the reference is now stacked and the trim mirrors cascoded at the same
   current density. The bias reference resistor in rhigh drifted by -4% at ss_cold; it is
   rppd. The first dac_bias built its code steps from 40 switched npn13G2v cells on the
   pad and loaded the pad with 398 fF, against 150 fF for the whole pad. It now has a
   single npn13G2v on the pad, degenerated by binary rppd segments switched with the
   code so that the drop stays near 0.3 V at every code, driven from a reference of the
   same kind scaled 1:8; it adds 18.6 fF. The sink's collector-base capacitance coupled
   into the base line through the follower and raised that to 56.6 fF, until 2.2 pF went
   on the base line. An npn13G2v above Nx = 8 has a negative substrate capacitance in the kit model
   and the transient diverged, so no cell exceeds Nx = 8. dac_mod moves by -4.5% and
   +9.4% as its drain moves from 0.4 V to 0.25 V and 0.8 V, from the output conductance
   of the lv NMOS cells; this is open.

Bench parts
-----------

VCSEL model
   ngspice raises any diode ``is`` below 1e-28 to 1e-28, which put the threshold at
   1.479 V; the model uses ``is=1e-28`` with ``area=0.44``. Silicon temperature defaults
   made the threshold rise with heat; ``eg=1.6 xti=0`` gives the falling threshold of a
   GaAs junction.

Channel check
   The transient pulse response differed from the inverse FFT of S21 by 4.7% with 10 ps
   edges, because the .ac stops at 40 GHz; the check uses 20 ps edges and agrees to
   1.5%.

Logic
-----

Figures in this section are from ``python3 -m suilo.logic`` in Icarus, on the model with
the training parameters in ``tests/cases/training_tt.toml``.

Duty searches that never trip at the tt parameters
   The training parameters are taken from the first-cut clkbuf_8g deck at tt: with the
   45% bench clock, the 1010 high-minus-low width runs from +34.0 ps at code 0 to
   -3.95 ps at code 63. A detector offset of 15 mV moves the trip points by 4.05 ps at
   3.7 mV/ps, so the 1010 search with the chopper straight at -15 mV, and the one with it
   crossed at +15 mV, reach code 63 without a trip. The loop then sets duty_fail and keeps
   code 63, and 3.95 ps of width is left. With -1.2 ps of amplifier offset and -6 mV of
   detector offset, the 0101 search with the chopper straight needs -4.0 ps and fails the
   same way. Offsets of -6 to +6 mV alone end within 0.3 ps. The logic is not at fault
   here. clkbuf_8g's trim must reach at least 8 ps beyond the 45%
   case on both sides, and the two cases stay failed in the bench until its tables do.

Codes written before the bias code
   Right after reset, mod_code 63 was written while bias_code still held 16, a sum of
   12.03 mA, and the clamp cut it to 62. The clamp judges each write against the other
   code as it stands, so the lower code must be written first. The bench writes bias_code
   15 and then mod_code 63.

Abort and start in the same cycle
   As first written, the sequencer raised the abort of an expired dac_mod search and the
   start of the dac_bias search in the same cycle, and the calibration engine, which
   serves both, would have taken the abort and dropped the start. This was found by
   reading the sequence, since no bench case lets a search expire. The dac_bias search now
   starts one cycle after the abort.

Latency counted from a cycle counter
   The first reset test read a latency of 2 cycles, since the coroutine that counted ph0
   edges resumed after the one that read the count at the capture edge. Latency is now
   taken from simulation time, and it is 1 cycle from the capture edge to the ph0 edge
   that launches bits 0 to 31, at every one of the 100 resets.

Simulator path
   The cocotb runner hands the simulator its own interpreter's ``sys.path`` as
   ``PYTHONPATH`` and overwrites any given one, so the test module was not found when the
   bench ran from another folder. The bench puts the project's root on ``sys.path`` first.

Failed calibration at a very high gain
   At +35% gain, trim 0 still leaves the replica at 1.08 of its reference on the tt
   tables (trim 0 is 0.80 of the code-16 current), so mod 63 and bias 15 give 12.9 mA and
   no logic action short of lower codes can hold 12.6 mA. The cap cases of the bench are
   at -1, +17 and +18% gain, which a DAC runs at up to ff_cold. A DAC that calibration
   cannot bring down sets cal_fail.

Model
-----

Currents and calibration
------------------------

Duty correction
---------------

Figures in this section are from ``python3 -m suilo.duty`` (the duty bench, on the
schematic) unless a block deck is named. Its sweeps run the 1010 path from the 45% bench
clock through clkbuf_8g, final_mux and limiting_amp to output_stage, pad, trace and VCSEL,
with the duty detector on the driver output. The sweeps replace the two dacs, whose 230 lv
MOS cost three quarters of each run and move no width, by a mirror sink and a resistor,
placed last in the deck so that every block ahead of them draws the same mismatch as in
the final run with the dacs. In the first mismatch sample the sweep gave -0.815 ps at the
codes found and the final run -0.817 ps.

One-sided duty trim
   With a 45% bench clock the first cut's trim gave a 1010 width from -31.2 to +1.2 ps at
   ff_cold, since code 32 balanced the two trim currents and the clock's 12.5 ps sat near
   one end. A fixed cell of 41 units now adds to the side that the code feeds, and the
   sweeps at la_trim 8 reach at least 10 ps past the 8 ps needed on either side at every
   corner (table below). A first choice of 65 units came from runs that started every HBT
   at the operating point's temperature (see below), and left the positive side 4.4 ps
   past the 8 ps needed once the temperatures were right.

The duty bench at each corner on the final design gave the following (widths in ps, high
less low; trip codes with the chopper straight and crossed; DCD signed, before its
absolute value is printed).

=========================  ===========  ===========  ===========  ===========
figure                     tt           ss_hot       ss_cold      ff_cold
=========================  ===========  ===========  ===========  ===========
1010 width, duty code 0    +19.2        +20.7        +20.4        +18.1
1010 width, duty code 63   -21.9        -28.4        -31.5        -17.5
la_trim range              -11.6/+10.0  -17.0/+14.5  -14.1/+12.0  -7.9/+6.9
detector gain (mV/ps)      1.96         2.04         1.84         1.85
detector offset (mV)       -0.06        +0.08        +0.30        +0.31
trip codes, 1010           36.5/36.5    32.5/32.5    32.5/32.5    40.5/39.5
trip codes, 0101           33.5/33.5    29.5/29.5    30.5/30.5    36.5/37.5
duty_code, la_trim found   35, 8        31, 8        32, 8        39, 8
DCD at the driver output   +0.01        +0.47        -0.23        -0.28
DCD at the VCSEL current   -4.91        -6.55        -10.29       -3.67
=========================  ===========  ===========  ===========  ===========

At ss_hot and ff_cold the runs with ones or zeros held failed their own operating points,
in held transients too, and the bench stopped there. They now follow the 1010 run in the
same deck, each from the last solution, and the last two rows at those corners come from
that final run alone, repeated at the codes that the bench had found.

Three mismatch samples at tt (seeds 1 to 3, the seeds of the rows with samples) ran on the
final design:

==========================  =========  =========  =========
figure                      seed 1     seed 2     seed 3
==========================  =========  =========  =========
detector offset (mV)        +5.07      +2.71      -1.08
detector input offset (ps)  +1.02      +0.05      -0.71
trip codes, 1010            36.5/28.5  27.5/22.5  35.5/37.5
trip codes, 0101            27.5/35.5  25.5/30.5  34.5/32.5
la_trim trips               5.5/9.5    7.5/9.5    7.5/6.5
duty_code, la_trim found    32, 8      27, 9      35, 7
DCD at the driver output    -0.82      +0.28      +0.45
DCD at the VCSEL current    -6.76      -7.08      -5.13
==========================  =========  =========  =========

Seeds 4 and 5 ran only on the design before the rppd dividers: seed 5 ended in duty_fail
with 18.2 mV of detector offset, and seed 4 trained (duty_code 35, la_trim 7) but its held
zero and one currents came out equal from a wrong operating point.

Self-heating in short runs
   The kit's HBTs heat by up to 28 K with a thermal time constant of 5 ns (9 ns with the
   current's own rise), and the operating point, with the clock and the data static, puts
   one side of every pair at full current. A 1.3 ns run from it read the width at code 33
   as -0.2 ps, drifting by 0.6 ps per ns, where a 40 ns run settles at -6.9 ps. Every run
   of the bench now starts each thermal node at its steady temperature: three 1.6 ns passes
   each take the node's mean over 0.5 to 1.5 ns plus rth cth times its slope there, and
   the three results are extrapolated to their limit. From that start the width drifts by
   0.008 ps per ns and lies within 0.1 ps of the 40 ns run. A lane run from a held
   transient starts in the same static state.

Chopper of transmission gates
   A chopper of hv transmission gates on the driver output (1.1 to 1.6 V) passed 0.19 V of
   the 0.44 V swing at 16 Gb/s, with about 3.7 kOhm into 40 fF per side, and lv switches
   cannot sit at 1.6 V over the substrate. The detector now takes the driver output on an
   HBT pair and chops the pair's collector currents with a quad of HBTs, whose select
   levels come from cascoded lv switches.

Offsets at the driver output read as width
   An average of the driver output counts a DC offset there, from its followers and load
   resistors, as (T - 2 tr) Vos / A of width, while the output stage switches at the
   crossing, so the loop would leave that much DCD: 1.6 ps for the 8 mV read in one
   mismatch sample of the first path runs. The detector's input pair switches fully at the
   crossing, so only widths pass to the chopper, and the pair's own offset moves the
   crossing by Vos over the driver's slew, a few tens of fs per mV.

Averages pulled by their own start
   The divider that shifts the level set the follower's current, so an average away from
   its DC value moved the follower's Vbe, and a 2 ns block run read -18 mV (2.8 ps) at zero
   width. The followers now carry 0.2 mA of their own into 40 kOhm dividers. The bench
   reads the settled average as the divider's ratio at the operating point times the
   follower's mean, and a decision run starts the averages at given values and reads the
   difference that the comparator saw.

Comparator
   With an 8/1 um input pair and 2 um latch devices both outputs still sat near 0.7 V
   170 ps after the clock at 10 mV of input, so the latch pairs are now 4 um. The
   set-reset latch then loaded one output more than the other, depending on its state, and
   decisions at -3.6 mV came out high at tt. Inverters now buffer both outputs into a NOR
   latch. Near its trip point the comparator can stay undecided to the end of a 1 ns run,
   and the bench then takes that input as the trip point.

Detector offset beyond the la_trim range
   In the first mismatch sample at tt the detector read -11.5 mV of offset after its
   chopper (-6.4 mV of it the comparator's), 7.4 ps of width at 1.55 mV/ps. Both la_trim
   searches trip at the amplifier's null plus or minus that, so the straight one ran off
   the 7 ps on that side and set duty_fail. The loads now swing 0.45 V, two followers share each
   side, the dividers are 1 um wide and the comparator's pair is 32/1 um, and la_trim's
   units are 13 um, which gives -11.6 to +10.0 ps at tt. Offsets after the chopper cancel
   in the loop, so they cost only range. The fifth sample of that design still read
   18.2 mV (9.4 ps), with 0.8 mV of it the comparator's: the kit gives rhigh a sheet
   mismatch of 5%, so the rhigh dividers, which bring 1.5 V down to 0.82 V, turned a ratio
   error into several mV. The dividers and the followers' loads are now rppd (1.5%), the
   dividers 2 um wide at 20 kOhm, and the averages 2 pF, for 10 ns.

Operating points under mismatch
   In two of the first mismatch samples the operating point of a path deck failed in
   Newton, gmin and source stepping alike. The bench finds each operating point at
   mid-scale codes first, and where that fails it runs the deck again with the operating
   point from a held transient. 20 ns settles the bias lines, but with the dacs in the deck
   it left dac_bias off (6 uA in the VCSEL with zeros held), since their reference loops
   take about 1 us; decks with the dacs hold for 2 us, and the bench refuses held one and
   zero currents far from the dacs' power-up currents.

DCD at the VCSEL current
   At tt the loop ends at duty_code 35 and la_trim 8 with 0.01 ps of 1010 width at the
   driver output, but the VCSEL current carries -4.9 ps at its mid-level, against 1.875 ps,
   so row dcd is not met. The mid-level is taken halfway between the currents with ones
   and with zeros held (10.53 and 2.05 mA), as the lane takes it from long runs; halfway
   between the 1010 pattern's own peaks it reads -5.6 ps. Runs of the tt path with the same
   codes, outside the bench, placed the cause in output_stage's switch current, whose
   turn-on overshoots to 11 mA of the 8 mA tail: that current carries -7.8 ps at its own
   mid-level, -7.9 ps with vanode raised by 1 V (no quasi-saturation), -10.3 ps with the
   pad held at a fixed 1.45 V (no Miller feedback from the pad), and the VCSEL current
   still carries -5.2 ps with the VCSEL replaced by a linear 55 Ohm load. The detector
   reads the driver output and cannot see what the output stage adds. The VCSEL current
   carries -3.7 to -10.3 ps over the corners and -5.1 to -7.1 ps in three mismatch samples,
   while the driver output stays within 0.9 ps. A fix belongs in output_stage and the tail
   that dac_mod gives it, or in a detector input that sees the pad.

CMOS serialiser and clock window
--------------------------------

Crossed corners
---------------
