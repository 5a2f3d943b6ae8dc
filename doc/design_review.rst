.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan review, fixes and tests
.. ---------------------------------------------------------------------------

==========================
Alchron design review
==========================

1 Findings
==========

The plan was reviewed before design work, and a second review of the plan
followed. The first review found R1 to R11, the second R12 to R15, and a
review of the first landed circuit R16 to R19. The flow of the full logic
brought R20 and R21, a review of the CI-time landing T2, the fastest corner,
and a review of the landing that closed the specification R22 to R27, with
R27b on its documents. The following table gives each failing case, its
severity, the fix, and the test or run that covers it with its result.
Results are from schematic runs, except for the fine section, which is drawn
and judged on its extracted netlist. "CI" means the ``signoff run`` of
``.ci/run`` at the locked corners of its time: tt, slow, slow_cold and fast
up to R21, and fast_hot as well from T2 on.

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
     - pd_aperture, 1 ps sweep (make char-pd): aperture -2.2, -2.7, -3.2 and -1.7 ps at tt, slow, slow_cold and fast. dac_dnl (make char-dnl): worst carry 0.0032, 0.0079 and 0.0027 LSB at tt, slow_cold and fast. front_skew (make char-front): launch offset -2.0, -1.9 and -1.9 ps at tt, slow_cold and fast. top span and code at every corner in CI: span 3.187 ns at fast to 3.203 ns at slow, against 3.104 to 3.296 ns, met (CI, schematic). The model bench holds the DAC DNL over every code to 0.25 LSB at every corner (row model_dac_dnl, CI), and the planted fault dac_leg_weight (the 8-LSB leg built from nine units) fails it. The model's mismatch sweep (make model-mismatch, 1,000 parts at tt and slow_cold, mismatch sigmas from make mismatch) gives span errors of -15.5 to +38.8 ps at tt and -20.3 to +16.5 ps at slow_cold, no cal_fail (model).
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
     - top at slow_cold in CI: calibrated to code 60 with a span of 3.201 ns, met (CI, schematic). pd_aperture resolution 183, 296, 287 and 132 ps at tt, slow, slow_cold and fast. The flow constrains pd_fast with an input delay of 0.1 to 0.35 ns after the rising edge (row flow_setup, CI); the path into the search needed a second stage (R20).
   * - R8
     - A 600 ns whole-circuit run of about 1,000 BSIM4 devices takes about 19 minutes, so CI cannot hold four corners in 30 minutes.
     - Moderate
     - top is cut to 203 ns (calibration, an early trigger and three triggers). The coarse steps, fine range and supply step moved to the steps bench.
     - Run times in section 2. CI exceeds its aim of 30 minutes: a 10 ps step limit is needed for the span (design notes 4.1).
   * - R9
     - If iref arrives late or the right code lies outside the range, the search ends at 0 or 63 and cal_done rises with a span 28 % short, and nothing shows it.
     - Moderate
     - cal_fail rises with cal_done when the final code is 0 or 63.
     - top prints cal_fail at every corner (row cal_flag): low at all four corners, final codes 18, 49, 60 and 10 (CI, schematic). The logic bench holds pd_fast at 0 and at 1 at four model corners and fails unless cal_fail rises with cal_done (row logic_bench, failures 0, CI, model). The top run with iref late was not run.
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
     - The coarse code reaches the mux through a register that follows coarse_code only while the line is idle. A busy flag is set by the rising edge of trig and cleared by the falling edge of tail, a buffer of t32 (tail_buffer on tap32, with a copy on the detector clock branch so that both detector inputs carry the same load). A code written during a pulse takes effect from the next trigger.
     - logic bench (row logic_bench): code writes before, during and after the pulse at the four model corners, exactly one trig_out per trigger with the old or the new code's delay, failures 0 (CI, model). Planted fault busy_flag_edge (busy cleared on the rising edge of tail) fails the row (CI). steps changes the code from 0 to 31 4 ns after trig falls on transistors and counts trig_out rises (row code_change): no extra rise at any corner (CI, schematic).
   * - R16
     - The coarse step rows are judged without mismatch, with nominal extremes of 96.0 and 111.9 ps at slow_cold. The mux showed 13 to 24 ps of tap-to-output skew over 10 mismatch samples at tt, and a step from tap k to k + 1 crosses two independent tap buffers and leaf gates, so a step can exceed 120 ps.
     - Serious
     - A skewed tap buffer at the kit input load, gates at 4 times kit, buffers at 5 times kit, a rebuffer after level 1, and levels 2 to 5 as two parallel cells (design notes 6.1 to 6.3).
     - tap_steps (chain, tap buffers and mux at each corner's code, steps scaled to span / 32), 10 samples at tt and slow_cold (rows tap_step_low, tap_step_high): tap_step_low met, smallest step 88.3 ps at tt and 80.9 ps at slow_cold; tap_step_high met at tt (112.0 ps) and missed at slow_cold, 121.75 ps in sample 5 (tap 25 to 26) against 120 ps (CI of commit 963b34e, schematic, 10 ps step limit; 122.2 ps at the 20 ps limit before). The row stays unmet and listed after six recorded sizings (design notes 6.1 to 6.3). The nominal steps of steps (rows coarse_step_low and coarse_step_high) are 96.8 to 103.5 ps over the four corners (same run). After the DAC change of T2 the CI run of commit 311188d reads 81.7 and 117.3 ps at slow_cold and 88.6 and 109.3 ps at tt (code 15), both rows met, on a new draw of the samples: the DAC holds fewer devices, and a copy with the first DAC still reads 121.75 ps, while seed 2 on the new DAC gives a smallest step of 79.83 ps (design notes 6.9). The missing margin stands in signoff/pending.
   * - R17
     - Calibration ended at code 60 of 63 at slow_cold. A reference 3 % low, 2 % of diode mismatch or a droop of tens of millivolts leaves the search at 63 with cal_fail high.
     - Serious
     - DAC units of w = 1 um, l = 8 um (bias sigma from about 3 % to 1 %), and a mirror copy of 3.35 times the master, which leaves about 5 % of current spare at both ends with a reference of 36 to 44 uA (design notes 6.4).
     - dac_range at every corner and with 10 samples at tt (rows dac_range_top, dac_range_bottom and their mismatch rows): span at code 63 with 36 uA 2.07 ns (fast) to 3.14 ns (slow_cold), and at code 0 with 44 uA 3.30 ns (fast) to 4.62 ns (slow_cold), met at every corner; 10 samples at tt 2.420 to 2.444 ns and 3.559 to 3.630 ns (sigma 7.9 and 22.3 ps), met (CI, schematic). About 5.7 % of current is spare at slow_cold and 5.2 % at fast, 5.8 and 4.3 sigma of the bias current measured at tt (the sigma was simulated at tt only). Final codes of top 12, 40, 49 and 5 at tt, slow, slow_cold and fast (CI, schematic). mirror_settle stays within 12.8 ns at every crossing (10.1 ns or less, make crossings). The window was sized again for the fastest corner (T2).
   * - R18
     - out_en rose with cal_done whatever the gate input held, so a trigger in flight when out_en rose gave a trig_out rise at cal_done, and a reset in operation could cut a pulse to a runt.
     - Moderate
     - out_gate passes out_en through a latch that is open only while its input is low, so out_en changes only between pulses. Reset in operation is asserted only while trig is low (README rules table).
     - top adds a 5 ns trigger at 162.9 ns (143.7 ns before the search took a seventh cycle a bit, R20), after sel_ref switches, whose pulse is at out_gate when out_en rises; the bench fails unless out_en rises inside that pulse (early_margin_ns). out_en rises 1.80, 0.55, 0.46 and 2.55 ns inside that pulse at tt, slow, slow_cold and fast, and row early_output counts no trig_out rise before the first trigger after calibration at any corner (CI, schematic).
   * - R19
     - CI took 42 to 53 minutes against its aim of 30, before the drawn block's configuration was added.
     - Moderate
     - top, steps and tap_steps use the KLU solver; the fine benches keep the default solver. CI starts no more simulation jobs than the machine has cores, top runs three triggers, steps trims by the span law, tap_steps stops each run at its out edge, the fine benches run each code from a settled operating point, and the DAC fault runs the model's DAC block alone.
     - Run times in section 2. CI took 49 and then 42 minutes on the clean-clone runs of the landing that brought the drawn block, and 78 minutes (577 core-minutes) once the model, the logic benches, the flow and two more faults were added. After the cuts of section 2 the clean-clone CI run of commit 963b34e took 25 minutes and 176 core-minutes on eight cores, with every row, corner, sample and fault of the run before. The aim of 30 minutes is met on this machine.
   * - R20
     - The falling-edge sample of pd_fast fed the search across half a reference cycle, and the path failed setup by 0.57 ns at the slow corner with a 5 % derate. The path from the search state to sel_ref was a half cycle with logic in it too.
     - Serious
     - A second flop on the rising edge holds the sample, and the search waits seven cycles a bit, which keeps four cycles for the bias. sel_ref follows a registered copy of the search state. Calibration takes 51 rising reference edges instead of 45, 160.6 ns instead of 141.4 ns at tt (design notes 8.3).
     - flow (rows flow_setup, flow_hold, flow_violations): CI figures in the results of the README. top cal_time at every corner (row cal_time, limit 200 ns), CI.
   * - R21
     - At the slow corner sel_ref reaches the core 0.84 ns into the high phase of the reference, so the last reference pulse can enter the line cut short, and dac reaches its port 2.57 ns after the reference edge, which leaves the bias about 10.2 ns of its 12.8 ns wait.
     - Moderate
     - None built. The cut pulse leaves the line about 4.5 cycles before out_en rises, so it gives no output; the flow times the sel_ref path over two cycles. mirror_settle needs 9.1 ns at slow and 10.1 ns at the worst crossing, within the 10.2 ns. A latch in the input select, open while the reference is low, is the route (design notes 8.4).
     - flow timing at slow and fast. mirror_settle at slow (make char-mirror) and at the crossings (make crossings). The whole-circuit bench runs the RTL behind 10 ps bridges and does not simulate these gate delays.

   * - T2
     - The locked fast corner was cold (ff, 1.98 V, -40 C), but at a fixed code the line is fastest at ff, 1.98 V, 125 C. There, code 0 with 44 uA gave 3.094 ns with the first DAC, so a part with a high reference calibrates to code 0 with cal_fail high and a span about 3.6 % short, and the median fine step falls to 0.60 ps.
     - Serious
     - Corner fast_hot (ff, 1.98 V, 125 C, low passives) in the locked limits, at which every bench with rows runs. The DAC has a 29-unit reference diode and a 25-unit base leg, so codes 0 to 63 give 0.862 to 3.034 times iref, a ratio of 3.52 against the 3.31 that 5 % of current spare at both ends needs (design notes 1.8). Rows dac_spare_top and dac_spare_bottom judge the spare, and row bias_last_decision the bias at the last decision of a search that falls to the lowest current.
     - CI of commit 311188d at five corners (schematic, fine_line extracted): span at code 63 with 36 uA 2.051 ns (fast) to 3.122 ns (slow_cold), and at code 0 with 44 uA 3.331 ns (fast_hot) to 5.024 ns (slow_cold), met; with 5 % less and more current 3.167 ns at slow_cold and 3.253 ns at fast_hot, met; 10 samples at tt 2.367 to 2.427 ns and 3.693 to 3.945 ns, met. The span law through each end's two runs gives 8.4 % of current spare at slow_cold and 8.7 % at fast_hot. The first DAC fails dac_spare_bottom at fast_hot (3.024 ns, signoff sim on a copy). top at fast_hot: code 5, span 3.174 ns, cal_fail low, 160.6 ns; steps: trim code 4, steps 99.1 to 102.9 ps; model code 4 against trim code 4, delay error 1.86 ps; fine median 0.601 ps and smallest step 0.587 ps (extracted, also in signoff/fine_line.toml); bias_last_decision 0.021 LSB at fast_hot and 0.009 LSB at fast. Power at tt 1.948 mW, code 15. Outside CI (signoff sim): top at fast_hot with 44 uA ends at code 2 with 3.194 ns and cal_fail low, and at slow_cold with 36 uA at code 56 with 3.200 ns; the first probe, code 32, gives 0.72 periods at fast_hot with 44 uA and 1.14 at slow_cold with 36 uA (line_span); make window gives the code of every corner at 36, 40 and 44 uA (design notes 1.8); the model calibrates 1,000 parts at fast_hot to codes 3 to 6 with no cal_fail and a span error of -13.5 to +64.7 ps (make model-mismatch). Run times in section 2, span budget in section 3.
   * - R22
     - The code latch closed only when busy rose, 1.40 ns after trig at slow in the routed logic, and the flow let coarse_code take up to 2 ns to reach coarse. A write 0.2 ns after trig moved the mux while tap 0's pulse was at mux_out. top ran the RTL behind 10 ps bridges, so the old latch closed in time there and its test could not fail (P8); code_change wrote when no tap could give an edge.
     - Serious
     - The latch is open only while trig is low and the line is idle, so the rise of trig closes it. The flow times trig as the latch's clock with its 2 ns high time and no clock trees on trig and tail; the rules table gives the window, 1.5 ns before to 0.2 ns after the rise of trig (design notes 8.6 to 8.11).
     - top's cosim wrapper gives the code register the routed logic's slow delays and writes coarse_code 0 to 31 0.2 ns after the first trigger's rise: rows every_trigger, code_held and code_write met at tt (signoff sim, schematic). The fault busy_only_latch gives code_write 1 and every_trigger 1 (top at tt on a copy, 2026-12-22), and is run by CI. The logic bench writes at both edges of the window with busy as late as the routed logic gives it (0 failures; 45 with the fault). code_change: the steps bench writes 0 to 31 0.2 ns after a trigger's rise with the register in the loop: 0 extra edges and 0 wrong codes at every corner (rows code_change and code_change_held, CI of d97e024); with the fault, code_change reads 1 at tt (signoff sim on a copy of e128a9b). Flow: setup 1.436 ns at slow and 0.476 ns at fast, hold -0.134 and -0.031 ns (rows code_setup and code_hold).
   * - R23
     - 117 DAC units of w = 1, l = 8 um hold about 6 pF on the iref node, and nothing made reset wait for the bias: a reset released with iref from one power-on reset ran the first decisions with no bias.
     - Serious
     - Bench power_up from every node at 0 V; the reset rule holds reset low 250 ns after vdd and iref are both good. A start-up charge path was tried and not kept: it cut the late-iref time from 166 to 146 ns at tt only, since the node then settles at its own time constant of about 21 ns (design notes 1.9).
     - power_up at every corner: with iref from the start of a 1 us ramp the bias is within 1/4 LSB 0 to 3.1 ns after vdd is good (row bias_ready, limit 100 ns); with iref switched on when vdd is good, 141 to 199 ns (row bias_ready_late_iref, limit 250 ns, the rule). Outside CI, top from vdd and iref at zero with reset released 252.4 ns after vdd is good ends at code 19 with 3.2004 ns at tt and at 56 with 3.1995 ns at slow_cold, cal_fail low; released 22 ns after, the tt run ends at code 48 with 2.572 ns and cal_fail low.
   * - R24
     - At fast the search was taken to end one code from its settled answer because the bias still moved at the last decision (design notes 7.4 of the time).
     - Moderate
     - None needed in the circuit. On the search's own trials with the line running the bias lies 0.017 LSB (fast_hot, trials 32, 16, 8, 4, 6, 5) and 0.0055 LSB (fast, 32, 16, 8, 12, 10, 9) off its settled value at the last decision. The core settled at codes 4, 5 and 6 at fast_hot reads the line slow, slow and fast, so 5 is the settled answer, as top gives. The remaining differences come from the 10 ps step limit of the whole-circuit run, which moves spans by 2 to 8 ps (design notes 1.10).
     - Rows bias_last_decision, bias_search_fast and bias_search_fast_hot (mirror_search, limit 1/4 LSB). Outside CI, top with a 2 ps step ends at the settled code at slow (39), fast (8) and fast_hot (5). CI's top, at 10 ps, ends at 40 at slow; this stays listed in signoff/pending.
   * - R25
     - model_code compared the model's search with the trim code (span nearest 3.2 ns), while the search keeps the largest code that the detector reads slow.
     - Moderate
     - The model bench runs the core with the reference through the line from the settled operating point of each code near the trim code and reads pd_fast at edges 2 to 6; row model_code compares the model with that detector code. The same runs showed that a running line's span exceeds a first pulse's by 1.7 ps (slow_cold) to 35.8 ps (fast_hot); the model takes this offset, t_run, from the trim code's run (design notes 7.4 and 7.5).
     - model_code at every corner (model bench, ``make model-params`` of 2026-12-22): model codes 15, 40, 49, 9 and 5 against detector codes 15, 40, 48, 9 and 5 at tt, slow, slow_cold, fast and fast_hot. The logic bench gives 0 failures at the five new parameter sets.
   * - R26
     - The tunable pfet of fine_unit has the minimum n-well enclosure (0.18 um) and its drain reaches out through 5.6 um of li (424 ohm), which a capacitance-only extraction does not show; fast_hot's median fine step lies 0.10 ps above the 0.5 ps floor.
     - Moderate
     - Not mended: widen the enclosure and strap the drain in metal 1 when fine_line is drawn again (design notes 5.7).
     - fine_median on the extracted section at every corner (CI).
   * - R27
     - The pd_fast input delay in the constraints (0.10 to 0.35 ns) lay below the model's; the sel_ref multicycle comment claimed a full period where 6.4 ns is allowed; starve_dac's comment said weak inversion; the power figure left out the logic in operation.
     - Minor
     - pd_fast input delay 0.31 to 0.68 ns from the model parameter files; comment corrected to two periods; starve_dac's units run in strong inversion, 0.26 to 0.43 V of overdrive at 40 uA; the flow reports the logic power in operation.
     - Flow bench: pd_fast setup slack 0.98 ns at slow; logic power 32.8 uW in operation (clock gated, codes written every trigger at 100 MHz) and 503 uW during calibration, typical corner.
   * - R27b
     - The power total "row plus 0.033 mW" holds only with the coarse code held; the calibration tables' iref is the bench's set value, about 1 uA below the pin current.
     - Minor
     - Both conditions stated where the tables are.
     - Text only.

2 Run times
===========

The following table gives the cost of each bench. The first two columns
give the core time (user and system time) of one run at tt before and after
the cuts, each measured by ``/usr/bin/time signoff sim`` on this machine of
eight cores with up to five other simulation jobs beside it. The last two
give the core-minutes of the whole CI run: before, from the wall times of the
clean-clone run of commit 3fb4f0c, which started ten simulation jobs on
eight cores; after, from the run times of the clean-clone run of commit
963b34e, which started one simulation job a core, each a single thread.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 12 10 10 34

   * - Bench
     - Runs in CI
     - Core time at tt, before
     - Core time at tt, after
     - CI core-min, before
     - CI core-min, after
     - Cut
   * - top
     - 4
     - 674 s
     - 493 s
     - about 110
     - 38.5
     - Reset released two periods earlier, three triggers after calibration in place of ten, static fine bits through a source resistance (design notes 4.5).
   * - steps
     - 4
     - 740 s
     - 713 s
     - about 120
     - 53.7
     - Trim search by the span law, four or five runs in place of six or seven (notes 4.6). The path run, about 600 s, is set by its edges, not by the step limit (notes 4.7).
   * - tap_steps
     - 20 samples
     - 140 s a sample
     - 87 s a sample
     - about 120
     - 38.9
     - Each run stops at its out edge; a 10 ps limit in place of 20 ps rejects fewer steps and is more accurate (notes 6.8).
   * - fine
     - 4, and 3 in fine_line.toml
     - 181 s
     - 133 s
     - about 91
     - 11.2 and 7.9
     - One short run a code from a settled operating point in place of 34 windows of 110 ns (notes 5.5, 5.6).
   * - fine_mc
     - 30 samples
     - 410 s for 30
     - 259 s for 30
     - about 30
     - 4.6
     - Two short runs a sample from a settled operating point in place of a 300 ns settling time.
   * - model
     - 4
     - 178 s
     - 143 s
     - about 33
     - 13.4
     - The faster trim search of steps.
   * - Faults
     - 3
     - 
     - 
     - about 16
     - 0.5
     - dac_leg_weight fails model_dac_dnl on bench model_dac, the model's DAC block alone (about 5 s a corner), in place of four more runs of the model bench.
   * - dac_range
     - 14
     - 19 s
     - 19 s
     - about 10
     - 3.6
     - None.
   * - flow, logic, reset
     - 1 each
     - 153 s, 7 s
     - 153 s, 7 s
     - about 9
     - about 3
     - None; the flow takes two cores.
   * - Tests, RTL, layout
     - 1
     - 
     - 
     - about 1
     - about 1
     - None.
   * - CI, whole
     - 
     - 
     - 
     - 577 (78 min)
     - 176.0 (25 min)
     - Configurations one after the other, each with one simulation job a core.

The whole run took 25 minutes on eight cores (1,250 s of sign-off of the
whole circuit, 27 s of its faults, 3 minutes for the drawn fine section) and
176.0 core-minutes, of which about 166 were the benches of the whole
circuit. Each bench ran 17 to 35 % longer in CI, with seven other jobs
beside it, than in the measurements at tt; the cause was not analysed. Most
of the saving against the run
before comes from the job count: in that run ten simulation jobs shared eight
cores, and a run of top took 23 to 32 minutes against 11 minutes alone. A
run on two cores was not made; at 176 core-minutes it needs about 90 minutes
of wall time, and its longest single run (steps at fast, 15 minutes) fits
within that.

Every figure of the run lies within its checked accuracy of the run before.
The final codes, trim codes and counts are unchanged, the spans of top agree
within 0.3 ps and the figures of steps within 0.05 ps (cal_time and
early_margin within 4.5 ps at slow_cold, design notes 4.5), and power reads
1.942 against 1.941 mW. The tap_steps figures moved by up to 0.5 ps with the tighter step
limit, toward a 5 ps run (tap_step_high 121.75 against 122.22 ps, 121.85 ps
at 5 ps). The fine median and smallest step moved by at most 0.025 ps,
within the bench's step-to-step simulator scatter, and the median at tt by
0.0001 ps. fine_sigma reads 0.0550 against 0.0535 ps; single samples carry
about 0.04 ps of simulator error in either form of the bench (notes 5.6).

The fifth corner, fast_hot, adds one run of every bench with rows (T2). The
following table gives the wall time of each run at fast_hot beside the
same run at tt, from the clean-clone CI run of commit 311188d, which
started one simulation job a core on eight cores, each a single thread.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Bench
     - fast_hot
     - tt
     - Note
   * - top
     - 499 s
     - 532 s
     -
   * - steps
     - 677 s
     - 647 s
     - The longest run of CI is steps at fast, 774 s.
   * - model
     - 126 s
     - 146 s
     -
   * - fine, signoff/alchron.toml
     - 134 s
     - 122 s
     -
   * - fine, signoff/fine_line.toml
     - 120 s
     - 132 s
     - fine_median now runs at four corners there.
   * - dac_range
     - 24 s
     - 25 s
     - Four runs a corner, with the two spare runs.
   * - mirror_search
     - 50 s
     -
     - New; runs at fast (74 s) and fast_hot only.
   * - model_dac
     - 2 s
     - 2 s
     -

The whole run took 24 minutes and 169.8 core-minutes on eight cores (21
minutes for signoff/alchron.toml with its faults in 73 s, 2 minutes for
signoff/fine_line.toml), against 18 to 25 minutes and 121 to 176
core-minutes for four corners. The runs at fast_hot come to about 28
core-minutes. A second clean-clone run, of commit 21ec5be, gave the same
values.csv in 21 minutes and 150.1 core-minutes. A run on two cores was
not made; at 170 core-minutes it needs about 85 minutes of wall time,
within the 120 minutes that CI allows.

The repairs of R22 to R25 add a fourth trigger to top, the code run of
steps, the settled-detector runs of the model bench (192 to 272 s a corner
in CI, against 126 to 146 s before), two runs of power_up a corner, two
runs of mirror_search and the code latch fault, whose one top run at tt
takes most of the faults' 474 s. The clean-clone CI run of commit d0c03fb
took 32 minutes and 185.2 core-minutes on eight cores (20 minutes of
sign-off of the whole circuit, 8 minutes of its faults on one core, 3
minutes for the drawn fine section). Its steps code run had loaded no
logic (design notes 8.12); with the logic loaded, the clean-clone run of
commit d97e024 took 34 minutes and 202.9 core-minutes, with the same values
and the new row code_change_held. On two cores it would need about 105
minutes of wall time, within the 120 minutes that CI allows; that run was
not made.

3 Span error budget
===================

The search leaves a one-sided error of up to one span step, which the DAC DNL
widens, and the detector offset and the branch mismatch shift the span
directly. The following table composes the worst case from measured figures at
each corner's final code in CI (schematic), and at the lowest code of the
window, code 2 at fast_hot with 44 uA. The span step comes from the line_span
runs of ``make window`` that bracket each crossing: half the span change
from code 14 to 16, 39 to 41, 47 to 49 and 8 to 10, and the change from 4 to
5 and from 2 to 3. The
DNL (mean 0.076 LSB, sigma 0.051 LSB), the detector offset (sigma 2.43 ps,
mean -1.79 ps) and the branch mismatch (launch offset sigma 4.99 ps, mean
-3.14 ps) come from 10 samples at tt (``make mismatch``, first DAC) and are
applied unchanged at the other corners. The worst case is (1 + DNL mean + 3
sigma) steps, plus the magnitude of the summed means, plus the detector and
branch 3 sigma added in quadrature (16.7 ps).

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 12 11 12 13

   * - Term, ps
     - tt (15)
     - slow (40)
     - slow_cold (48)
     - fast (8)
     - fast_hot (5)
     - fast_hot, 44 uA (2)
   * - Span step at the final code (line_span)
     - 37.6
     - 9.9
     - 13.6
     - 53.1
     - 53.9
     - 57.0
   * - Search quantisation with DNL, 1.229 steps
     - 46.2
     - 12.2
     - 16.7
     - 65.3
     - 66.2
     - 70.1
   * - Summed means of detector and branch
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 4.9
   * - Detector and branch, 3 sigma in quadrature
     - 16.7
     - 16.7
     - 16.7
     - 16.7
     - 16.7
     - 16.7
   * - Worst case, against 96 ps
     - 67.8
     - 33.8
     - 38.3
     - 86.9
     - 87.8
     - 91.7
   * - Span error of top
     - -9.3
     - -1.8
     - +0.5
     - +20.1
     - -25.7
     - -5.6

The spans of top come from the CI run of commit 311188d, and at fast_hot
with 44 uA from a signoff sim run of top with that reference. The larger LSB
of the DAC of T2 raises the step at the lowest code by about 10 %; the worst
case there stays 4.3 ps inside the 96 ps of the span row.

The plan's formula for one step, span / (32 + code), gives 72.7 ps at tt and
86.5 ps at fast and a worst case above 96 ps there. It assumes a fully starved
span; about 58 % of the cell delay is unstarved, so the measured step is 1.9 to
4.9 times smaller. The branch mismatch alone exceeds its plan budget (3 sigma
15.0 ps against 10 ps) and is listed in signoff/pending.

4 Crossings and block mismatch
==============================

``make crossings`` runs every block bench at the crossings of
``char/characterise.toml``, and ``make mismatch`` the detector, front end,
mirror and DAC benches with 10 samples at tt. Their generated summaries are
``doc/runs/crossings.txt`` and ``doc/runs/mismatch.txt``. Every block holds
its row or plan budget at every crossing except fbb_recovery, whose error 100
ns after a 0 to 32 fine code jump is 0.195 steps at tt with high passives and
0.151 steps at ss, 125 C with low passives, against 0.1 step (extracted fine
section); it is listed in signoff/pending. The calibrating code at ff, -40 C
with high passives is 2.8 (cell_current), the lowest of all crossings. Under
mismatch the DAC's worst carry DNL is 0.19 LSB (mean plus 3 sigma 0.229 LSB,
against 0.25) and the mirror gain sigma is 1.1 %.
