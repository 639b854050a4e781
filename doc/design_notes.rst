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
   bit's response. Its PRBS7 eye was 0.567 of Imod, where superposition of the edge run
   gave 0.551. The waveforms differ by 1.8% of Imod rms and 6.3% at most. Most of the
   difference is a rise of the ones by about 2.0% of Imod and of the zeros by about 1.2%
   that builds up over the first 5 ns of data and then holds. Steps taken from a quiet
   line do not contain it. Two more pairs of runs, made before limiting_amp gained its
   offset trim, traced it to the driver. With 1.55 V and 50 Ohm in place of the trace and
   the VCSEL the rise was still 1.6%. With the self-heating of every HBT turned off
   (``selft=0``) it fell from about 2% to 0.9%, so about half of it is the thermal memory
   of the transistors, whose time constant in the kit's model is about 5 ns for an
   npn13G2 at Nx=4. The rest builds up over the same time and was not traced. The model
   therefore reads about 0.02 below the transistors, on the safe side of the eye row.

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
   of 0.206 at ss_cold, against 0.546 on the clean copy.

Currents and calibration
------------------------

Duty correction
---------------

CMOS serialiser and clock window
--------------------------------

Crossed corners
---------------
