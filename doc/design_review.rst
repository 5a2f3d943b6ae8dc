.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review, fixes and tests
.. ---------------------------------------------------------------------------

==========================
Alchron design review
==========================

1 Findings
==========

The plan was reviewed before design work, and a second review of the plan
followed. The first review found R1 to R11, the second R12 to R15. The
following table gives each failing case, its severity, the fix, and the test
or run that covers it with its result in this landing. Results are from
schematic runs; "CI" means the ``signoff run`` of ``.ci/run`` at the corners
tt, slow, slow_cold and fast.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The reference runs through the whole delay path during reset and the search, so trig_out fires about 40 times at 312.5 MHz, and once more as a runt when sel_ref switches while the reference is high.
     - Serious
     - out_gate (a NAND with out_en) ahead of out_buffer. sel_ref switches on the falling reference edge, and out_en rises six cycles later (R12).
     - top counts trig_out rises from reset to the first trigger (row early_output): no rise at any of the four corners (CI, schematic).
   * - R2
     - NMOS DAC legs cannot feed an NMOS diode master, and with a 40 uA master the bias settles in about 12 ns after a 16-LSB step, beyond the wait of the first plan.
     - Serious
     - The DAC sinks from a PMOS diode master (vbp), and a PMOS copy of three times the master feeds the NMOS diode (vbn). The search waits six cycles a bit.
     - mirror_settle with the real gate load, steps 32 to 48 and 32 to 16 (make char-mirror): settled within 1/4 LSB in 7.9 ns at tt, 9.1 ns at slow and 9.0 ns at slow_cold, against 12.8 ns.
   * - R3
     - The forward-bias threshold shift spreads the fine step 2.9 times from fast to slow_cold, so a 2 ps step at tt exceeds 4 ps at slow_cold.
     - Serious
     - Step aimed at 1.2 ps at tt by a fixed PMOS share beside the tunable PMOS, in the width bin with the smallest spread (design notes 2.1).
     - fine at every corner in CI (rows fine_median, fine_monotonic): median step 0.76 ps at fast to 3.21 ps at slow_cold, smallest step 0.74 ps at fast, both met (CI, schematic).
   * - R4
     - The one-sided search error, the DAC DNL and the detector aperture add in the span; at code 20 the total reaches about 100 ps against 96 ps.
     - Serious
     - DNL 0.25 LSB or less at every carry. The detector races data against its own clock, which puts the aperture near zero (design notes 3.1). Both detector branches hold the same select, launch delay, cell 0 and tap buffer, so the launch offset is near zero at every corner; the one-sided error is one LSB of span, 0.3 to 1.3 % (design notes 1.5).
     - pd_aperture, 1 ps sweep (make char-pd): aperture -2.2, -2.7, -3.2 and -1.7 ps at tt, slow, slow_cold and fast. dac_dnl (make char-dnl): worst carry 0.0032, 0.0079 and 0.0027 LSB at tt, slow_cold and fast. front_skew (make char-front): launch offset -2.0, -1.9 and -1.9 ps at tt, slow_cold and fast. top span and code at every corner in CI: span 3.187 ns at fast to 3.203 ns at slow, against 3.104 to 3.296 ns, met (CI, schematic).
   * - R5
     - t0 is driven by the select while t1 to t31 are starved cells, and the selected mux leaf loads only its own tap, so the step from tap 0 to tap 1 comes to 120 to 130 ps.
     - Moderate
     - Dummy cell 0 ahead of t0, a coarse_load on t32, and one tap buffer on every tap t0 to t32.
     - steps, step from tap 0 to tap 1 (coarse_step_first_ps) in CI: 98.8, 97.7, 100.0 and 98.1 ps at tt, slow, slow_cold and fast, inside the 96.0 to 111.9 ps of all steps (CI, schematic).
   * - R6
     - vfbb recovers with a 50 ns time constant, so a trigger 20 ns after a 0 to 32 fine code change is about two steps late.
     - Moderate
     - Divider at 49 uA with 4 pF of cap_mim_m3_1. A fine code change needs 100 ns before the next trigger.
     - fbb_recovery at slow (make char-fbb): error after the 0 to 32 jump +0.61, +0.22, +0.01 and -0.07 ps at 20, 40, 80 and 100 ns, and 0.04 ps or less after 32 to 0.
   * - R7
     - pd_fast changes 0.1 to 0.35 ns after the rising reference edge, on which the logic also samples it, and no timing check covers the path.
     - Moderate
     - pd_fast is captured on the falling reference edge in alchron_cal and used on the next rising edge. The flow is to constrain the path with an input delay.
     - top at slow_cold in CI: calibrated to code 60 with a span of 3.201 ns, met (CI, schematic). pd_aperture resolution 183, 296, 287 and 132 ps at tt, slow, slow_cold and fast. The flow script is not written yet (pending).
   * - R8
     - A 600 ns whole-circuit run of about 1,000 BSIM4 devices takes about 19 minutes, so CI cannot hold four corners in 30 minutes.
     - Moderate
     - top is cut to 261 ns (calibration and ten triggers). The coarse steps, fine range and supply step moved to the steps bench.
     - Run times in section 2. CI exceeds its aim of 30 minutes: a 10 ps step limit is needed for the span (design notes 4.1).
   * - R9
     - If iref arrives late or the right code lies outside the range, the search ends at 0 or 63 and cal_done rises with a span 28 % short, and nothing shows it.
     - Moderate
     - cal_fail rises with cal_done when the final code is 0 or 63.
     - top prints cal_fail at every corner (row cal_flag): low at all four corners, final codes 18, 49, 60 and 10 (CI, schematic). The logic bench with pd_fast stuck at 0 and at 1, and the top run with iref late, are not run yet; the logic bench comes with the model (pending).
   * - R10
     - Both stretch rows are out of reach as planned: 32 fine units cover about 40 ps of a 100 ps coarse step, and a 50 mV supply step moves the starved chain and the unstarved path by tens of picoseconds.
     - Moderate
     - Recorded as unmet. The routes are a forward bias from a divider tap chosen by the calibrated code, and a base leg that tracks the supply.
     - steps prints fine_cover_ratio and supply_push_ps at every corner in CI: fine_cover 0.38, 0.53, 1.04 and 0.26 and supply_step 202, 356, 501 and 127 ps at tt, slow, slow_cold and fast; both stretch rows unmet and pending (CI, schematic).
   * - R11
     - If the unstarved share of the cell delay exceeds about 30 % at tt, slow_cold needs a code above 63 and the search fails there.
     - Moderate
     - The share cannot reach 30 % with the real load (design notes 1.1). The NMOS-only cell and the mirror place tt at code 18, and the capture window was derived again from the measured span slope of 0.3 to 1.3 % a code, so every probe of the search stays between 0.79 (fast, code 32) and 1.15 (slow_cold, code 32) periods, inside the 0.5 to 1.5 that the detector needs.
     - cell_current at tt (make char-cell): unstarved share 57.8 %, against the 30 % budget. top prints the final code at every corner in CI: 18, 49, 60 and 10 at tt, slow, slow_cold and fast, the same codes as the trim search of steps (CI, schematic).
   * - R12
     - Calibration ends with reference pulses still in the line: with coarse 31 kept from an earlier reset, out_en opens while a pulse is at out_gate, and the transmitter fires without a trigger.
     - Serious
     - out_en and cal_done rise six cycles after sel_ref switches (44 cycles, 141 ns in all), when the line has drained at every corner.
     - top holds coarse 31 through calibration and counts trig_out rises before the first trigger (row early_output): no rise at any of the four corners (CI, schematic).
   * - R13
     - A rising trigger reaches fine_line as a falling edge, because the tap buffer inverts, and the PMOS body bias does not tune a falling unit output.
     - Serious
     - coarse_mux holds three inversions (rebuffers after levels 2 and 4 and an inverting output driver), so the trigger reaches fine_line rising. out_gate and a three-stage out_buffer keep trig_out rising.
     - steps fails unless fine code 32 shortens trig rise to trig_out rise at tap 31 (row fine_on_path): fine code 32 shortens the delay by 39.0, 55.6, 116.9 and 26.3 ps at tt, slow, slow_cold and fast, met (CI, schematic).
   * - R14
     - The search sets 33 cells and a tap buffer against the period, not 32 cells, so the calibrated span is about 3.07 ns.
     - Serious
     - The detector clock branch holds copies of the select, the launch delay, cell 0 with its load and the tap buffer, on the same bias.
     - top span at every corner in CI (rows function_typical and span): span 3.187 ns at fast to 3.203 ns at slow, against 3.104 to 3.296 ns, met (CI, schematic).
   * - R15
     - A coarse code change between triggers while a later tap is still high produces a second output pulse.
     - Moderate
     - The coarse code may change only 4 ns or more after trig falls, when every tap is low at every corner.
     - steps changes the code from 0 to 31 4 ns after trig falls and counts trig_out rises (row code_change): no extra rise at any of the four corners (CI, schematic).

2 Run times
===========

The following table gives the run time of each bench at the fast corner and of
the whole CI run (R8).

The bench times are wall-clock times of two CI runs on this machine of eight
cores, with the four corners and the benches sharing the cores; the second
run was about 20 % slower throughout. fine_mc runs at tt only.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - Time
     - Content
   * - top
     - 31 and 37 min
     - 261 ns whole circuit at a 10 ps step limit, logic under d_cosim
   * - steps
     - 43 and 52 min
     - six trim runs at 10 ps, then the delay path at 20 ps
   * - fine
     - 7.1 and 9.2 min
     - codes 0 to 32, each held 100 ns
   * - fine_mc
     - 31 and 40 s a sample, 6.3 and 7.3 min for 30
     - two triggers, one unit in the middle of fine_line
   * - CI, whole
     - 44 and 53 min
     - unit tests, then ``signoff run`` (spec check 2,598 s in the first run)

steps at fast is the longest bench, and it sets the CI time. CI exceeds its
aim of 30 minutes by 14 to 23 minutes. The steps run at fast came within 8
minutes of its 60-minute time-out in the second run, so top and steps now
have a 90-minute time-out.
