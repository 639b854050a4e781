Design notes
============

Failures met while the lane was brought up, each with its cause and fix. Figures are
from the block decks in ``benches/blocks`` at tt unless a corner is named.

Lane and bench
--------------

Behavioural stand-ins
   The first lane bench took ``--behavioural CELLS`` to replace leaf cells by the
   stand-ins of ``benches/behavioural/blocks.spice``. With every cell replaced, the run
   stalled at 85 ps, where the time step collapsed on the switch model of the stand-in
   latch, and that run was not closed. The transistor blocks were ready by then, so the
   lane was brought up on transistors directly, and the stand-ins served to replace one
   block or a group at a time while the operating-point failures below were hunted
   down. The option went when the deck became a plain deck in ``benches/lane.sp``.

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
   bench held each replica output through 1 kOhm at the level the calibration
   comparator would hold it (0.4 V and 1.5 V), until the replicas and the comparator
   met on ``sense_mod`` and ``sense_bias`` inside the lane.

Operating point of the whole lane
   Newton, gmin stepping and source stepping failed on the whole lane, or gave an
   operating point from which the first time step could not converge, depending on
   small changes elsewhere in the lane. Half the latches hold at t = 0 and are
   bistable, and the DAC reference loops settle slowly. The deck takes its operating
   point from 2 us of transient with every source held at its t = 0 value
   (``optran 0 0 0 1n 2u 0``): the vcc current matches the one from gmin stepping to
   0.1 mA, where 50 ns left it 20 mA short. With the merged blocks, Newton and both
   kinds of gmin stepping still fail at tt and ss_hot.

Held transient at ss_hot
   At ss_hot every held-transient step of 250 ps or more ends at the first steps in a
   NaN from an HBT's self-heating, and so do 5 ns and 10 ns steps at ss_cold and 10 ns
   steps at ff_cold. The held transient on the bias generator and the three clock buffers alone
   fails the same way, on clkbuf_8g alone with bias_gen as well, and passes on
   clkbuf_2g, clkbuf_4g, the driver and DACs, and the mux8_cmos slices with their level
   shifters. KLU or Sparse, a 20 ns or 200 ns supply ramp, ``rshunt=1e12`` and Gear
   integration all fail there. The bench therefore still falls back to 100 ps steps
   over 2 us at ss_hot, which costs about 20 CPU minutes on its own; this stays open
   until clkbuf_8g starts up cleanly with 1 ns steps.

Bias and DAC nodes started from their DC solution
   Starting the held transient with ``.ic`` on the bias and DAC nodes, taken from the
   operating point of that part alone, did not shorten it. KLU skips an ``.ic`` on a
   node that has no diagonal entry in its matrix ("KLU mode cannot create a new
   element"), so part of the start was lost, and 1 ns steps then failed at tt. With
   Sparse, and every other node started from a 50 ns held transient, the reference of
   dac_bias fell to zero current within 50 ns. The start is not used.

Settling check
   Before its first compared bit the bench compares every net of bias_gen, dac_mod and
   dac_bias, and the nets between them, averaged over the nanosecond before that bit,
   with the operating point of that part alone (``benches/lane_bias.sp``). Nets that
   move by more than 1 mV when the held tail and pad move by 50 and 100 mV follow the
   data and are counted but not compared, and so are the inner nodes of kit devices,
   since the substrate node of the pad sink follows the pad by 3.7 mV. A net within
   0.1 V of ground is held to 0.5 mV. On the first blocks, the check found
   ``xbias.sink`` 0.59% above its DC value at tt, because ``nbias`` carries 4 mV of
   ripple from the CML tails and sits 1 mV lower on average. On the merged blocks
   2 us of held transient left the emitter line of the dac_bias reference 0.33% low at
   tt (the same after 20 us) and 8.6% low at ss_cold, where it settles with a time
   constant of about 4.5 us (1.4% after another 10 us with 5 ns steps).

Delay read-out
   The PRBS7 words of the logic, from the all-ones seed, have no transition at a word
   boundary within the first five words, so bit 0 of word 1 cannot be read where it
   starts. The bench reads the first transition from bit 0 of word 1 on and steps it
   back by whole bits to the launching rising edge of ph0, measured at the lane's pin.

Run time
   The first lane took 955 CPU seconds at tt (17 minutes of wall time with other runs on
   the machine). On the same blocks and bits, KLU in place of Sparse took 14% off the
   transient, and a 4 ps step limit in place of 2 ps took the time points from 2737 to
   1863 in the first 4 ns and the transient time by 35%, with the eye at 0.5754 against
   0.5729 of Imod, Imod at 8.281 against 8.280 mA and 12.721 against 12.722 pJ per bit
   (620 CPU seconds in all). Word 1 is now launched at 0.25 ns instead of 2.25 ns, and
   the run ends 0.1 ns after the last trace of the eye plot, 22.05 ns in all against
   25.25 ns.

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

The model bench (``python3 -m suilo.model.bench``) runs limiting_amp and output_stage on
transistors at the corner, with bias_gen, dac_mod, dac_bias and cal_comparator placed as in
the lane and the codes at their defaults. The driver is fed from the final mux's 120 Ohm loads with a 364 mV swing and 16 ps edges (20
to 80%), into the pad, the trace and the VCSEL, with the lane's wire loads. One run holds a
rising and a falling edge for 4 ns each. Two .noise runs and one short transient of
final_mux with clkbuf_8g give the random jitter. Figures are from ``signoff sim`` on the
schematic.

One pulse response for both edges
   The VCSEL current does not answer a falling edge as it answers a rising one. At tt the
   falling step has covered 50% of Imod at the instant the rising step has covered 40%,
   and the two differ by up to 13.6% of Imod. A single pulse superposed with both signs
   would give every edge one shape. The model places the measured rising step at each
   0 to 1 transition and the measured falling step at each 1 to 0 transition. This holds
   where the answer to an edge depends only on the level it leaves. The statistical eye
   sums the same edges bit by bit, carrying the last bit as its state.

Settling error over a long sequence
   The stored steps end 0.1% of Imod short of equal and opposite. Held at their last
   values, the 160 transitions of the lane's bits would move the waveform by up to 9% of
   Imod, so past its 4 ns of memory an edge counts exactly plus or minus Imod.

Superposition against the driver's own PRBS run
   The driver deck was run once at tt with the lane's 320 bits in place of the two edges,
   outside the bench, and compared over bits 64 to 249, where that run still holds every
   bit's response. Its PRBS7 eye was 0.568 of Imod, where superposition of the edge run
   gave 0.550. The waveforms differ by 2.2% of Imod rms and 6.9% at most. Most of the
   difference is a rise of the ones by about 2.5% of Imod and of the zeros by about 1.6%
   that builds up over the first 5 ns of data and then holds. Steps taken from a quiet
   line do not contain it. The same runs with 1.55 V and 50 Ohm in place of the trace
   and the VCSEL still showed a rise of 1.6%, so it comes from the driver. With the
   self-heating of every HBT turned off (``selft=0``) the rise fell to 0.9%, so about
   half of it is the thermal memory of the transistors, whose time constant in the kit's
   model is about 5 ns for an npn13G2 at Nx=4. The rest builds up over the same time and
   was not traced.
   The model therefore reads about 0.02 below the transistors, on the safe side of the
   eye row.

Noise in transient
   Transient devices are silent, so the jitter comes from .noise at the crossing. The
   driver is held with its input at balance and the VCSEL current noise is divided by
   the mean slew of the two steps at mid level. The clock buffer and the final mux's
   selector are held with the clock input where the selector's output crosses, and that
   output noise is divided by the slew of a transient of the same deck at 16 Gb/s. Noise
   is integrated from 9.6 MHz (the bit rate over 1667, below which a receiver's clock
   recovery tracks) to 100 GHz. The bench resistors that stand for other blocks or for
   the bench are made noiseless (``noisy=0``), so nothing is counted twice between the
   two runs. The amplitude noise at a 1 and at a 0 comes from the same driver run with
   its input held high and low.

Operating point of the serialiser noise run
   The first serialiser deck held the whole final_mux with the clock input at its middle.
   Once the duty trim was centred for a 45% clock, clkbuf_8g carried an input offset of
   12 to 18 mV, so that point left the selector fully switched and the noise read 2.8 mV
   instead of 7.2 mV at tt. At ff_cold Newton, gmin and source stepping all failed. A
   held transient of 10 ns found an operating point, but with nbias still charging on
   bias_gen's 3 pF and with the latches at a balanced clock in a state between their two
   stable ones. The deck now carries only the selector in the data path, fed from held
   levels through the latches' load resistance, with the three latches kept as clock
   load. Each run takes ngspice's own operating point, and where that fails it runs again
   from a 300 ns held transient in 100 ps steps (steps of 200 ps at ss_hot and 1 ns at tt
   lost the self-heating temperature to NaN). The clock input level is found by 14
   bisections of the selector output between 60 mV either side of the middle. At
   ff_cold and the same clock level, the held transient settled where the selector's
   gain was 0.25 and read 0.57 mV of noise, while ngspice's own operating point gave
   9.6 mV. The held transient therefore serves only where the other methods fail.

Statistical eye run time
   The first statistical eye shifted its distributions with gathered indices and took
   30 s at tt. Each row is now shifted by slicing, and the average over the
   sampling-time spread is one matrix product over the phases, which brings the eye to
   about 6 s.

Lines that ngspice ignores
   ngspice drops an instance line that it cannot read with a warning and exits with
   status 0. Every model run now fails on such a warning, as on an error.

Planted fault
   ``tests/faults/circuit_pad_switch_nx1.patch`` draws the pad switch of output_stage
   with one emitter instead of four. On a patched copy the model bench read an eye ratio
   of 0.162 at ss_cold, against 0.545 on the clean copy.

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
   no longer moves with the code, and the VCSEL current settles to 0.5% within 0.05 us
   of a 0 to 63 step at tt and 0.15 us at ss_cold.

Replica calibrated at a drain voltage the output never sees
   The replica's drain was held at 0.4 V, while the tail of the output pair sits between
   0.41 and 0.78 V over the corners, and the lv NMOS cells move by -5.7% and +3.2% between
   0.25 and 0.8 V of drain voltage against 0.4 V. A cascode would cost the pad switch its
   headroom, so the replica is compared at the tail voltage instead: cal_comparator
   switches where the replica's sense node crosses the tail, filtered by 50 kOhm and
   1.4 pF, so the replica's drain equals the tail when the decision turns. Its
   switch is a copy of the main switches at the same current density. With the replica
   at the same tail, the error left after calibration is 0.37% at 0.4 V and at most 0.84%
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

Comparator offset from kickback
   The latch kicks charge back into its inputs at each decision, and the sense node and
   the tail filter took it on unequal capacitance. Each latch input now carries 0.2 pF
   behind narrow select switches, so both take the kick alike. The block deck reads
   +4.9 mV (dac_mod input) and +12.4 mV (dac_bias input) of offset at tt, which is under
   0.3 uA on the sense nodes. The replica tables do not include this offset.

Trim centring
   The trims that the logic finds are 10 (ff_cold), 14 (tt), 17 (ss_hot) and 20 (ss_cold)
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
   helper loop. A dac_mod step from 0 to 63 settles within 0.15 us at every corner. This
   is open.

Wide single-finger PMOS
   The dac_bias fold was first made 40/4 um in one finger, and its replica came out 0.4%
   high where a 1% narrower output device should have made it 1% low. The kit's lv PMOS
   loses current per width in wide fingers: against a 10 um finger, a 20 um finger gives
   16% less and a 40 um finger 80% less at the same bias (single-device DC runs at tt). Every
   PMOS of these blocks now has fingers of 10 um or less.

Idle resistor chains in gmin stepping
   The dac_bias reference chains hold nodes between kit resistors that carry no current
   while their switch is off, and the operating point of one code pair at ss_hot failed
   in gmin stepping on them. The bench adds ``rshunt=1e12`` to its decks.

Duty correction
---------------

Figures in this section are from ``python3 -m suilo.duty`` (the duty bench, on the
schematic) unless a block deck is named. Its sweeps run the 1010 path from the 45% bench
clock through clkbuf_8g, final_mux and limiting_amp to output_stage, pad, trace and VCSEL,
with the duty detector on the driver output.

One-sided duty trim
   With a 45% bench clock the first cut's trim gave a 1010 width from -31.2 to +1.2 ps at
   ff_cold, since code 32 balanced the two trim currents and the clock's 12.5 ps sat near
   one end. A fixed cell of 41 units now adds to the side that the code feeds, and the
   sweeps at la_trim 8 read WIDTHS_BY_CORNER. A first choice of 65 units came from runs
   that started every HBT at the operating point's temperature (see below), and left the
   positive side 4.4 ps past the 8 ps needed once the temperatures were right.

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
   170 ps after the clock at 10 mV of input; the pair is 16/0.5 um and the latch pairs
   4 um. The set-reset latch then loaded one output more than the other, depending on its
   state, and decisions at -3.6 mV came out high at tt. Inverters now buffer both outputs
   into a NOR latch, and the offset read at tt is -0.07 mV.

DCD at the VCSEL current
   At tt the loop ends at duty_code 35 and la_trim 8 with 0.02 ps of 1010 width at the
   driver output, but the VCSEL current carries -5.6 ps at its mid-level crossing, against
   1.875 ps, so row dcd is not met. output_stage's pad-side collector current already
   carries -7.8 ps at its mid-level, and raising vanode by 1 V moves that by less than
   0.2 ps, so quasi-saturation of the pad switch does not cause it. The detector reads the
   driver output and cannot see what the output stage and the VCSEL add.

CMOS serialiser and clock window
--------------------------------

mux8_cmos retiming
   The output register launches slots 0 to 3 on the rising edge of ph0 and slots 4 to 7 on
   its falling edge, 0 to 1.6 ns after the edge. Slots 0 to 2 are held by single latches
   that are open while ph3 is high. They close 3.5 ns after the rising edge of ph0, 0.5 ns
   before the next word can arrive, and open again at 5.5 ns, on the ph3 edge that moves the
   tree from slot 2 to slot 3. Slot 3 must hold until 6 ns, longer than a phase stays low, so
   it keeps a second latch on ph7. Bank B does the same on ph7 and ph3, 2 ns later. The first
   cut's sixteen latches of master-slave flops became ten, and the slice went from 138 to
   106 lv MOS. A latch inverts, so the tree carries the complement and
   the output drivers swap their paths.

Stress at ff_cold
   The first version read -0.008 V of margin at ff_cold in the mux8 bench. The slot 0 latch
   then opened on ph2, whose line the middle selectors kick 50 mV below ground when their
   pair nodes fall, while the latch node sat 18 mV above vdd from the Miller kick of its
   output inverter. A larger mim on the latch nodes gave -0.004 V, and moving the slot 0
   and slot 4 latches to ph3 and ph7 gave +0.003 V. The remaining undershoot is on the
   phase lines themselves. Each phase line now carries 10 fF of estimated wire in each
   slice, which gives +0.018 to +0.021 V, depending on the slots sent.

Delay spread between slots
   Slots reached the output 306 to 391 ps after their phase edge at tt, with falling
   outputs 45 ps behind rising ones, because the tree's pass gates pull up more weakly
   than they pull down. A stronger NMOS in the first inverter after the tree (0.8 um)
   moves its threshold down and gives 314 to 359 ps. The remaining spread comes from the
   tree's depth, since a leaf that switches drives two more pass gates than the middle
   level does.

mux8 bench
   ``python3 -m suilo.mux8`` runs two slices side by side, one with the register launching
   each bit at the edge of ph0 and one 1.6 ns after it, each loading a lvl_cmos2cml. The
   phases come through 400 Ohm, which gives two slices the edge that 100 Ohm gives the
   lane's eight. Five words of alternating and PRBS7 slots are compared at the middle of
   each slot, found from the median delay of the run. The figures below are from
   ``signoff sim signoff/suilo.toml mux8`` on the schematic.

   ============================ ======== ======== ======== ========
   figure                       tt       ss_hot   ss_cold  ff_cold
   ============================ ======== ======== ======== ========
   wrong slots, both launches   0        0        0        0
   delay from phase edge (ps)   324-370  443-523  442-528  234-270
   out_p to out_n skew (ps)     19.9     25.5     24.0     14.9
   vdd current per slice (uA)   104      100      104      107
   least stress margin (V)      0.078    0.132    0.126    0.021
   ============================ ======== ======== ======== ========

   One slice's 16.6 ns transient from the block deck's stimulus took 4.7 to 5.1 CPU seconds
   against 5.8 to 7.9 for the first cut, three runs each on the shared machine, about 19%
   less. A serialiser bench run at tt (eight slices, level shifters, clock buffers and the
   CML tree, 80 bits, clocks at the window's centre) took 121 CPU seconds against 159 with
   the first cut's slices, the two run side by side, 24% less.

Clock window
   Each CML stage samples on the falling edge of its clock. Its inputs should change inside
   the half period before that edge, where the input latch is open, at every corner. The
   serialiser bench (``python3 -m suilo.window``) runs the slices, level shifters, clock
   buffers and CML tree from two PRBS7 words and compares 80 bits at the output. For every
   input of a stage it finds each transition (the time in which the differential lies
   inside half its settled swing) and prints the least time from its end to the sampling
   edge (setup) and the least time from the rising edge half a period earlier to its start
   (lead). A clock that moves later adds to its stage's setup and takes from its lead, and
   moves the next stage's inputs by the same amount, so each run gives the limits of every
   stage's clock against the clock of the stage ahead of it.

   The windows keep every stage's lead positive and its setup at a tenth of a period or
   more, at every corner. The 2 GHz stage cannot meet this. Its inputs change within 80 ps
   at ff_cold and within 176 ps at ss_cold, but ss_cold is about 225 ps later than ff_cold, so
   over the four corners they spread across 355 ps, more than the 250 ps half period. The
   slices' CMOS delay doubles from ff_cold to ss_cold. The 2 GHz window is instead the one
   in which the falling edge stays 50 ps clear of every corner's transitions. At the four
   corners the 2 GHz edge may then lie from 622.2 to 667.5 ps, the 4 GHz edge 56.8 to 131.6
   ps after the 2 GHz edge, and the 8 GHz edge 26.5 to 57.0 ps after the 4 GHz edge. The 4
   and 8 GHz windows share their spacing limits, so that both clocks may lie anywhere inside
   their windows.

   ======== ================== ==================
   clock    window (ps)        centre (ps)
   ======== ================== ==================
   ck2      622.1 to 667.5     644.8
   ck4      731.5 to 746.3     738.9
   ck8      773.3 to 788.1     780.7
   ======== ================== ==================

   The falling edges are timed at the bench pins after a rising edge of any ph, with
   clkbuf_8g at duty code 32. A trained duty code moves the 8 GHz falling edge too. The
   bench's two runs put ck2 and ck8 at the early ends with ck4 at its late end, and the
   reverse, so that each spacing between neighbouring clocks reaches both of its limits.
   Row serialiser_window holds the errors of both runs at 0. Figures from
   ``signoff sim signoff/suilo.toml window`` on the schematic:

   ============================== ============ ============ ============ ============
   figure                         tt           ss_hot       ss_cold      ff_cold
   ============================== ============ ============ ============ ============
   errors, both runs              0            0            0            0
   eye at the output (mV)         621, 618     620, 623     597, 601     604, 602
   setup at 8 GHz (ps)            17.9, 46.7   13.0, 43.6   15.1, 45.9   19.7, 48.8
   lead at 8 GHz (ps)             31.4, 0.7    30.5, 0.9    30.0, 1.6    31.3, 0.5
   setup at 4 GHz (ps)            99.9, 41.1   95.1, 32.2   97.8, 35.0   105.5, 46.6
   lead at 4 GHz (ps)             9.0, 69.8    11.9, 72.7   11.0, 71.9   7.4, 68.3
   setup at 2 GHz (ps)            215.6, 261.0 51.5, 97.0   50.0, 95.3   324.3, 369.8
   ============================== ============ ============ ============ ============

   Each pair is the run with ck2 early, then the run with ck2 late. A run costs 2 to 3 CPU
   minutes on an idle machine, of which the held transient for the operating point takes
   15 to 25 s where its first setting settles.

Operating point of the serialiser
   Newton and gmin stepping stall on the bistable latches, as in the lane. A held transient
   of 30 ns left the bias line short of its final level, since iref charges its 3 pF in
   about 20 ns, and the ss_cold swings came out at a third of their value. The bench holds
   the sources for 300 ns in 500 ps steps, and where that stalls (ss_hot) in 1 ns and then
   200 ps steps. It prints the bias line's drift over the compared run.

Crossed corners
---------------

The block decks of ``benches/blocks`` and the mux8 bench were run once at crossings of
the specification's ranges (supplies within 5%, -20 to 85 C, every process, and res, cap
and hbt at typ, bcs or wcs) that its four corners leave out, by ``make crossed`` with
``benches/crossed.toml``. That configuration has its own corners and rows, and CI does not run it. Its bench
(``python3 -m suilo.crossed``) gives each deck the corner's models and temperature and moves
the deck's supply sources, and the bench levels that hang from vcc, with the corner's
supplies. Other bench levels, such as held drain voltages and the limiting_amp output
levels that drive the output stage deck, stay as at tt. The run was made on the schematic,
with the blocks as merged from the dac, duty and lane work at the time, and took 11
minutes on two processes, and 3 more for the mux8 bench.

================ ======= ===== ====== ====== ==== ==== ====
crossing         process temp  vdd    vcc    res  cap  hbt
================ ======= ===== ====== ====== ==== ==== ====
fs_cold          fs      -20   1.2    2.5    typ  typ  typ
sf_hot           sf      85    1.2    2.5    typ  typ  typ
ff_hot_low       ff      85    1.14   2.375  bcs  bcs  bcs
ss_cold_high     ss      -20   1.26   2.625  wcs  wcs  wcs
ff_passives_wcs  ff      25    1.2    2.5    wcs  wcs  typ
ss_passives_bcs  ss      25    1.2    2.5    bcs  bcs  typ
ff_hbt_wcs       ff      -20   1.26   2.625  bcs  bcs  wcs
ss_hbt_bcs       ss      85    1.14   2.375  wcs  wcs  bcs
================ ======= ===== ====== ====== ==== ==== ====

vanode follows vcc to its low or high end. The rows are the project's markers for each
block's function, not limits of the specification. The swing rows ask for 0.25 V where
the CML stages are built for 0.3 V. The duty detector's row asks for 2 mV per ps, against
2.42 mV per ps at tt. dac_bias prints its error before
calibration only, so its rows are printed and gate nothing.

=============================== ========= ======= ======= ========== ============ ========== ========== ========== ==========
figure                          tt        fs_cold sf_hot  ff_hot_low ss_cold_high ff_pass.   ss_pass.   ff_hbt_wcs ss_hbt_bcs
=============================== ========= ======= ======= ========== ============ ========== ========== ========== ==========
mux8_cmos wrong slots (0)       0         0       0       0          0            0          0          0          0
mux8_cmos stress margin (>0 V)  0.078     0.076   0.080   0.146      0.010        0.085      0.065      0.020      0.132
mux8 bench wrong slots (0)      0         0       0       0          0            0          0          0          0
mux8 bench stress margin (>0 V) 0.078     0.076   0.081   0.147      0.011        0.086      0.066      0.021      0.132
lvl_cmos2cml swing (>0.25 V)    0.297     0.300   0.295   0.280      0.313        0.336      0.260      0.286      0.308
lvl_cmos2cml Vgd (<1.32 V)      1.157     1.111   1.222   1.133      1.195        1.161      1.151      1.187      1.148
lvl_cmos2cml cascode Vce (<1.6) 1.434     1.463   1.385   1.331      1.523        1.433      1.435      1.517      1.335
cml_latch swing (>0.25 V)       0.337     0.336   0.340   0.313      0.363        0.375      0.301      0.316      0.362
mux2_cml order errors (0)       0         0       0       0          0            0          0          0          0
mux2_cml swing (>0.25 V)        0.364     0.360   0.370   0.343      0.390        0.403      0.325      0.343      0.396
clkbuf_2g swing (>0.25 V)       0.303     0.306   0.300   0.278      0.327        0.331      0.275      0.292      0.314
clkbuf_8g swing (>0.25 V)       0.279     0.287   0.267   0.266      0.262        0.275      0.263      0.272      0.278
limiting_amp swing (>0.35 V)    0.432     0.435   0.430   no run     0.453        0.468      0.395      0.407      0.455
output_stage eye (>0.5)         0.895     0.909   0.881   no run     0.861        0.907      0.877      0.920      0.867
dac_mod code 0 calibrated (%)   0.37      0.37    0.39    0.33       0.36         0.32       0.42       0.30       0.52
dac_mod code 63 calibrated (%)  0.37      0.37    0.39    0.33       0.36         0.32       0.42       0.30       0.52
dac_bias code 16 error (%)      -0.62     -0.36   -0.91   0.08       -1.15        1.58       -2.76      3.60       -5.01
dac_bias replica error (%)      -0.41     -0.04   -0.78   0.03       -0.70        1.79       -2.51      4.14       -4.71
bias_gen ical_mod (99-101 uA)   100.1     99.9    100.3   100.5      99.8         100.6      99.6       100.8      99.4
cal_comparator delay (<16 ns)   0.62      0.61    0.67    0.60       0.74         0.61       0.81       no run     1.03
duty_detector gain (>2 mV/ps)   2.42      2.45    no run  2.58       2.24         2.75       2.11       1.90       3.07
duty_detector wide, narrow      right     right   no run  right      right        right      right      right      right
=============================== ========= ======= ======= ========== ============ ========== ========== ========== ==========

Every crossing passes for the blocks of the serialiser's data and clock path (mux8_cmos,
lvl_cmos2cml, cml_latch, mux2_cml and the clock buffers). The least mux8_cmos stress margin,
10 mV in its block deck and 11 mV in the mux8 bench (two slices at launch delays of 0 and
1.6 ns), is at ss_cold_high, where vdd is 1.26 V. These were not met, and belong to the blocks'
own work:

- limiting_amp and output_stage at ff_hot_low: the shared deck stops at 0.55 ns with a
  time step too small in the deck's limiting_amp (xdrive.xq1), also with Gear integration.
- cal_comparator at ff_hbt_wcs: the run stops at 1.97 us with a time step too small on
  sense_mod. At ff_hot_low, ss_cold_high and ss_hbt_bcs its bias side does not trip inside
  the deck's sense ramp (0.88 to 0.92 V), since the comparator's bias reference follows vdd
  (0.854 V at 1.14 V, 0.944 V at 1.26 V). The deck's fixed ramp misses it, and trip_bias and
  offset_bias_mv are not measured there.
- duty_detector at sf_hot: ngspice stops on an expression out of range (-5e160 raised to a
  power) and prints no figure. At ff_hbt_wcs its gain is 1.90 mV per ps, 21% below tt.
- dac_bias at ss_hbt_bcs: -5.0% at code 16 before calibration, and 4.1% replica error at
  ff_hbt_wcs, both for the calibration to absorb.
