Alchron reference front end: branch skew and launch offset
* ---------------------------------------------------------------------------
* front_skew.sp    reference branch skew and launch offset
* ---------------------------------------------------------------------------

.include "$ROOT/cells/coarse_line.spice"
.include "$ROOT/cells/phase_detector.spice"

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

.param code    = 12
.param period  = 3.2n
.param edge    = 30p
.param first   = 1n
.param cycles  = 4

* DAC bits of code
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}
.csparam stop = {first+cycles*period}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* Bench drivers run from their own rail.
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Bias at the trim code
* ---------------------------------------------------------------------------

iiref   vdd   iref  40u
riref   vdd   iref  1meg

* Sources drive bench inverters, so they are written inverted.
vbit5   nd5   0  {vdd*(1-bit5)}
vbit4   nd4   0  {vdd*(1-bit4)}
vbit3   nd3   0  {vdd*(1-bit3)}
vbit2   nd2   0  {vdd*(1-bit2)}
vbit1   nd1   0  {vdd*(1-bit1)}
vbit0   nd0   0  {vdd*(1-bit0)}
xbit5   nd5   d5  vbench 0  bench_inverter
xbit4   nd4   d4  vbench 0  bench_inverter
xbit3   nd3   d3  vbench 0  bench_inverter
xbit2   nd2   d2  vbench 0  bench_inverter
xbit1   nd1   d1  vbench 0  bench_inverter
xbit0   nd0   d0  vbench 0  bench_inverter

xdac     iref d5 d4 d3 d2 d1 d0 vbp vdd 0  starve_dac
xmirror  vbp  vbn  vdd 0                    starve_mirror
cwire_vbp  vbp  0  5f      $ wire, 50 um beside the DAC
cwire_vbn  vbn  0  40f     $ wire, 400 um of bias rail

* ---------------------------------------------------------------------------
* Reference and controls
* ---------------------------------------------------------------------------

* Reference pad: 30 ps edges through 50 Ohm, as in the whole-circuit bench
vref     ref_source  0  pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref     ref_source  ref_in  50

* Calibration state: sel_ref high, trig low, detector enabled
xseldrv  0      sel_ref  vbench 0  bench_inverter
xtrigdrv vbench trig     vbench 0  bench_inverter
xendrv   0      pd_en    vbench 0  bench_inverter

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xrefbuf  ref_in  launch  pdclk  vdd 0                       ref_buffer

* Launch branch into the coarse line
xselect  trig  launch  sel_ref  select_out  vdd 0           input_select
xlaunch  select_out  launch_out  vdd 0                      launch_delay
xline launch_out
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ vbp vbn vdd 0
+ coarse_line

* Detector clock branch
xpdselect  0  pdclk  vdd  pd_select_out  vdd 0              input_select
xpdlaunch  pd_select_out  pd_launch_out  vdd 0              launch_delay
xpdcell    pd_launch_out  pd_t0  vbp vbn  vdd 0             coarse_cell
xpdload    pd_t0          vbp vbn         vdd 0             coarse_load
xpdtap     pd_t0          pd_clk_b        vdd 0             tap_buffer
xpd        pd_clk_b  tap32  pd_en  pd_fast  vdd 0           phase_detector
cwire_t32  tap32     0  3f     $ wire, 30 um from the chain end
cwire_pdc  pd_clk_b  0  3f     $ wire, 30 um from the clock branch

* Mux leaf on tap0 to tap31
.include "$ROOT/benches/mux_leaf_loads.spice"

* The logic input that pd_fast drives
xpdfload pd_fast  pd_fast_load  vbench 0  bench_inverter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Twelve digits: restarts after breakpoints take steps below 1e-17 s.
option numdgt=12
save v(ref_in) v(launch) v(pdclk) v(select_out) v(launch_out) v(xline.t0) v(pd_t0)
tran 1p $&stop 0 2p
wrdata front_skew.txt v(ref_in) v(launch) v(pdclk) v(select_out) v(launch_out)
+      v(xline.t0) v(pd_t0)
.endc
.end
