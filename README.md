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
`cells/`, and the search logic is synthesisable SystemVerilog in `rtl/`.

## 1 Block diagram

```
 ref_clk ─► ref_buffer ─┬─► select (dummy) ─► launch copy ─► cell 0 copy ─► tap buffer ─┐ clk_b
                        │                                                               ▼
 trig ──────────────► input_select ─► launch_delay ─► cell 0 ─ t0 ─► cells 1..32 ─ t32 ─► tap buffer ─► phase_detector ─► pd_fast
                                                               │ tap buffers on t0..t31
                                                               ▼
                               coarse[4:0] ─► coarse_mux ─► fine_line ─► out_gate ─► out_buffer ─► trig_out
                                                               ▲             ▲
                                              fine[31:0] ──────┘ vfbb from fbb_ref, out_en
 iref ─► starve_dac ─► starve_mirror ─► vbn ─► coarse cells
           ▲ dac[5:0]
 alchron_cal (SystemVerilog): pd_fast ─► dac[5:0], sel_ref, pd_en, out_en, cal_done, cal_fail
```

The detector clock branch holds a copy of the select, the launch delay, cell 0
and its tap buffer, so the search sets t0 to t32 alone against the period.

## 2 Operation

After reset release the search runs for 44 reference cycles (141 ns) and
raises cal_done; cal_fail rises with it if the search ended at code 0 or 63.
The user then sets coarse[4:0] to select tap k and fine[31:0] to bias the
first n fine units (a thermometer code), and each rising edge of trig leaves
trig_out after a fixed delay plus k coarse steps minus n fine steps. trig_out
stays low until out_en, which rises with cal_done, six cycles after the line
has been switched from the reference to trig. The output gate latches out_en
while its input is high, so out_en takes effect only between pulses: a
trigger in flight when out_en rises gives no output, and a reset in operation
does not cut a pulse short.

The codes may change only between triggers, under the rules of the following
table. A coarse change while a tap is still high can produce a second output
pulse, and a fine change moves charge into the forward-bias reference.

| Rule | Value |
|---|---|
| Trigger rate | 100 MHz or less |
| trig high time | 2 ns (the width simulated) |
| trig at the end of calibration | low |
| Reset in operation | asserted only while trig is low; a pulse already at the output gate completes |
| Coarse code change | 4 ns or more after trig falls, 4 ns or more before the next trig rise |
| Fine code change | 100 ns or more before the next trig rise |

## 3 Results

The following table gives the specification's rows and the project's own rows
with the figures of the CI run of 2026-12-20 (`signoff run
signoff/alchron.toml` at tt, slow, slow_cold and fast, which ended SIGNOFF
OPEN). Every figure comes from the schematic (the kit's models with estimated
junction areas and wire loads); nothing is drawn or extracted yet. A range
gives the least and greatest of the four corners, and the worst corner is
named.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Calibrated span, tt (function_typical) | 3.104 to 3.296 ns | 3.192 ns, code 18 | tt | met |
| Calibrated span, every corner (span) | 3.104 to 3.296 ns | 3.187 to 3.203 ns | fast | met |
| Calibration time (cal_time) | at most 200 ns | 141.4 ns | all alike | met |
| Smallest coarse step (coarse_step_low) | at least 80 ps | 96.0 ps | slow_cold | met |
| Largest coarse step (coarse_step_high) | at most 120 ps | 111.9 ps | slow_cold | met |
| Power at 100 MHz, tt (power) | at most 2 mW | 1.67 mW | tt | met |
| Median fine step (fine_median) | 0.5 to 4 ps | 0.76 to 3.21 ps | fast | met |
| Smallest fine step (fine_monotonic) | at least 0.01 ps | 0.74 ps | fast | met |
| Fine step sigma, 30 samples (fine_sigma) | at most 0.5 ps | 0.048 ps | tt | met |
| Fine range over largest coarse step (fine_cover, stretch) | at least 1 | 0.26 to 1.04 | fast | unmet, pending |
| Delay moved by a 50 mV supply step (supply_step, stretch) | at most 15 ps | 127 to 501 ps | slow_cold | unmet, pending |
| trig_out rises before the first trigger (early_output) | 0 | 0 | all alike | met |
| Triggers without exactly one output (every_trigger) | 0 | 0 | all alike | met |
| Calibration at code 0 or 63 (cal_flag) | 0 | 0, codes 10 to 60 | all alike | met |
| Fine code 32 on the path at tap 31 (fine_on_path) | at least 0.32 ps | 26.3 to 116.9 ps | fast | met |
| Extra outputs after a 0 to 31 code change (code_change) | 0 | 0 | all alike | met |
| Model, logic bench, reset test, flow timing (7 rows) | as specified | not built yet | | pending |

## 4 Quick start

Two commands do all the set-up on a fresh machine of this kind (they install
the Python packages of `requirements.txt` and compile the RTL):

    make calibrate    # whole-circuit calibration at tt: prints span, final code, calibration time
    make test         # unit tests of the bench measurements

`make calibrate` runs the whole circuit (about 1,000 transistors and the
search logic under ngspice's d_cosim with Icarus) for 261 ns and takes about
30 to 35 minutes on one core.

## 5 Sign-off

The project needs the `signoff` command, which judges every row of the
specification at the corners tt, slow, slow_cold and fast. Only a last line
of SIGNOFF PASS is signed off. `make signoff` runs it, and `.ci/run` runs the
whole check on a clean clone. Items not met yet stand in `signoff/pending`,
each with its reason, and `make pending` prints them.

## 6 Repository

The project is laid out as shown in the following table.

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `alchron_core.spice` is the whole analog circuit |
| `rtl/` | Calibration search logic |
| `benches/` | ngspice decks, and the d_cosim wrapper of the logic in `benches/cosim/` |
| `measure/` | Bench measurements in Python, one module a bench |
| `tests/` | Unit tests of the measurements |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review and design notes |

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
