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
.param code_time  = 174.2n
.param first_trig = 179.2n
.param trig_rate  = 10n
.param trig_width = 2n
.param early_trig  = 162.9n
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
vcode4     code4 0  pwl(0 {vdd} {code_time} {vdd} {code_time+edge} 0)

* Fine code 16: units 0 to 15 biased
vcodeone   code_one 0  {vdd}

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

* Compiled RTL behind d_cosim; bridges switch in 10 ps, and every analog input
* is driven by a bench inverter, so the logic inverts its outputs first.
aadc       [ref_clk rst_n pd_fast trig tail
+           code4 code_one code_one code_one code_one
+           0 code_one 0 0 0 0]
+          [logic_clk logic_rst_n logic_pd_fast logic_trig logic_tail
+           logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+           logic_fine5 logic_fine4 logic_fine3 logic_fine2 logic_fine1 logic_fine0]
+          to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic     [logic_clk logic_rst_n logic_pd_fast logic_trig logic_tail
+           logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+           logic_fine5 logic_fine4 logic_fine3 logic_fine2 logic_fine1 logic_fine0]
+          [~logic_d5 ~logic_d4 ~logic_d3 ~logic_d2 ~logic_d1 ~logic_d0
+           ~logic_sel_ref ~logic_pd_en ~logic_out_en logic_cal_done logic_cal_fail
+           ~logic_c4 ~logic_c3 ~logic_c2 ~logic_c1 ~logic_c0
+           ~logic_f31 ~logic_f30 ~logic_f29 ~logic_f28 ~logic_f27 ~logic_f26 ~logic_f25 ~logic_f24
+           ~logic_f23 ~logic_f22 ~logic_f21 ~logic_f20 ~logic_f19 ~logic_f18 ~logic_f17 ~logic_f16
+           ~logic_f15 ~logic_f14 ~logic_f13 ~logic_f12 ~logic_f11 ~logic_f10 ~logic_f9  ~logic_f8
+           ~logic_f7  ~logic_f6  ~logic_f5  ~logic_f4  ~logic_f3  ~logic_f2  ~logic_f1  ~logic_f0]
+          alchron_logic
.model alchron_logic d_cosim simulation="ivlng" delay=10p
+      sim_args=["$ROOT/build/rtl/alchron_logic_cosim.vvp"]

adac       [logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0
+           logic_sel_ref logic_pd_en logic_out_en logic_cal_done logic_cal_fail
+           logic_c4 logic_c3 logic_c2 logic_c1 logic_c0]
+          [nd5 nd4 nd3 nd2 nd1 nd0 nsel_ref npd_en nout_en cal_done cal_fail
+           nc4 nc3 nc2 nc1 nc0]
+          from_logic
afine      [logic_f0  logic_f1  logic_f2  logic_f3  logic_f4  logic_f5  logic_f6  logic_f7
+           logic_f8  logic_f9  logic_f10 logic_f11 logic_f12 logic_f13 logic_f14 logic_f15
+           logic_f16 logic_f17 logic_f18 logic_f19 logic_f20 logic_f21 logic_f22 logic_f23
+           logic_f24 logic_f25 logic_f26 logic_f27 logic_f28 logic_f29 logic_f30 logic_f31]
+          [nf0  nf1  nf2  nf3  nf4  nf5  nf6  nf7  nf8  nf9  nf10 nf11 nf12 nf13 nf14 nf15
+           nf16 nf17 nf18 nf19 nf20 nf21 nf22 nf23 nf24 nf25 nf26 nf27 nf28 nf29 nf30 nf31]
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

xcoarse4   nc4     c4      vbench 0  bench_inverter
xcoarse3   nc3     c3      vbench 0  bench_inverter
xcoarse2   nc2     c2      vbench 0  bench_inverter
xcoarse1   nc1     c1      vbench 0  bench_inverter
xcoarse0   nc0     c0      vbench 0  bench_inverter

xfine0     nf0     f0      vbench 0  bench_inverter
xfine1     nf1     f1      vbench 0  bench_inverter
xfine2     nf2     f2      vbench 0  bench_inverter
xfine3     nf3     f3      vbench 0  bench_inverter
xfine4     nf4     f4      vbench 0  bench_inverter
xfine5     nf5     f5      vbench 0  bench_inverter
xfine6     nf6     f6      vbench 0  bench_inverter
xfine7     nf7     f7      vbench 0  bench_inverter
xfine8     nf8     f8      vbench 0  bench_inverter
xfine9     nf9     f9      vbench 0  bench_inverter
xfine10    nf10    f10     vbench 0  bench_inverter
xfine11    nf11    f11     vbench 0  bench_inverter
xfine12    nf12    f12     vbench 0  bench_inverter
xfine13    nf13    f13     vbench 0  bench_inverter
xfine14    nf14    f14     vbench 0  bench_inverter
xfine15    nf15    f15     vbench 0  bench_inverter
xfine16    nf16    f16     vbench 0  bench_inverter
xfine17    nf17    f17     vbench 0  bench_inverter
xfine18    nf18    f18     vbench 0  bench_inverter
xfine19    nf19    f19     vbench 0  bench_inverter
xfine20    nf20    f20     vbench 0  bench_inverter
xfine21    nf21    f21     vbench 0  bench_inverter
xfine22    nf22    f22     vbench 0  bench_inverter
xfine23    nf23    f23     vbench 0  bench_inverter
xfine24    nf24    f24     vbench 0  bench_inverter
xfine25    nf25    f25     vbench 0  bench_inverter
xfine26    nf26    f26     vbench 0  bench_inverter
xfine27    nf27    f27     vbench 0  bench_inverter
xfine28    nf28    f28     vbench 0  bench_inverter
xfine29    nf29    f29     vbench 0  bench_inverter
xfine30    nf30    f30     vbench 0  bench_inverter
xfine31    nf31    f31     vbench 0  bench_inverter

* The logic inputs that pd_fast and tail drive in the chip
xpdload    pd_fast pd_fast_load vbench 0  bench_inverter
xtailload  tail    tail_load    vbench 0  bench_inverter

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xcore      ref_clk trig iref d5 d4 d3 d2 d1 d0 sel_ref pd_en out_en
+          c4 c3 c2 c1 c0
+          f0  f1  f2  f3  f4  f5  f6  f7  f8  f9  f10 f11 f12 f13 f14 f15
+          f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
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
tran 10p 281n
wrdata top.txt v(rst_n) v(cal_done) v(cal_fail) v(trig) v(trig_out) v(sel_ref)
+      v(out_en) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+      v(xcore.xline.t0) v(xcore.xline.t32) v(xcore.fine_out) i(vdd)
.endc
.end
