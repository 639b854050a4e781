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

Figures in this section are from the dac bench (``python3 -m suilo.dac``, run through
``signoff sim``) on the schematic unless a block deck is named. The bench calibrates both
DACs by the logic in Icarus on replica tables from its own DC runs, then runs every code
through pad, channel and VCSEL in both data states.

Code steps starved dac_mod's bias line
   The first dac_mod switched the gates of its cells, so each code step had to charge
   about 14 pF of cell gates from a diode of 4 units (Design review, R16). The cells now sit on one bias line, and each group's drains are steered
   to the tail or dumped to vdd through lv NMOS switches of 1 um a unit. The bias line
   no longer moves with the code, and the VCSEL current settles to 0.5% within 0.02 us
   of a 0 to 63 step at tt and 0.11 us at ss_cold.

Replica calibrated at a drain voltage the output never sees
   The replica's drain was held at 0.4 V, while the tail of the output pair sits between
   0.41 and 0.78 V over the corners, and the lv NMOS cells move by -5.7% and +3.2% between
   0.25 and 0.8 V of drain voltage against 0.4 V. A cascode would cost the pad switch its
   headroom, so the replica is compared at the tail voltage instead: cal_comparator
   switches where the replica's sense node crosses the tail, filtered by 50 kOhm and
   1.4 pF, so the replica's drain equals the tail when the decision turns. Its
   switch is a copy of the main switches at the same current density. With the replica
   at the same tail, the error left after calibration is 0.24% at 0.4 V and at most 0.46%
   from 0.25 to 0.8 V (block deck ``dac_mod_tt.sp``). Above about 0.6 V of tail the
   steering switch runs saturated and acts as a cascode, which flattens both currents.

Replica trim steps kicked the VCSEL current
   The replica's trim switches take their gate charge from the reference line that the
   main trim mirror shares, and each step of the search moved the VCSEL current by 0.55%
   for about 0.1 us. The main trim mirror now takes its gate through 20 kOhm and 2.4 pF.

Calibration references off by the corner
   The reference copies that cal_comparator compares against come from bias_gen. At the
   0.9 V of the dac_bias sense node, a 40/1 um copy gave 96.5 uA at tt, and the copy chain
   gave 92.5 uA at ss_cold and 107.3 uA at ff_cold, because the drain of the NMOS copy
   of the tail reference was set by a fixed rppd drop that matched only at tt. Every
   calibrated current carried that error. A diode in series with the reference pin now
   biases a cascode over the NMOS copy, so its drain follows nbias, and the PMOS mirror
   is 480/4 um. The copy at the dac_bias node is 1.5% wider for its 0.3 V lower drain.
   The copies hold 99.1 to 101.0 uA at the four corners (bias_gen deck at each corner).

dac_bias error grew with the code
   After calibration dac_bias ran -1.0% at code 0 and -3.1% at code 31 at ss_cold. The
   PMOS fold above its reference had 0.22 V less drain voltage on its output than on its
   diode at code 31, the reference segments were single rppd of other lengths than the
   sink's, so their heads did not scale, and the sink's Vce on the pad sits 0.3 to 0.6 V
   below the reference's, which at about 40 V of Early voltage costs 1 to 1.5%. The fold
   is now 40/4 um, each reference segment is eight sink segments in series with a switch
   of one eighth, and the replica's fold is 1% narrow, which centres the Early error and
   the search's last step below the reference. It now runs from -0.6% at code 0 to -2.8% at
   code 31 at ss_cold and from +2.0% to +0.8% at ff_cold, most of it from the Early effect.

Mismatch between dac_mod's main path and its replica
   With 4-unit diodes on the main and replica bias lines and a replica of 3 units, five
   mismatch samples at tt gave imod_error_pct from 1.0 to 3.8%, against 1.0% without
   mismatch, and the trims found moved by one code either way. The kit scales each
   device's threshold offset with its whole area (3.9 mV um for lv NMOS), so a 4-unit
   diode of 8/2 um cells has about 0.5 mV. Both diodes now have 16 units and the replica
   12, at four times the current, and it is compared against four copies of the
   reference. The replica table is given per reference. The same five samples then gave 1.1
   to 3.4%, and ibias_error_pct 1.2 to 3.0%; most of what is left comes from the reference
   copy below.

Reference copy outside the calibration loop
   Both DACs and both comparator references are copies of one PMOS line in bias_gen,
   which takes its current from a 5/0.5 um copy of the 5/0.5 um tail-reference diode.
   An error of that copy moves the DAC inputs and the comparator references alike, so the
   calibration cannot see it. In the first mismatch sample at tt, dac_mod's main path ran
   2.8% low at the same trim while its replica as the comparator sees it ran 0.6% high,
   and imod_error_pct was 3.4%. A copy taken from a large diode in series with the pin,
   its source current returned through a tail reference of twice the fingers, ran out of
   drain voltage at ss_cold (86 uA at the dac_bias node) and was not kept. This is open.

Comparator offset from kickback
   The latch kicks charge back into its inputs at each decision, and the sense node and
   the tail filter took it on unequal capacitance. Each latch input now carries 0.2 pF
   behind narrow select switches, so both take the kick alike. The block deck reads
   +4.9 mV (dac_mod input) and +12.4 mV (dac_bias input) of offset at tt, which is under
   0.3 uA on the sense nodes. The replica tables do not include this offset.

Trim centring
   The trims that the logic finds are 10 (ff_cold), 13 (tt), 16 (ss_hot) and 20 (ss_cold)
   for dac_mod and 12, 16, 21 and 20 for dac_bias, at least 10 codes from either rail. A
   trim step is 1.2% at tt, so 3-sigma mismatch of a few percent leaves at least 4 codes.
   The search ends on the last trim whose replica is below the reference, which leaves
   the current up to one step low.

Settling wait of a compare
   The sense node swings towards a rail while the replica is off balance, and after the
   next trim step the remaining current has to bring it back across the threshold. From a
   rail to a trim half a microamp or more beyond balance, the comparator's decision is
   right from 0.36 us on at tt and within 0.23 to 0.29 us at the other corners. The logic
   waits 512 cycles of ph0 (2.05 us) before each compare.

dac_bias code steps at the slow corners
   A dac_bias step from code 0 to 31 settles to 0.5% in 0.26 us at tt but 1.14 us at
   ss_hot and 1.17 us at ss_cold, through the 2.2 pF on the sink's base line and the
   helper loop. A dac_mod step from 0 to 63 settles within 0.11 us at every corner. This
   is open.

Wide single-finger PMOS
   The dac_bias fold was first made 40/4 um in one finger, and its replica came out 0.4%
   high where a 1% narrower output device should have made it 1% low. The kit's lv PMOS
   loses current per width in wide fingers: against a 10 um finger, a 20 um finger gives
   16% less and a 40 um finger 80% less at the same bias (single-device DC runs at tt). Every
   PMOS of these blocks now has fingers of 10 um or less.

Settling run stalled at ss_hot
   With the larger diodes of dac_mod, the transient of the code steps stopped at ss_hot
   on a time step of 2.5e-21 s in the limiting amplifier, 1.8 ns after the 0 to 47 step.
   The settling run now integrates by gear.

Idle resistor chains in gmin stepping
   The dac_bias reference chains hold nodes between kit resistors that carry no current
   while their switch is off, and the operating point of one code pair at ss_hot failed
   in gmin stepping on them. The bench adds ``rshunt=1e12`` to its decks.

Duty correction
---------------

CMOS serialiser and clock window
--------------------------------

Crossed corners
---------------
