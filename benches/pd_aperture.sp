Alchron phase detector: aperture and resolve time against the clock edge
* ---------------------------------------------------------------------------
* pd_aperture.sp    phase detector aperture delay and resolve time
* ---------------------------------------------------------------------------

.include "$ROOT/cells/phase_detector.spice"

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

* Even clock edges carry a forced decision and odd ones a swept data edge,
* which moves by one step a pair. Each polarity runs twice, after a forced
* 0 and after a forced 1, so every decision is seen as a transition once.
* Keep the offsets off whole picoseconds: a data corner that lands within
* rounding of a clock corner stalls the time step.
.param period      = 3.2n
.param edge        = 80p       $ starved chain node, 64 ps 10-90 %
.param first       = 1n
.param steps       = 60
.param rise_start  = -34.7p    $ rising t32 edge, first offset
.param rise_step   = 1p
.param fall_start  = 10.2p     $ falling t32 edge, first offset
.param fall_step   = 3p        $ wider; this flip lies 50 to 130 ps out

.param rise_pair   = {2*period+rise_step}
.param fall_pair   = {2*period+fall_step}
.param rise_sweep  = {first+period+rise_start}
.param rise_lead   = {first+period/2+rise_start-edge}
.param fall_sweep  = {first+period+fall_start}
.param fall_lead   = {first+period/2+fall_start-edge}
.csparam stop      = {first+2*steps*period+0.5n}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* Bench drivers run from their own rail.
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* Phase detector with tap buffers on the core supply and its real loads
.subckt pd_fixture clock_node data_node clk_b data_b pd_fast vdd vbench vss
xclkbuf     clock_node  clk_b    vdd     vss  bench_inverter
xdatabuf    data_node   data_b   vdd     vss  bench_inverter
xenable     vss         enable   vbench  vss  bench_inverter
xpd         clk_b  data_b  enable  pd_fast  vdd vss  phase_detector
xload       pd_fast     pd_load  vbench  vss  bench_inverter
cwire_clk   clk_b    vss  3f     $ wire, 30 um from the clock branch
cwire_data  data_b   vss  3f     $ wire, 30 um from the chain end
cwire_out   pd_fast  vss  2f     $ wire, 20 um to the logic
.ends pd_fixture

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* Chain nodes ahead of the tap buffers: the clock branch and four patterns
vclock      clock      0  pulse(0      {vdd}  {first}       {edge} {edge} {period/2-edge}  {period})
vrise_low   rise_low   0  pulse(0      {vdd}  {rise_sweep}  {edge} {edge} {period/2}       {rise_pair})
vrise_high  rise_high  0  pulse({vdd}  0      {rise_lead}   {edge} {edge} {period/2}       {rise_pair})
vfall_low   fall_low   0  pulse(0      {vdd}  {fall_lead}   {edge} {edge} {period/2}       {fall_pair})
vfall_high  fall_high  0  pulse({vdd}  0      {fall_sweep}  {edge} {edge} {period/2}       {fall_pair})

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------

xrise_low   clock  rise_low   clk_b_rise_low   data_b_rise_low   pd_fast_rise_low   vdd vbench 0  pd_fixture
xrise_high  clock  rise_high  clk_b_rise_high  data_b_rise_high  pd_fast_rise_high  vdd vbench 0  pd_fixture
xfall_low   clock  fall_low   clk_b_fall_low   data_b_fall_low   pd_fast_fall_low   vdd vbench 0  pd_fixture
xfall_high  clock  fall_high  clk_b_fall_high  data_b_fall_high  pd_fast_fall_high  vdd vbench 0  pd_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Twelve digits: restarts after breakpoints take steps below 1e-17 s.
option numdgt=12
save v(clk_b_rise_low)  v(data_b_rise_low)  v(pd_fast_rise_low)  v(xrise_low.xpd.clk)
+    v(clk_b_rise_high) v(data_b_rise_high) v(pd_fast_rise_high) v(xrise_high.xpd.clk)
+    v(clk_b_fall_low)  v(data_b_fall_low)  v(pd_fast_fall_low)  v(xfall_low.xpd.clk)
+    v(clk_b_fall_high) v(data_b_fall_high) v(pd_fast_fall_high) v(xfall_high.xpd.clk)
tran 2p $&stop 0 5p
wrdata pd_aperture.txt
+      v(clk_b_rise_low)  v(data_b_rise_low)  v(pd_fast_rise_low)  v(xrise_low.xpd.clk)
+      v(clk_b_rise_high) v(data_b_rise_high) v(pd_fast_rise_high) v(xrise_high.xpd.clk)
+      v(clk_b_fall_low)  v(data_b_fall_low)  v(pd_fast_fall_low)  v(xfall_low.xpd.clk)
+      v(clk_b_fall_high) v(data_b_fall_high) v(pd_fast_fall_high) v(xfall_high.xpd.clk)
.endc
.end
