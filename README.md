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
   alchron_cal     pd_fast on the gated reference   ─► dac[5:0], sel_ref, pd_en, out_en, cal_done, cal_fail
   clock gate      ref_clk, stopped after cal_done  ─► search clock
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

The coarse code reaches the mux through a register that follows
coarse_code only while the line is idle. The line is busy from the rising
edge of trig until the falling edge of tail, when the pulse has left the
last tap, so a code written during a pulse takes effect from the next
trigger. The fine code moves charge into the forward-bias reference and
must change well before a trigger. The rules are given in the following
table.

| Rule | Value |
|---|---|
| Trigger rate | 100 MHz or less |
| trig high time | 2 ns (the width simulated) |
| trig at the end of calibration | low |
| Reset in operation | asserted only while trig is low; a pulse already at the output gate completes |
| Coarse code change | at any time; a code written during a pulse takes effect from the next trigger, and coarse_code holds it until then |
| Fine code change | 100 ns or more before the next trig rise |

## 3 Results

The following table gives the specification's rows and the project's own rows
with the figures of the clean-clone CI run of 2026-12-21, commit 963b34e
(`signoff run signoff/alchron.toml` at tt, slow, slow_cold and fast). The
fine section is drawn, and the benches that simulate it use its extracted
netlist (C only) with the rest of the circuit on the schematic (the kit's
models with estimated junction areas and wire loads). A range gives the least
and greatest of the four corners, and the worst corner is named. The drawn
fine section passes its own configuration, `signoff/fine_line.toml` (DRC, LVS
and fine_median at tt, slow_cold and fast), with SIGNOFF PASS. The datasheet
gives every figure at every corner.

| Row | Limit | Result | Netlist | Worst corner | Status |
|---|---|---|---|---|---|
| Calibrated span, tt (function_typical) | 3.104 to 3.296 ns | 3.194 ns, code 12 | schematic, fine_line extracted | tt | met |
| Calibrated span, every corner (span) | 3.104 to 3.296 ns | 3.192 to 3.195 ns | schematic, fine_line extracted | fast | met |
| Calibration time (cal_time) | at most 200 ns | 160.6 ns | schematic, fine_line extracted | all alike | met |
| Smallest coarse step (coarse_step_low) | at least 80 ps | 96.8 ps | schematic, fine_line extracted | tt | met |
| Largest coarse step (coarse_step_high) | at most 120 ps | 103.5 ps | schematic, fine_line extracted | fast | met |
| Power at 100 MHz, tt (power) | at most 2 mW | 1.94 mW (analog core; the logic draws 0.50 mW during calibration, flow at tt) | schematic, fine_line extracted | tt | met |
| Median fine step (fine_median) | 0.5 to 4 ps | 0.87 to 2.98 ps | fine_line extracted | fast | met |
| Smallest fine step (fine_monotonic) | at least 0.01 ps | 0.82 ps | fine_line extracted | fast | met |
| Fine step sigma, 30 samples (fine_sigma) | at most 0.5 ps | 0.055 ps | fine_line extracted | tt | met |
| Model against transistors, DAC code (model_code) | at most 1 | 0 to 1 | model against schematic, fine_line extracted | slow | met |
| Model against transistors, delay at the top code (model_delay) | at most 10 ps | 0.41 to 1.99 ps | model against schematic, fine_line extracted | slow_cold | met |
| Self-checking logic bench around the model (logic_bench) | 0 failures | 0 of 51 cases at each of four model corners | RTL with the model | | met |
| Reset test in Icarus (logic_reset) | 0 unknown outputs | 0 | RTL | | met |
| Flow routing and antenna violations (flow_violations) | 0 | 0 | routed layout | | met |
| Worst setup slack, slow and fast, 5 % derate (flow_setup) | at least 0 ns | 0.138 ns | routed layout, Liberty | slow | met |
| Worst hold slack, slow and fast, 5 % derate (flow_hold) | at least 0 ns | 0.156 ns | routed layout, Liberty | fast | met |
| Fine range over largest coarse step (fine_cover, stretch) | at least 1 | 0.28 to 0.91 | schematic, fine_line extracted | fast | unmet, pending |
| Delay moved by a 50 mV supply step (supply_step, stretch) | at most 15 ps | 141 to 559 ps | schematic, fine_line extracted | slow_cold | unmet, pending |
| trig_out rises before the first trigger after calibration (early_output) | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Triggers without exactly one output (every_trigger) | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Calibration at code 0 or 63 (cal_flag) | 0 | 0, codes 5 to 49 | schematic, fine_line extracted | all alike | met |
| Fine code 32 on the path at tap 31 (fine_on_path) | at least 0.32 ps | 28.8 to 94.5 ps | schematic, fine_line extracted | fast | met |
| Extra outputs after a 0 to 31 code change (code_change) | 0 | 0 | schematic, fine_line extracted | all alike | met |
| Smallest step under mismatch, tt and slow_cold (tap_step_low) | at least 80 ps | 80.9 ps (tt 88.3 ps) | schematic, 10 samples | slow_cold | met |
| Largest step under mismatch, tt and slow_cold (tap_step_high) | at most 120 ps | 121.8 ps (tt 112.0 ps) | schematic, 10 samples | slow_cold | unmet, pending |
| Span at code 63 with 36 uA (dac_range_top) | below 3.2 ns | 2.07 to 3.14 ns | schematic | slow_cold | met |
| Span at code 0 with 44 uA (dac_range_bottom) | above 3.2 ns | 3.30 to 4.62 ns | schematic | fast | met |
| The same, 10 samples at tt (two mismatch rows) | below and above 3.2 ns | 2.420 to 2.444 and 3.559 to 3.630 ns | schematic | tt | met |
| DAC DNL over every code (model_dac_dnl) | at most 0.25 LSB | 0.0010 to 0.0022 LSB | schematic (bench model_dac, the model's DAC block) | slow_cold | met |

The final DAC codes of top are 12, 40, 49 and 5 at tt, slow, slow_cold and
fast, and those of the model 12, 40, 49 and 4. The logic, reset and flow
rows come from benches that no corner bears on. Three planted faults, a
mirror diode finger (dac_range_bottom), a DAC leg of the wrong weight
(model_dac_dnl) and the line-busy flag cleared on the wrong edge of tail
(logic_bench), fail their rows in the same run, and the layout fault of
the fine section (the vfbb strap cut short before the last unit) fails LVS in
`signoff/fine_line.toml`. The whole check took 25 minutes and 176
core-minutes on this machine of eight cores.

## 4 Quick start

Three commands do all the set-up on a fresh machine of this kind (they
install the Python packages of `requirements.txt`, compile the RTL and draw
the fine section):

    make layout       # build/gds/fine_line.gds and doc/fine_line_layout.png, with $PYTHON_EXE
    make calibrate    # whole-circuit calibration at tt: prints span, final code, calibration time
    make test         # unit tests of the bench measurements

`make layout` needs a Python with the klayout module (`$PYTHON_EXE`, by
default `python3`). `make calibrate` runs the whole circuit (every block as
transistors and the whole logic under ngspice's d_cosim with Icarus) for
203 ns and takes about 8 minutes on one core with the KLU solver.

## 5 Sign-off

The project needs the `signoff` command, which judges every row of the
specification at the corners tt, slow, slow_cold and fast. Only a last line
of SIGNOFF PASS is signed off. `make signoff` runs it on the whole circuit,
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

## 6 Repository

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
| `char-line` | Span of the coarse line at one DAC code | tt, slow, slow_cold, fast |
| `char-cell` | One cell's delay against starve current | tt |
| `char-mirror` | Bias settling after 16-LSB DAC steps | tt, slow, slow_cold |
| `char-dnl` | DAC current and DNL at every code | tt, slow_cold, fast |
| `char-pd` | Detector aperture and resolution, 1 ps sweep | tt, slow, slow_cold, fast |
| `char-front` | Reference buffer skew and launch branch offset | tt, slow_cold, fast |
| `char-mux` | Tap-to-output skew of the 32:1 mux | tt, slow, slow_cold, fast |
| `char-fbb` | Fine delay after a fine code jump | slow |

Two more targets run the block benches at the crossings and under mismatch.
Each records every run, failures too, in `build/char/` and writes a generated
summary in `doc/runs/`; the target exits non-zero if a run failed or missed
its limit.

| Target | Benches | Corners |
|---|---|---|
| `crossings` | Every block bench, and fine_mc without mismatch | ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, ff with high passives, ss with low passives, tt with low and with high passives (`char/characterise.toml`) |
| `mismatch` | pd_offset, front_skew, mirror_gain, dac_dnl, 10 samples each | tt |

The model carries the records that are too long for transistors. Its
targets record every run, failures too, and write generated files.

| Target | Content | Output |
|---|---|---|
| `model-params` | The model bench at tt, slow, slow_cold and fast | `tests/cases/model_CORNER.params`, read by the logic bench |
| `model-codes` | Every coarse and fine code (32 x 33) at each corner, INL and DNL of the total delay | `doc/runs/model_codes.txt` |
| `model-mismatch` | Calibration of 1,000 parts at tt and slow_cold | `doc/runs/model_mismatch.txt` |
| `plots` | Delay against coarse code (steps, four corners), against fine code (fine, tt) and the calibration sequence (top, tt) | `doc/*.png` |
| `datasheet-table` | The datasheet's results table from a sign-off run's `values.csv` | `doc/datasheet_results.rst` |
