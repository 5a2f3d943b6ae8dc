# Alchron

Alchron is a self-calibrating programmable delay line on SKY130 for the
per-antenna transmit trigger of a UWB impulse-radar beamformer. It delays the
rising edge of a trigger by a programmed amount: a chain of 32 current-starved
coarse cells gives steps of 100 ps, and a fine section of 32 back-gate-tuned
units gives steps of about a picosecond. At reset release a
successive-approximation search sets the starve current so that the 32 coarse
cells span one period of the 312.5 MHz reference (3.2 ns), with no trim per
part or per temperature. It runs from 1.62 to 1.98 V and from -40 to 125 C.

Every analog block is a hand-written SPICE subcircuit on sky130 devices in
`cells/`, and the logic (search, clock gate, code register and fine decoder)
is synthesisable SystemVerilog in `rtl/`. A real-number model of the analog
core in `model/` takes its parameters from block simulations at each corner.
The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
 ref_clk ─► ref_buffer ─┬─► select (dummy) ─► launch copy ─► cell 0 copy ─► tap buffer ─┐ clk_b
                        │                                                               ▼
 trig ──────────────► input_select ─► launch_delay ─► cell 0 ─ t0 ─► cells 1..32 ─ t32 ─► tap buffer ─┬─► phase_detector ─► pd_fast
                                                               │ tap buffers on t0..t31              └─► tail_buffer ─► tail
                                                               ▼
                               coarse[4:0] ─► coarse_mux ─► fine_line ─► out_gate ─► out_buffer ─► trig_out
                                                               ▲             ▲
                                              fine[31:0] ──────┘ vfbb from fbb_ref, out_en
 iref ─► starve_dac ─► starve_mirror ─► vbn ─► coarse cells
           ▲ dac[5:0]

 alchron_logic (SystemVerilog)
   alchron_cal     rst_n, pd_fast (gated reference) ─► dac[5:0], sel_ref, pd_en, out_en, cal_done, cal_fail
   clock gate      ref_clk, rst_n, cal_done         ─► search clock, stopped after cal_done
   code register   coarse_code, trig, tail          ─► coarse[4:0]
   fine decoder    fine_code (0 to 32)              ─► fine[31:0]
```

The detector clock branch holds a copy of the select, the launch delay, cell 0
and its tap buffer, so the search sets t0 to t32 alone against the period. A
copy of the tail buffer loads the clock branch as the tail buffer loads t32.

## 2 Operation

After reset release the search takes 51 rising reference edges (160.6 ns
at tt) and raises cal_done; cal_fail rises with it if the search ended at code 0
or 63. The clock gate then stops the logic clock, so only the reference
buffer runs at 312.5 MHz. The user writes coarse_code[4:0] to select tap k
and fine_code[5:0] (binary, 0 to 32) to bias the first n fine units, and
each rising edge of trig leaves trig_out after a fixed delay plus k coarse
steps minus n fine steps. trig_out stays low until out_en, which rises with
cal_done, six cycles after the line has been switched from the reference to
trig. The output gate latches out_en while its input is high, so out_en
takes effect only between pulses: a trigger in flight when out_en rises
gives no output, and a reset in operation does not cut a pulse short.

The coarse code reaches the mux through a latch that is open only while
trig is low and the line is idle. The rise of trig closes it, and the busy
flag keeps it closed until the falling edge of tail, when the pulse has
left the last tap, so a code written during a pulse takes effect from the
next trigger. A code must not change from 1.5 ns before to 0.2 ns after the
rise of trig, the window that the flow gives the latch. The fine code moves charge into the forward-bias reference and
must change well before a trigger. The rules are given in the following
table.

| Rule | Value |
|---|---|
| Trigger rate | 100 MHz or less |
| trig high time | 2 ns (the width simulated); busy closes the latch 1.40 ns after the rise at slow |
| trig at the end of calibration | low |
| Reset after power-up | low for 250 ns or more after vdd and iref are both at their values: the bias takes up to 199 ns to settle once iref arrives (power_up bench) |
| Reset in operation | asserted only while trig is low; a pulse already at the output gate completes |
| Coarse code written before trig | 1.5 ns or more before the rise of trig: that trigger leaves at the new code |
| Coarse code written after trig | 0.2 ns or more after the rise of trig: that trigger leaves at the code held, the next at the new one; coarse_code holds the new code until then |
| Coarse code near trig | no change from 1.5 ns before to 0.2 ns after the rise of trig |
| Fine code change | 100 ns or more before the next trig rise |

## 3 Integration

The delay line has the pins of the following table. The datasheet gives
the internal pins between the analog core and the logic (section 2) and
the integration facts (section 4.3).

| Pin | Direction | Description |
|---|---|---|
| ref_clk | in | 312.5 MHz reference, 50 % duty cycle |
| rst_n | in | Reset, active low, asynchronous; its release starts the calibration |
| trig | in | Trigger; its rising edge is delayed |
| coarse_code[4:0] | in | Coarse code 0 to 31 |
| fine_code[5:0] | in | Fine code, binary 0 to 32 |
| iref | in | Bias reference current, 36 to 44 uA into the pin from an external source |
| trig_out | out | Delayed trigger, drives the pulse generator input (30 fF) |
| cal_done | out | Calibration finished; trig_out enabled |
| cal_fail | out | Calibration ended at DAC code 0 or 63 |
| dac[5:0] | out | DAC code found by the search |
| vdd, vss | supply | 1.62 to 1.98 V and ground, for the whole core |

iref must come from a current source outside the block, anywhere from 36
to 44 uA; the search absorbs the value. The delay path runs from vdd with
no regulator, so the supply is the integrator's to keep quiet: at the top
code 1 mV moves the delay by 1.8 ps (fast_hot) to 11.2 ps (slow_cold), and
the span needs a new calibration, by a reset pulse, after 15 mV or 15 K of
drift (datasheet section 6.4).

Only the coarse and fine steps are calibrated. The fixed delay, at coarse
and fine code 0, is given in the following table (steps bench, CI run of
2026-12-21, commit 311188d, schematic with fine_line extracted).

| Corner | tt | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| Fixed delay (ns) | 2.946 | 4.262 | 4.359 | 2.156 | 2.310 |

Only the fine section, fine_line, is drawn. The coarse line, mux, bias,
detector, front end and output gate are schematics with estimated junction
areas and wire loads, and the coarse line is the next block to be drawn.
The areas known today are given in the following table; the device areas
are estimates (W x (L + 0.58 um) over every transistor of `cells/`, plus
resistor and capacitor bodies, no wiring).

| Part | Area | Source |
|---|---|---|
| Logic, standard cells | 1,533 um2 | flow, after synthesis |
| Logic, floorplan of the flow | 8,100 um2 (90 x 90 um) | `flow/config.mk`, density 0.5 |
| fine_line, drawn | 7,850 um2 | `layout/fine_line.py` |
| Analog core, devices | 5,803 um2, estimate (3,747 transistors, 2,007 MIM, 49 resistors) | `cells/` |
| Analog core, drawn | about 0.02 mm2, estimate at fine_line's ratio of 3.6 to its devices | |

## 4 Results

The following table gives the specification's rows and the project's own rows
with the figures of the clean-clone CI run of 2026-12-22, commit d97e024
(`signoff run signoff/alchron.toml` at tt, slow, slow_cold, fast and
fast_hot). The fine section is drawn, and the benches that simulate it use
its extracted netlist (C only) with the rest of the circuit on the schematic
(the kit's models with estimated junction areas and wire loads). A range
gives the least and greatest of the corners that the row judges, the worst
corner is named, and the fast_hot column gives the figure at the fastest
corner. The drawn fine section passes its own configuration,
`signoff/fine_line.toml` (DRC, LVS and fine_median at tt, slow_cold, fast
and fast_hot), with SIGNOFF PASS. The datasheet gives every figure at every
corner.

| Row | Limit | Result | fast_hot | Netlist | Worst corner | Status |
|---|---|---|---|---|---|---|
| Calibrated span, tt (function_typical) | 3.104 to 3.296 ns | 3.191 ns, code 15 | | schematic, fine_line extracted | tt | met |
| Calibrated span, every corner (span) | 3.104 to 3.296 ns | 3.174 to 3.220 ns | 3.174 ns, code 5 | schematic, fine_line extracted | fast_hot | met |
| Calibration time (cal_time) | at most 200 ns | 160.6 ns | 160.6 ns | schematic, fine_line extracted | all alike | met |
| Smallest coarse step (coarse_step_low) | at least 80 ps | 97.5 ps | 99.1 ps | schematic, fine_line extracted | fast | met |
| Largest coarse step (coarse_step_high) | at most 120 ps | 103.4 ps | 102.9 ps | schematic, fine_line extracted | fast | met |
| Power at 100 MHz, tt (power) | at most 2 mW | 1.95 mW at tt with the coarse code held; a new coarse code on every trigger takes the total over 2 mW at tt (fails); 1.80 to 2.70 mW over the corners, not judged (analog core; the logic draws 0.50 mW during calibration and 0.033 mW in operation, flow at tt) | 2.70 mW, not judged | schematic, fine_line extracted | tt judged, fast_hot worst | met at tt |
| Median fine step (fine_median) | 0.5 to 4 ps | 0.60 to 2.98 ps | 0.60 ps | fine_line extracted | fast_hot | met |
| Smallest fine step (fine_monotonic) | at least 0.01 ps | 0.59 ps | 0.59 ps | fine_line extracted | fast_hot | met |
| Fine step sigma, 30 samples (fine_sigma) | at most 0.5 ps | 0.055 ps | | fine_line extracted | tt | met |
| Model against the settled transistor detector, DAC code (model_code) | at most 1 | 0 to 1 | 0 | model against schematic, fine_line extracted | slow_cold | met |
| Model against transistors, delay at the top code (model_delay) | at most 10 ps | 0.77 to 3.85 ps | 1.86 ps | model against schematic, fine_line extracted | slow_cold | met |
| Self-checking logic bench around the model (logic_bench) | 0 failures | 0 of 57 cases at each of five model corners | 0 | RTL with the model | | met |
| Reset test in Icarus (logic_reset) | 0 unknown outputs | 0 | | RTL | | met |
| Flow routing and antenna violations (flow_violations) | 0 | 0 | | routed layout | | met |
| Worst setup slack, slow and fast, 5 % derate (flow_setup) | at least 0 ns | 0.097 ns | | routed layout, Liberty | slow | met |
| Worst hold slack, slow and fast, 5 % derate (flow_hold) | at least 0 ns | 0.119 ns | | routed layout, Liberty | fast | met |
| coarse_code to coarse through the open latch, the setup rule (code_setup) | at most 1.5 ns | 1.436 ns | | routed layout, Liberty | slow | met |
| Hold of coarse_code after the rise of trig, the hold rule (code_hold) | at most 0.2 ns | -0.031 ns | | routed layout, Liberty | fast | met |
| Fine range over largest coarse step (fine_cover, stretch) | at least 1 | 0.24 to 0.93 | 0.24 | schematic, fine_line extracted | fast_hot | unmet, pending |
| Delay moved by a 50 mV supply step (supply_step, stretch) | at most 15 ps | 91 to 559 ps | 91 ps | schematic, fine_line extracted | slow_cold | unmet, pending |
| trig_out rises before the first trigger after calibration (early_output) | 0 | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Triggers without exactly one output (every_trigger) | 0 | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Calibration at code 0 or 63 (cal_flag) | 0 | 0, codes 5 to 48 | 0 | schematic, fine_line extracted | all alike | met |
| Fine code 32 on the path at tap 31 (fine_on_path) | at least 0.32 ps | 24.5 to 94.8 ps | 24.5 ps | schematic, fine_line extracted | fast_hot | met |
| Extra outputs, coarse_code 0 to 31 written 0.2 ns after a trigger's rise and the tap sweep (code_change) | 0 | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Triggers of that run leaving at another code than held (code_change_held) | 0 | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Triggers leaving at another code than held, 31 written 0.2 ns after the first (code_held) | 0 | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Outputs of the trigger inside whose pulse the code is written, other than one, tt (code_write) | 0 | 0 | | schematic, fine_line extracted | tt | met |
| Bias at the last decision, 44 uA, fast and fast_hot (bias_last_decision) | at most 0.25 LSB | 0.009 to 0.021 LSB | 0.021 LSB | schematic | fast_hot | met |
| The same on top's own trials at 40 uA (bias_search_fast, bias_search_fast_hot) | at most 0.25 LSB | 0.0055 LSB (fast) and 0.017 LSB (fast_hot) | 0.017 LSB | schematic | fast_hot | met |
| Bias ready after a 1 us vdd ramp with iref from its start (bias_ready) | at most 100 ns | 0 to 3.1 ns | 0 ns | schematic | slow_cold | met |
| Bias ready after iref switched on with vdd good, the reset rule (bias_ready_late_iref) | at most 250 ns | 141 to 199 ns | 180 ns | schematic | slow | met |
| Smallest step under mismatch, tt and slow_cold (tap_step_low) | at least 80 ps | 81.7 ps (tt 88.6 ps) | | schematic, 10 samples | slow_cold | met, no margin (pending) |
| Largest step under mismatch, tt and slow_cold (tap_step_high) | at most 120 ps | 117.3 ps (tt 109.3 ps) | | schematic, 10 samples | slow_cold | met, no margin (pending) |
| Span at code 63 with 36 uA (dac_range_top) | below 3.2 ns | 2.05 to 3.12 ns | 2.11 ns | schematic | slow_cold | met |
| Span at code 0 with 44 uA (dac_range_bottom) | above 3.2 ns | 3.33 to 5.02 ns | 3.33 ns | schematic | fast_hot | met |
| Span at code 63 with 34.2 uA, 5 % spare (dac_spare_top) | below 3.2 ns | 2.10 to 3.17 ns | 2.15 ns | schematic | slow_cold | met |
| Span at code 0 with 46.2 uA, 5 % spare (dac_spare_bottom) | above 3.2 ns | 3.25 to 4.89 ns | 3.25 ns | schematic | fast_hot | met |
| The same as dac_range, 10 samples at tt (two mismatch rows) | below and above 3.2 ns | 2.367 to 2.427 and 3.693 to 3.945 ns | | schematic | tt | met |
| DAC DNL over every code (model_dac_dnl) | at most 0.25 LSB | 0.0010 to 0.0027 LSB | 0.0010 LSB | schematic (bench model_dac, the model's DAC block) | slow_cold | met |

Every binding row is met; what is not met (the two stretch rows, the
tap-step margin, two crossings of fbb_recovery, the detector branch budget,
the drawn coarse line and one review finding, the last code of CI's top at slow) stands in `signoff/pending`
with its figure. The supply_step figure means that the delay is only as
accurate as the supply is quiet: a 50 mV step moves it by 91 to 559 ps, so
15 ps needs the supply within 1.3 mV at slow_cold and 8.2 mV at fast_hot
(datasheet section 6.4).

The final DAC codes of top are 15, 40, 48, 8 and 5 at tt, slow, slow_cold,
fast and fast_hot, and those of the model 15, 40, 49, 9 and 5, against the
settled transistor detector's 15, 40, 48, 9 and 5 (model bench). The logic,
reset and flow rows come from benches that no corner bears on. Four planted
faults, a mirror diode finger (dac_range_bottom), a DAC leg of the wrong
weight (model_dac_dnl), the line-busy flag cleared on the wrong edge of
tail (logic_bench) and the code latch opened by busy alone (code_write),
fail their rows in the same run, and the layout fault of the fine section
(the vfbb strap cut short before the last unit) fails LVS in
`signoff/fine_line.toml`. The whole check took 34 minutes and 202.9
core-minutes on this machine of eight cores, and both configurations ended
with SIGNOFF PASS. The run before it, of commit d0c03fb, gave the same
values in 32 minutes and 185.2 core-minutes, but its steps code run had
loaded no logic (design notes 8.12); row code_change_held now judges that
run. The two tap-step rows are met
on the fixed draw of CI, but another draw of the same design misses
tap_step_low by 0.17 ps (signoff/pending, design notes 6.9).

The DAC sets the starve current to (25 + code) / 29 of iref. The code at
which the span crosses 3.2 ns at each corner and reference, and the current
spare at the two ends of the window, are given in the following table
(`make window`, schematic). The search keeps the largest whole code at or
above the crossing, within one code. The reference currents are the set
value of the bench source, whose 1 MOhm source resistance from vdd adds
about 1 uA into the pin; the codes and spares are for that current.

| Corner | 36 uA | 40 uA | 44 uA | Spare at code 63, 36 uA | Spare at code 0, 44 uA |
|---|---|---|---|---|---|
| tt | 19.21 | 14.92 | 11.39 | 50 % | 51 % |
| slow | 46.79 | 39.80 | 34.06 | 19 % | 148 % |
| slow_cold | 55.89 | 47.99 | 41.50 | 8.4 % | 184 % |
| fast | 12.23 | 8.63 | 5.67 | 56 % | 24 % |
| fast_hot | 7.86 | 4.70 | 2.09 | 62 % | 8.7 % |

## 5 Quick start

The project needs the tools of the following table, with the versions used
here. `signoff` is a tool that the project uses and does not contain; its
last line is the verdict, and only SIGNOFF PASS is signed off (section 6).

| Tool | Use | Found by |
|---|---|---|
| SKY130 kit, sky130A | models, DRC and LVS rules, standard cells | `$PDK_ROOT/sky130A`; make stops with the kit's name if it is missing |
| ngspice 45 with KLU and XSPICE d_cosim | every bench; d_cosim runs the logic inside the whole circuit | PATH |
| Icarus Verilog 13 | RTL under d_cosim, logic and reset benches | PATH |
| Magic 8.3, netgen, KLayout | extraction, LVS and DRC of fine_line (run by signoff) | PATH |
| signoff | the sign-off command: runs the benches and judges every row | PATH |
| OpenROAD, Yosys, OpenROAD flow scripts | flow bench of the logic | PATH, `$FLOW_HOME` (platform sky130hd) |
| Python 3.11 with `requirements.txt` | bench measurements and their tests | `python3` |
| Python with the klayout module | layout script of fine_line | `$PYTHON_EXE` (default `python3`) |

Three commands do all the set-up on a fresh machine of this kind (they
install the Python packages of `requirements.txt`, compile the RTL and draw
the fine section, which `make calibrate` draws first if it is missing):

    make layout       # build/gds/fine_line.gds and doc/fine_line_layout.png, with $PYTHON_EXE
    make calibrate    # whole-circuit calibration at tt: prints span, final code, calibration time
    make test         # unit tests of the bench measurements

`make layout` needs a Python with the klayout module (`$PYTHON_EXE`, by
default `python3`). `make calibrate` runs the whole circuit (every block as
transistors and the whole logic under ngspice's d_cosim with Icarus) for
203 ns. It takes about 8 minutes on one idle core with the KLU solver and
20 to 35 minutes on a busy machine, and prints nothing until it ends.
ngspice's log, `build/calibrate/spec/top/tt/run.log`, holds the operating
point within a minute and the rest when the run ends. `make help` lists
every target.

## 6 Sign-off

The project needs the `signoff` command, which judges every row of the
specification at the five corners of the locked limits: tt, slow and
slow_cold (ss at 1.62 V, 125 and -40 C), fast and fast_hot (ff at 1.98 V,
-40 and 125 C). At a fixed code the line is slowest at slow_cold and
fastest at fast_hot, so those two set the ends of the DAC window. Only a
last line of SIGNOFF PASS is signed off. `make signoff` runs it on the whole circuit,
and `.ci/run` runs the whole check on a clean clone: both configurations,
`signoff/alchron.toml` (kind models, every row) and `signoff/fine_line.toml`
(kind analog, the drawn fine section), one after the other, each with
as many simulation jobs as the machine has cores. It prints the run's
minutes and core-minutes (user and system time of every process) last.
Items not met stand in `signoff/pending`, each with its reason and figure,
and `make pending` prints them.

The logic's benches need Icarus Verilog, and its flow bench needs OpenROAD,
Yosys and the OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd), all
of which `.ci/run` checks for. `make logic-bench`, `make reset-test` and
`make flow` run them alone.

## 7 Repository

The project is laid out as shown in the following table.

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `alchron_core.spice` is the whole analog circuit |
| `rtl/` | Logic: search, clock gate, code register and fine decoder |
| `model/` | Real-number model of the analog core, and its calibration bench |
| `flow/` | Configuration, constraints and reports of the OpenROAD flow of the logic |
| `layout/` | klayout.db script of the drawn fine section |
| `benches/` | ngspice decks, the d_cosim wrapper of the logic in `benches/cosim/`, and the logic and reset benches in `benches/logic/` |
| `measure/` | Bench measurements in Python, one module a bench |
| `tests/` | Unit tests of the measurements, planted faults in `tests/faults/`, and the model's parameter files in `tests/cases/` |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `char/` | Crossing corners and mismatch benches outside CI, their summary script, and the datasheet's table and plot scripts |
| `doc/` | Datasheet, design review, design notes, plots, and generated run summaries in `doc/runs/` |

Block benches that CI does not run are make targets (`make char` runs all of
them); each appends what it printed to `build/char/BENCH.txt`.

| Target | Bench | Corners |
|---|---|---|
| `char-line` | Span of the coarse line at one DAC code | tt, slow, slow_cold, fast, fast_hot |
| `char-cell` | One cell's delay against starve current | tt |
| `char-mirror` | Bias settling after 16-LSB DAC steps | tt, slow, slow_cold |
| `char-dnl` | DAC current and DNL at every code | tt, slow_cold, fast, fast_hot |
| `char-pd` | Detector aperture and resolution, 1 ps sweep | tt, slow, slow_cold, fast, fast_hot |
| `char-front` | Reference buffer skew and launch branch offset | tt, slow_cold, fast, fast_hot |
| `char-mux` | Tap-to-output skew of the 32:1 mux | tt, slow, slow_cold, fast, fast_hot |
| `char-fbb` | Fine delay after a fine code jump | slow |

Three more targets run the block benches at the crossings, under mismatch
and over the DAC window. Each records every run, failures too, in `build/`
and writes a generated summary in `doc/runs/`; the target exits non-zero if a
run failed or missed its limit.

| Target | Benches | Corners |
|---|---|---|
| `window` | line_span at the codes that bracket 3.2 ns with 36, 40 and 44 uA, and dac_range: the code each corner needs and the current spare at both ends of the DAC range | the five sign-off corners |
| `crossings` | Every block bench, and fine_mc without mismatch | ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, ff with high passives, ss with low passives, tt with low and with high passives (`char/characterise.toml`) |
| `mismatch` | pd_offset, front_skew, mirror_gain, dac_dnl, 10 samples each | tt |

The model carries the records that are too long for transistors. Its
targets record every run, failures too, and write generated files.

| Target | Content | Output |
|---|---|---|
| `model-params` | The model bench at the five sign-off corners | `tests/cases/model_CORNER.params`, read by the logic bench |
| `model-codes` | Every coarse and fine code (32 x 33) at each corner, INL and DNL of the total delay | `doc/runs/model_codes.txt` |
| `model-mismatch` | Calibration of 1,000 parts at tt, slow_cold and fast_hot | `doc/runs/model_mismatch.txt` |
| `plots` | Delay against coarse code (steps, five corners), against fine code (fine, tt) and the calibration sequence (top, tt) | `doc/*.png` |
| `datasheet-table` | The datasheet's results table from a sign-off run's `values.csv` | `doc/datasheet_results.rst` |
