Design review
=============
The plan was reviewed before design work by reviewers who had only the specification and
the plan, and a second set of cases was later found by reading the plan. Each finding is
kept below with the test or run that covers it. A part that is not built yet is named,
and stands in ``signoff/pending`` until it is.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The three-latch mux passes its one-latch input first after the falling edge.
       With D0 assumed to leave second, bits (0,7), (1,6), (2,5) and (3,4) of each byte
       swap and about half of the bits are wrong.
     - serious
     - D0 is the one-latch input and leaves first. Serial bit n leaves through
       D(n mod 2) of the final mux, D((n div 2) mod 2) of its 4 GHz mux and
       D((n div 4) mod 2) of its 2 GHz mux, from slot n div 8. The map is wired once, in
       ``spice/suilo_lane.spice``.
     - ``tests/test_tree.py`` (walking one and PRBS7 words through a bit-level model of
       the latch timing); lane row ``prbs7_errors_tt``; ``latency_ns`` read at bit 0 of a
       word; the logic bench's walking one over 128 bit positions through the same model;
       the window bench carries PRBS7 through the slices and the CML tree with no error at
       both ends of the clock window at four corners.
   * - R2
     - A chopped sign-only detector stalls inside its own offset and leaves 12.5 ps of
       DCD.
     - serious
     - Four trip-code searches (1010 and 0101, chopper straight and crossed), duty_code at
       their mean, last code kept on failure.
     - Logic bench: detector offsets of -15, -6, -0.3, 0, +0.4, +6 and +15 mV each end in
       duty_done. Duty bench: the four searches at four corners and in mismatch samples,
       trip codes printed.
   * - R3
     - Offsets after the chopper become DCD.
     - serious
     - The pattern flip cancels every offset after the final mux.
     - duty_detector's input pair switches at the driver output's crossing, so offsets
       there pass as crossing shifts only; duty bench ``dcd_la_ps`` in mismatch samples
       (row ``dcd_mismatch``). The planted 5 mV follower offset is not built.
   * - R4
     - Pad devices over their voltage limit at ff_cold with a 0 sent and bias code 0.
     - serious
     - Bias sink npn13G2v with rppd degeneration, no lv MOS on a follower output or the
       pad, stress read over the whole lane.
     - Lane figure ``soa_margin_v`` over every kit device of the lane
       (``suilo/measure.py``, ``suilo/netlist.py``, tested in ``tests/test_measure.py``
       and ``tests/test_netlist.py``). The every-code row on the dac bench is not built
       yet.
   * - R5
     - The 12 mA cap is broken during calibration.
     - serious
     - Search on a replica-only trim, main trim loaded once, trims read-only.
     - Logic bench: mod 63 and bias 15 at -1 and +18% gain, at +17% with a stuck
       comparator, and start_cal and start_duty written mid-run, with the model's VCSEL
       current at most 12.6 mA on every cycle. The DACs carry separate ``trim`` and
       ``rtrim`` inputs.
   * - R6
     - A calibration that cannot succeed is reported as done.
     - serious
     - A rail result gets one more compare, an outward decision sets cal_fail.
     - Logic bench: gain errors of -25 and +40%, an open replica and the comparator stuck
       high and stuck low expect cal_fail; -15 and +20% expect cal_done.
   * - R7
     - vanode before vcc lights the VCSEL through an ESD diode to vcc.
     - serious
     - The pad's up-diode goes to vanode.
     - ``xschem/output_stage.sch`` has its up-diode on vanode; the powerup bench reads the
       VCSEL current in all six supply orders at four corners (row ``powerup_current``).
   * - R8
     - ESD diodes and collectors added on top of the 150 fF pad close the eye.
     - serious
     - The 150 fF includes the drawn ESD and every collector on the pad.
     - ``tests/test_pad.py`` measures the capacitance that output_stage and dac_bias put
       on the pad and checks it with the bench's remainder against 150 fF. The lane's
       eye after extraction is not built yet.
   * - R9
     - Replica calibration cannot reach 5% with plain HBT current cells.
     - serious
     - Degenerated HBT mirrors, lv NMOS unit cells in dac_mod, replicas of the same cells.
     - dac bench rows ``imod_error_mismatch`` and ``ibias_error_mismatch`` with five
       samples.
   * - R10
     - CPU budget about twice the plan.
     - serious
     - Each run simulates each block once, faults only on short benches.
     - The wall time of the whole sign-off run on 8 cores is recorded in the README.
   * - R11
     - mux8_cmos latency understated.
     - minor
     - Latency budget of 13.8 ns.
     - Lane figure ``latency_ns``.
   * - R12
     - Status register too small.
     - minor
     - Separate state register.
     - Logic bench register read-back; state register at address 7.
   * - R13
     - DCD after the detector is not trained.
     - minor
     - The duty bench prints DCD at the limiting_amp output, at the pad and at the VCSEL,
       on both data phases. The detector senses the pad, so the output stage's share lies
       inside the loop (R31).
     - Duty bench figures ``dcd_la_ps``, ``dcd_pad_ps`` and ``dcd_ps`` at four corners and
       in five mismatch samples (rows ``dcd`` and ``dcd_mismatch``); logic bench cases of
       the duty_offset register at its reset value, at a written value and at the clamp.
   * - R14
     - Model and transistor eyes of different kinds.
     - minor
     - The model's PRBS7 eye with noise off, on the same bits.
     - Model bench ``eye_height_ratio`` on PRBS7 bits with noise and jitter off, and the
       lane's ``eye_agreement_pct`` on its own bits.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A failed calibration keeps the end code 31 on both main trims, so the default
       10 mA becomes 12 mA and mod 63 with bias 15 gives about 14.4 mA.
     - serious
     - On cal_fail or a time-out the main trim loads 0, the lowest gain (the rule of R17,
       which replaced the earlier choice between the end code and mid-scale).
     - Logic bench failed-calibration cases; dac bench ``peak_current_ma`` at every code
       pair the logic allows after a failed calibration (trim 0).
   * - C2
     - The mean of the 1010 and 0101 trip codes leaves the limiting amplifier's offset in
       place, which widens the highs at the VCSEL by about 1.3 ps sigma.
     - serious
     - A 4-bit offset trim in limiting_amp, set by two chopped 1010 searches (the rule of
       R24, which replaced half the difference of the trip codes), the chopper ahead of the
       detector's level shift.
     - Duty bench at four corners and in mismatch samples (``dcd_la_ps``, trip codes and
       la_trim printed); logic bench amplifier-offset cases.
   * - C3
     - A bias sink degenerated by 0.3 V at 3 mA has only 0.1 V at 1 mA, which gives about
       3.3% sigma between sink and replica at code 0.
     - serious
     - Degeneration that stays about 0.3 V at every code.
     - dac_bias keeps the drop near 0.3 V at every code (``benches/blocks/dac_bias_tt.sp``
       prints the error at codes 0, 16 and 31); dac bench ``ibias_error_pct`` over every
       code with five mismatch samples.
   * - C4
     - Each corner's lane could pass with its own clock phases while a module with one
       phase fails, and the published window is never simulated.
     - serious
     - One set of clock phases at every corner, the window common to all corners, and
       its two ends checked by short serialiser runs.
     - The lane uses one set of phases (``CLOCK_FALL`` in ``suilo/lane.py``) at every
       corner; the window bench runs the serialiser with every CML clock at either end of
       its window at four corners (row ``serialiser_window``).

Findings of the review of the first lane
----------------------------------------

The first transistor lane was reviewed by reading its netlists and benches and by short
block runs at the corners. Each finding is repaired in the design, and its row names the
bench or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - dac_mod's replica was calibrated at 0.4 V of drain while the output pair's tail
       sits at 0.60 to 0.78 V, which left +5 to +10% after a perfect calibration.
     - serious
     - The replica is compared at the tail's own voltage, and its cells match the main
       cells.
     - ``benches/blocks/dac_mod_tt.sp`` (error after calibration from 0.25 to 0.8 V of
       tail); dac bench ``imod_error_pct`` at every code at four corners and five
       mismatch samples (rows ``imod_error`` and ``imod_error_mismatch``).
   * - R16
     - Gate-switched cells collapsed dac_mod's bias line on a code step, and the lane ran
       on an unsettled DAC.
     - serious
     - The cell gates stay on one bias line and the code steers the drains, in dac_mod and
       in dac_bias. The lane compares every DAC and bias node with its DC solution before
       its first compared bit.
     - dac bench ``settle_us`` (0 to 63 step of dac_mod, 0 to 31 of dac_bias) at four
       corners; lane figure ``settle_error_pct`` (project row ``lane_settled``) at four
       corners.
   * - R17
     - Analog gain broke the 12 mA cap, and a mid-scale fallback kept it broken.
     - serious
     - Trim 0 on cal_fail or a time-out.
     - Logic bench failed-calibration cases; dac bench ``peak_current_ma`` after a failed
       calibration (row ``current_cap``).
   * - R18
     - clkbuf_8g's duty trim was nearly one-sided.
     - serious
     - A fixed cell of 41 units re-centres the trim on the 45% bench clock.
     - Duty bench: 1010 width over the code and trip codes at four corners and in
       mismatch samples, all inside the range.
   * - R19
     - Bank B of mux8_cmos raced the logic's register.
     - serious
     - The bits of slots 4 to 7 launch on the falling edge of ph[0] in the RTL.
     - mux8 bench at register launch delays of 0 and 1.6 ns at four corners (rows
       ``mux8_slots`` and ``mux8_stress``). The flow's launch delay range comes with the
       OpenROAD flow, not built yet.
   * - R20
     - Most of latency_ns was a constant.
     - serious
     - The lane prints ``transistor_delay_ns`` from the launching ph[0] edge, and
       ``latency_ns`` adds the logic's cycle count from the RTL run.
     - Logic bench ``latency_cycles``; lane ``transistor_delay_ns`` and ``latency_ns``
       (row ``latency``).
   * - R21
     - A failing run could pass the make targets.
     - minor
     - ``make lane`` takes signoff's status and copies the eye plot only from a passing
       run; ``make blocks`` fails on a missing or failed figure.
     - ``tests/test_make.py`` and ``tests/test_blocks.py`` (measure lines with trailing
       points and garbled figures); ``make blocks`` at tt.
   * - R22
     - The lane's figures had no test.
     - minor
     - A known-answer test of the lane's analysis; the VCSEL current is read through a
       sense source.
     - ``tests/test_lane_analysis.py``.
   * - R23
     - Measurement tests missed cases.
     - minor
     - The cases are added, and the netlist walk raises on an unhandled device line.
     - ``tests/test_measure.py``, ``tests/test_netlist.py`` and ``tests/test_stimulus.py``.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - An unchopped la_trim search put the detector's offset into the DCD.
     - serious
     - la_trim is searched twice, chopper straight and crossed, and loaded with the mean.
     - Logic bench detector offsets of -15, 0 and +15 mV, on tables from transistor runs
       of the present limiting_amp at tt (every case ends in duty_done, la_trim 7 at -15
       and +15 mV); duty bench la_trim trips at four corners and in five mismatch samples,
       each inside the trim's range.
   * - R25
     - The clamp limited targets, not currents, while calibration ran.
     - serious
     - Written codes reach the DACs only once both calibrations have ended.
     - Logic bench case of mod 63 and bias 15 written during power-up; dac bench
       ``peak_current_ma`` at the defaults before calibration.
   * - R26
     - Calibration landed near the trim rail at the slow corners.
     - serious
     - Both trims centred so that the result lies at least 4 codes from either rail.
     - dac bench ``trim_rail_distance`` and the trims found, printed at four corners and
       five mismatch samples (10 to 20 at the corners, at least 13 codes from a rail in the
       samples, with trims widened by 10% so that the logic bench's -15 and +20% cases end
       done).
   * - R27
     - dac_bias's sink ratio lay outside the calibration loop.
     - serious
     - The replica path holds a scaled copy of the sink and its degeneration, as four
       parallel cells, and bias_gen's DAC references come from a diode that takes iref
       alone. The sink's ratio to its own reference stays outside the loop.
     - dac bench ``ibias_error_pct`` at four corners and five mismatch samples (rows
       ``ibias_error`` and ``ibias_error_mismatch``).
   * - R28
     - The lane could not meet the CPU budget as planned.
     - serious
     - mux8_cmos cut from 138 to 106 MOS, a 4 ps step limit and KLU, word 1 launched at
       0.25 ns, faults aimed at short benches; the lane's tables run every fourth replica
       trim and every eighth duty code, plus the codes around zero width from the la_trim
       runs, and interpolate the rest; the driver pulse runs with 1 ps steps; held-transient
       schedules are data for one helper, the lane trying 5 ns, 1 ns, 600, 400, 300, 200
       and 100 ps steps over 2 us in turn and printing the one used (``settle_step_ps``).
       Then: the dac bench's mismatch samples without the trim-step transient, the circuit
       fault on the model's eye at tt alone, the duty bench on the lane's duty codes, and
       the window bench on KLU (design notes, CPU time of CI). Neither budget is met: the
       lane took 1264, 1585, 1374 and 1485 CPU seconds at tt, ss_hot, ss_cold and ff_cold,
       and CI 430 CPU minutes and 62 minutes of wall time on 8 cores (clean-clone run of
       811ec59), on a machine that ran
       the earlier code's lane at tt in 1451 seconds against 919 in the earlier run (both
       open items).
     - Lane figure ``cpu_seconds``; CPU time per compared bit, and CI's wall time and CPU
       minutes, recorded in the README.
   * - R29
     - Pad devices exceed their limits in states with no current.
     - serious
     - Every collector on the pad is an npn13G2v: the output pair (two of Nx 4 and El 5 a
       side) and dac_bias's sink (two of Nx 4). A bleeder of about 52 kOhm from the pad
       keeps 21 to 35 uA in the VCSEL at 1.5 V whenever vanode is up, and dac_bias's base
       gives up one of its 31 units for it.
     - Powerup bench: vanode, vcc and vdd ramped in all six orders with enable from reset
       and then written low, in both data states, at four corners (rows
       ``powerup_current`` and ``powerup_stress``), and once at ff_cold at 85 C
       (``make powerup-hot``); ``tests/test_pad.py``; the lane at four corners on the new
       stage. The pad stays within 1.70 to 2.07 V in every order and state, and the
       VCSEL current within 9.5 to 10.9 mA; row ``powerup_stress`` is pending on lv MOS
       in the vcc domain (design notes, Power-up).
   * - R30
     - The latency table counted the register launch.
     - minor
     - Latency counts the logic cycles to the launching ph[0] edge and the transistor delay
       from that edge.
     - Lane ``latency_ns``; logic bench ``latency_cycles``.

Findings of the review of the trained lane
------------------------------------------

The trained lane was reviewed by reading its netlists, RTL and model and the waveforms of
a clean-clone run, and by short runs outside CI. The rows below are those repaired so far.
The other findings of that review come with the parts that they concern, and stand in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - The duty offset traded the output stage's pulse-width error for an even/odd error.
       At tt the 1010 width at the VCSEL current was +0.90 ps and the 0101 width
       -5.92 ps.
     - serious
     - duty_detector senses the pad through a preamplifier that compares the pad with its
       own mean, so the duty_code searches null the even/odd error and the la_trim
       searches the pulse-width error where the VCSEL current sees them. duty_offset
       resets to 0. About its own mean the pad follows the VCSEL current within 1.2 ps on
       both phases at four corners, but the duty sweeps' stand-ins for the dacs leave up to
       3.9 ps at the pad, and row ``dcd`` reads the current about the mid-level of its held
       levels, where the output stage's overshoot adds 3.2 to 5.9 ps (design notes, Duty
       correction, attempt 5).
     - Duty bench ``dcd_ps``, the worse of 1010 and 0101 at the VCSEL current, at four
       corners and in five mismatch samples (rows ``dcd`` and ``dcd_mismatch``, both
       pending); the detector's load in ``tests/test_pad.py``; ``make duty-low-code`` at
       the lowest modulation code.
   * - R32
     - The eye had about 0.02 of margin for extraction (ss_hot lane 0.524).
     - serious
     - On the npn13G2v pair with limiting_amp's followers at 6 mA the lane reads 0.553 at
       ss_hot. With the estimated wire loads of final_mux and output_stage doubled it read
       0.552 at ss_hot and 0.601 at ss_cold at the earlier clock phases, and 0.543 and 0.587 at the
       published window's centre, above 0.52, so no de-emphasis tap was added.
     - The lane at ss_hot and ss_cold on a scratch copy with the loads doubled, outside CI
       (design notes, Eye with doubled wire loads); the lane's ``eye_height`` at four
       corners.
   * - R33
     - The window bench timed the wrong nodes, so the lane ran outside the published
       window; at that window's centre a0 was 80% settled only 11 ps before selection and
       the ss_hot eye fell to 0.480.
     - serious
     - The window bench times every latch and selector input of the seven 2:1 stages
       against the edge that takes it, with setup and hold, final_mux's a0 and b2 against
       its selector's edges included. The 8 GHz spacing was swept at ss_hot and ss_cold,
       and the window published from 48.1 to 56 ps of it, where a0 keeps its setup and b2
       its race as far as the circuit allows (design notes, Clock window). The lane runs at
       the centre: 668.85, 823.55 and 875.6 ps.
     - Window bench rows ``serialiser_window``, ``serialiser_timing`` (1.7 to 24.1 ps over
       12.5 ps at both ends, four corners) and ``serialiser_races`` (pending: b2 leaves its
       band 4.8 to 8.4 ps before the falling edge at ss_hot); ``tests/test_window.py``; the
       lane's ``eye_height`` at four corners at the centre.
   * - R34
     - The pad-device swap of R29 unbalances the output pair.
     - serious
     - Both sides of the pair and the cascode are two npn13G2v of Nx 4 and El 5. One on
       each side quasi-saturated at 12 mA at ss_cold (eye 0.23 in the output_stage deck on
       the package parts). The pair's lower Vbe lifted the tail by about 0.1 V, so
       limiting_amp's loads now shift its output down by 0.14 V, which leaves the pad side
       at 0.52 V of Vce at 12 mA at ss_cold with its base current within 3% of its value
       with 0.3 V more. The larger bases slowed the followers' falling edges, which now run
       at 6 mA. The pad's 150 fF is recounted at 147.2 fF of IP, and the duty loop retrained
       (design notes, Pad devices on npn13G2v, in Blocks and in Duty correction).
     - The output_stage deck on the package parts (``make blocks``, tt); scratch copies of
       it at four corners and at 12 mA (design notes); ``tests/test_pad.py``; powerup; the
       duty, dac, model and lane benches at four corners. Row ``dcd`` stays pending, and
       worse than on the npn13G2 pair.
   * - R42
     - The output_stage deck could not fail its eye: it drove a lossless line and its own
       diode (0.894 of Imod at ss_hot).
     - minor
     - The deck drives the benches' package trace, pad and VCSEL parts with the rest of
       the 150 fF beside the stage, and reads its eye over the modulation sink's current.
     - ``benches/blocks/output_stage_tt.sp`` in ``make blocks``: 0.50 at tt.
   * - R43
     - The calibration bench never used the transistor comparator's decisions, and its
       model had no offset.
     - minor
     - The dac bench reads cal_comparator's trips on each side after a low and after a high
       decision, takes their mean out of the replica tables before the logic calibrates,
       and judges the transistor comparator's compares after replica trim steps to the
       neighbours of the calibrated trims. The trips lie 0.05 to 0.13 uA either side of
       balance from the output latch's hysteresis, and their mean within 0.007 uA of it.
     - Dac bench rows ``comparator_decisions`` (no wrong decision) and ``compare_settle``
       (inside the logic's 2.052 us wait) at four corners; ``tests/test_dac.py``.

Findings of the review of the output path
-----------------------------------------

The output path on npn13G2v was reviewed by reading its netlists, benches and notes and by
short runs outside CI. Rows R45 to R48 concern the duty loop, and R49 the window bench's
operating point. R45 and R47 are not repaired,
since the driver that answered them lost eye height in the lane (design notes, Duty
correction at the data threshold).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R45
     - The driver makes a large pulse-width error. From a clean 1010 at tt the VCSEL current
       rises in 10.2 ps and falls in 27.3 ps, and the limiting_amp output carries +36 ps of
       width.
     - serious
     - Not repaired. The +36 ps comes from the eight trim units that are always on, and the
       fall at the VCSEL is set by the pad, trace and VCSEL. A driver with active
       pull-downs, a lower output level and uncascoded output pairs was built and not kept,
       because the lane at ss_hot fell to 0.470 of eye height and the duty bench's operating
       point failed at ss_cold.
     - Duty bench: the width at the limiting_amp output and the 20 to 80% rise and fall at
       the VCSEL current, both phases, at four corners (``dcd_la_ps``, ``rise_*_ps``,
       ``fall_*_ps``).
   * - R46
     - The detector's reference is the pad's own mean, so the loop nulls a width that the
       row does not read (+9.9 ps about the mid-level at tt).
     - serious
     - The pad is sampled onto one capacitor at the end of runs of 64 ones and onto another
       at the end of runs of 64 zeros through hv transmission gates, the two are shared and
       held for the searches, and a two-stage hv buffer puts the held level on the
       preamplifier, so the held nodes drive MOS gates only. tx_duty sends the levels words
       and the strobes before the searches.
     - Duty bench row ``dcd`` at four corners and ``dcd_mismatch`` in five samples; logic
       bench reference sequence checks in every training; ``benches/blocks/duty_detector_tt.sp``
       (reference error and droop at tt).
   * - R47
     - The pad-side pair is 0.30 V forward at its base-collector junction at ss_hot with
       11.1 mA held.
     - serious
     - Not repaired, with R45. The driver that was not kept held it at 0.140 V at ss_hot with
       12 mA and the tail at 0.315 V.
     - Open. The lane's ``safe_operating_area`` reads collector-emitter voltages only.
   * - R48
     - la_trim is searched on 1010 after duty_code is rounded, so a rounding error E leaves
       -2E on 0101. la_trim's step is coarse, and the sweeps' resistor in place of dac_bias
       moves the trip point by about 1.5 ps.
     - serious
     - la_trim is searched on words of 1010 in slots 0 to 3 and 0101 in slots 4 to 7, chopper
       straight and crossed, after duty_code's four searches. It is 5 bits with reset 16, its
       new lowest bit a half unit. The sweeps sink the pad through an npn13G2v pair on a held
       base line and dac_mod's own cell switches.
     - Logic bench cases of a duty_code rounding error (-1.20 and -0.40 ps), where la_trim
       lands where the common error alone puts it, beside detector offsets of -15 and
       +15 mV; duty bench rows ``dcd`` and ``dcd_mismatch``.
   * - R49
     - The window bench times a serialiser whose bias has not settled. Each run held its
       sources for 300 ns, but bias_gen's pbias line (about 17,300 um2 of lv PMOS gate from
       a 100 uA diode) needs microseconds, so nbias sat at 0.366 V against 0.4418 V at tt
       and the CML tails carried a third to a half of their current. The published window
       and row ``serialiser_races`` rested on those runs.
     - serious
     - The bench holds its sources for 2 us with the lane's schedule of steps
       (``suilo/held.py``), which leaves nbias within 7 uV of bias_gen's own DC solution at
       four corners, and fails a run whose bias_gen nets move by more than 1 mV over the
       timed part; the mux8 bench, the driver pulse run and the serialiser slew run make
       the same check. The window was derived again on the settled bias: 605 to 697.9 ps
       for ck2, 816.55 to 830.55 ps for ck4 and 868.55 to 882.55 ps for ck8. The common
       2 GHz window stays open, so no trained choice of two 2 GHz phases is needed.
     - Window bench at both ends at four corners (``serialiser_window``,
       ``serialiser_timing``, ``serialiser_races``, and ``bias_drift_mv`` printed for each
       run); ``tests/test_window.py`` and ``tests/test_held.py`` (drift on either side of
       1 mV in both signs and orders, a node not saved); the lane at ss_hot at the new
       centre (no error in 256 bits, eye 0.547).
   * - R50
     - The stress reading cannot read hv MOS, and lv MOS sit on the 2.5 V rail. lv MOS of
       dac_bias's replica path and PMOS mirrors on vcc and limiting_amp's tail sinks see
       1.98 to 2.15 V while a supply is down, beyond the 1.32 V that the project reads.
     - serious
     - The netlist walk and the stress reading know sg13_hv_nmos and sg13_hv_pmos, read at
       3.3 V on every terminal pair, the VGS limit of the SG13G2 Process Specification
       (Rev. 1.2, sections 2.4 and 2.5) for gate lengths of at least 0.6 um (NMOS) and
       0.5 um (PMOS). hv mirrors, clamp and cascodes in dac_bias and hv cascodes over the CML
       tail sinks were built and not kept: the cascodes in the tails cost the lane its
       eye height and its safe_operating_area at tt, and dac_bias's cascode left
       sense_bias drifting by 13.6 mV in the model's pulse run at tt. Not repaired (design
       notes, Power-up).
     - Powerup bench row ``powerup_stress`` at four corners and ``make powerup-hot``;
       ``tests/test_measure.py`` (an hv device read against its own limit, both orders
       against an lv one, an unknown model refused), ``tests/test_netlist.py`` (hv lines
       walked to their terminals); the attempt's lane at tt and ss_hot, dac bench at four
       corners and the lane at tt on dac_bias's part alone.
   * - R51
     - The powerup bench leaves out blocks that the row covers: the clock buffers and the
       serialiser, though clkbuf_8g has lv NMOS on its trim steering under the same
       0.72 of vcc divider as limiting_amp.
     - serious
     - The bench holds bias_gen, the three clock buffers, the serialiser, limiting_amp,
       output_stage, both DACs, cal_comparator and the duty detector, and lists every
       device beyond its limit. The CMOS slices and the level shifters are not in the
       bench, since ngspice stops at "timestep too small" in a level shifter's HBT while vdd
       crosses 0.5 V (design notes, Bench parts). clkbuf_8g's steering switches read
       0.013 V beyond their limit at tt, and were made hv in an attempt that was not kept.
     - Powerup bench row ``powerup_stress`` over those blocks at four corners and
       ``make powerup-hot``; ``tests/test_powerup.py`` (every device beyond its limit
       listed, each at its least margin over the cases in either order, and a device of
       every block of the deck read).
   * - R52
     - CI spends CPU where no row reads it. The dac bench's settling run clocks the
       comparator through its code steps, each compare idles for half its run, the offset
       search makes 60 compares where 44 reach its bracket, the operating points go through
       gmin stepping after Newton fails, and the mismatch samples run states that no sample
       row reads.
     - serious for CI on fewer cores
     - The settling run holds each code step for 0.3 us and clocks the comparator from the
       first step to trim 31 on. A compare raises its clock 2 ns after its operating point,
       and the search runs five levels and then six bisections. The replica, sweep, pair and
       compare runs take noopiter. A sample runs the bias codes in the zero state alone,
       without the pairs and the stress margin. The settling run holds the drift of its bias
       nodes over each compare window to 1 mV with the duty bench's check. The duty decks had
       no unused operating point left, and the lane already ran under KLU.
     - ``tests/test_dac.py`` (the bisecting search, the sample's states, the settling run's
       clock, code steps and drift); dac bench runs at four corners before and after, with
       the same trims and row figures in 349 to 506 CPU seconds against 604 to 709 (design
       notes, CPU time of CI, second cut).
   * - R53
     - Documents overstate three figures: powerup current without its ramps, pad
       capacitance from the schematic alone, clock window "at the pins".
     - minor
     - Ramps, extracted 171.7 fF and source timing stated.
     - ``tests/test_pad.py`` deck; powerup bench copies at tt.
