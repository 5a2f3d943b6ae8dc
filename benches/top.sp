Alchron whole circuit: reset, calibration, an early trigger and ten triggers
* ---------------------------------------------------------------------------
* top.sp    whole-circuit calibration and trigger bench
* ---------------------------------------------------------------------------

.include "$ROOT/cells/coarse_line.spice"
.include "$ROOT/cells/coarse_mux.spice"
.include "$ROOT/cells/phase_detector.spice"
.include "$ROOT/cells/alchron_core.spice"
.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

.param period     = 3.2n
.param edge       = 30p
.param release    = 10n
.param code_time  = 155n
.param first_trig = 160n
.param trig_rate  = 10n
.param trig_width = 2n
.param early_trig  = 143.7n
.param early_width = 5n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* Bench drivers run from their own rail, so vdd carries the core alone.
vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

* ---------------------------------------------------------------------------
* Reference, reset and bias current
* ---------------------------------------------------------------------------

vref       ref_source 0  pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref       ref_source ref_clk  50

vreset     reset_source 0  pwl(0 0 {release} 0 {release+100p} {vdd})
rreset     reset_source rst_n  1k
creset     rst_n 0  10f

* Reference current from the supply, with a 1 MOhm source resistance
iiref      vdd iref  40u
riref      vdd iref  1meg

* ---------------------------------------------------------------------------
* Trigger and codes
* ---------------------------------------------------------------------------

* Sources drive bench inverters, so they are written inverted.
vtrig      trig_main 0  pulse({vdd} 0 {first_trig} {edge} {edge} {trig_width} {trig_rate} 10)

* Early trigger, in series with the train. It enters after sel_ref has
* switched, and its pulse is at out_gate when out_en rises: at tap 31 the
* path to out_gate takes 3.3 to 7 ns over the corners, so it is 5 ns wide.
vearly     trig_source trig_main  pulse(0 {-vdd} {early_trig} {edge} {edge} {early_width} 1u)
xtrig      trig_source trig vbench 0  bench_inverter

* Coarse code 31 through calibration, then 15 for the triggers
vcode4     code4_source 0  pwl(0 0 {code_time} 0 {code_time+edge} {vdd})
xcode4     code4_source c4 vbench 0  bench_inverter
xcode3     0 c3 vbench 0  bench_inverter
xcode2     0 c2 vbench 0  bench_inverter
xcode1     0 c1 vbench 0  bench_inverter
xcode0     0 c0 vbench 0  bench_inverter

* ---------------------------------------------------------------------------
* Calibration logic
* ---------------------------------------------------------------------------

* Compiled RTL behind d_cosim; bridges switch in 10 ps, and every analog input
* is driven by a bench inverter, so the logic inverts its outputs first.
aadc       [ref_clk rst_n pd_fast] [logic_clk logic_rst_n logic_pd_fast] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acal       [logic_clk logic_rst_n logic_pd_fast]
+          [~logic_d5 ~logic_d4 ~logic_d3 ~logic_d2 ~logic_d1 ~logic_d0
+           ~logic_sel_ref ~logic_pd_en ~logic_out_en logic_cal_done logic_cal_fail]
+          calibration
.model calibration d_cosim simulation="ivlng" delay=10p
+      sim_args=["$ROOT/build/rtl/alchron_cal_cosim.vvp"]

adac       [logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0
+           logic_sel_ref logic_pd_en logic_out_en logic_cal_done logic_cal_fail]
+          [nd5 nd4 nd3 nd2 nd1 nd0 nsel_ref npd_en nout_en cal_done cal_fail]
+          from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

xbit5      nd5     d5      vbench 0  bench_inverter
xbit4      nd4     d4      vbench 0  bench_inverter
xbit3      nd3     d3      vbench 0  bench_inverter
xbit2      nd2     d2      vbench 0  bench_inverter
xbit1      nd1     d1      vbench 0  bench_inverter
xbit0      nd0     d0      vbench 0  bench_inverter
xselref    nsel_ref sel_ref vbench 0 bench_inverter
xpden      npd_en  pd_en   vbench 0  bench_inverter
xouten     nout_en out_en  vbench 0  bench_inverter

* The logic input that pd_fast drives in the chip
xpdload    pd_fast pd_fast_load vbench 0  bench_inverter
xtailload  tail    tail_load    vbench 0  bench_inverter

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

* Fine code 16: units 0 to 15 biased
xcore      ref_clk trig iref d5 d4 d3 d2 d1 d0 sel_ref pd_en out_en
+          c4 c3 c2 c1 c0
+          vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+          0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+          pd_fast tail trig_out vdd 0
+          alchron_core

* Pulse generator input
cload      trig_out 0  30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* KLU: same edges as the default solver within 0.0001 ps, 1.6 times faster
option klu
save v(rst_n) v(cal_done) v(cal_fail) v(trig) v(trig_out) v(sel_ref) v(out_en)
+    v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.xline.t0) v(xcore.xline.t32)
+    v(xcore.fine_out) i(vdd)
* Keep the 10 ps step limit: it holds the span within 7 ps of a 5 ps run,
* where a 50 ps limit moved it by over 100 ps.
tran 10p 261n
wrdata top.txt v(rst_n) v(cal_done) v(cal_fail) v(trig) v(trig_out) v(sel_ref)
+      v(out_en) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+      v(xcore.xline.t0) v(xcore.xline.t32) v(xcore.fine_out) i(vdd)
.endc
.end
