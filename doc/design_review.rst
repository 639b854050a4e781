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
       word. The logic's walking-one test is not built yet.
   * - R2
     - A chopped sign-only detector stalls inside its own offset and leaves 12.5 ps of
       DCD.
     - serious
     - Four trip-code searches (1010 and 0101, chopper straight and crossed), duty_code at
       their mean, last code kept on failure.
     - Not built yet: the duty bench, the duty detector and the duty loop in the logic.
   * - R3
     - Offsets after the chopper become DCD.
     - serious
     - The pattern flip cancels every offset after the final mux.
     - Not built yet: duty bench ``dcd_mismatch`` and its planted follower offset.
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
     - Not built yet: logic bench cases. The DACs carry separate ``trim`` and ``rtrim``
       inputs for it.
   * - R6
     - A calibration that cannot succeed is reported as done.
     - serious
     - A rail result gets one more compare, an outward decision sets cal_fail.
     - Not built yet: logic bench cases.
   * - R7
     - vanode before vcc lights the VCSEL through an ESD diode to vcc.
     - serious
     - The pad's up-diode goes to vanode.
     - ``xschem/output_stage.sch`` has its up-diode on vanode; the powerup bench is not
       built yet.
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
     - Not built yet: dac bench with five mismatch samples.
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
     - Not built yet: logic register read-back.
   * - R13
     - DCD after the detector is not trained.
     - minor
     - The duty bench prints DCD at the limiting_amp output and at the VCSEL.
     - Not built yet: duty bench.
   * - R14
     - Model and transistor eyes of different kinds.
     - minor
     - The model's PRBS7 eye with noise off, on the same bits.
     - Not built yet: model and ``eye_agreement_pct``.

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
     - On cal_fail or a time-out the main trim loads whichever of the end code and
       mid-scale gives the lower current.
     - Not built yet: the calibration logic and its failed-calibration case, with the
       VCSEL current checked in the dac bench.
   * - C2
     - The mean of the 1010 and 0101 trip codes leaves the limiting amplifier's offset in
       place, which widens the highs at the VCSEL by about 1.3 ps sigma.
     - serious
     - An offset trim in limiting_amp set from half the difference of the two trip codes,
       the chopper ahead of the detector's level shift, DCD measured on both patterns.
     - Not built yet: duty detector, duty loop and duty bench. limiting_amp has no offset
       trim yet.
   * - C3
     - A bias sink degenerated by 0.3 V at 3 mA has only 0.1 V at 1 mA, which gives about
       3.3% sigma between sink and replica at code 0.
     - serious
     - Degeneration that stays about 0.3 V at every code.
     - dac_bias keeps the drop near 0.3 V at every code (``benches/blocks/dac_bias_tt.sp``
       prints the error at codes 0, 16 and 31). The mismatch rows on the dac bench are
       not built yet.
   * - C4
     - Each corner's lane could pass with its own clock phases while a module with one
       phase fails, and the published window is never simulated.
     - serious
     - One set of clock phases at every corner, the window common to all corners, and
       its two ends checked by short serialiser runs.
     - The lane uses one set of phases (``CLOCK_FALL`` in ``suilo/lane.py``) at every
       corner. The window runs at the ends are not built yet.
