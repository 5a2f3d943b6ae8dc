Alchron coarse line span at both ends of the DAC range
* ---------------------------------------------------------------------------
* dac_range.sp    span at codes 63 and 0, reference low and high
* ---------------------------------------------------------------------------
* The top code runs with the reference 10 % low, the bottom code with it
* 10 % high. Calibration holds the span at 3.2 ns only if the first span lies
* below it and the second above it. Each end runs again with 5 % less (top)
* or more (bottom) reference current, to show the current spare.

.include "$ROOT/cells/coarse_line.spice"

.param code     = 63
.param iref_dc  = 36u

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

.param edge     = 30p
.param launch   = 2n
.param width    = 20n

* DAC bits of code
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* Bench drivers run from their own rail, so vdd carries the block alone.
vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* Reference current from the supply, with a 1 MOhm source resistance; the
* meter gives each run's reference to the measurement
vmeter     vdd     iref_feed  0
iiref      iref_feed iref  {iref_dc}
riref      vdd     iref  1meg

* Sources drive bench inverters, so they are written inverted.
vbit5      nd5  0  {vdd*(1-bit5)}
vbit4      nd4  0  {vdd*(1-bit4)}
vbit3      nd3  0  {vdd*(1-bit3)}
vbit2      nd2  0  {vdd*(1-bit2)}
vbit1      nd1  0  {vdd*(1-bit1)}
vbit0      nd0  0  {vdd*(1-bit0)}
xbit5      nd5  d5  vbench 0  bench_inverter
xbit4      nd4  d4  vbench 0  bench_inverter
xbit3      nd3  d3  vbench 0  bench_inverter
xbit2      nd2  d2  vbench 0  bench_inverter
xbit1      nd1  d1  vbench 0  bench_inverter
xbit0      nd0  d0  vbench 0  bench_inverter

xdac       iref d5 d4 d3 d2 d1 d0 vbp vdd 0  starve_dac
xmirror    vbp  vbn  vdd 0                    starve_mirror

* vbn runs along the chain, about 400 um; vbp stays beside the DAC
cwire_vbp  vbp  0  5f
cwire_vbn  vbn  0  40f

* Copy of cell 0 in the detector clock branch, idle here
xpdcell    0      pd_t0  vbp vbn vdd 0  coarse_cell
xpdload    pd_t0         vbp vbn vdd 0  coarse_load
xpdtap     pd_t0  pd_clk vdd 0          tap_buffer

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

* Launch: 30 ps source into a kit inverter pair
vlaunch    launch_source 0  pulse(0 {vdd} {launch} {edge} {edge} {width} {3*width})
xlaunch1   launch_source launch_b  vbench 0  bench_inverter
xlaunch2   launch_b      line_in   vbench 0  bench_inverter

xline line_in
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ vbp vbn vdd 0
+ coarse_line

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* Mux leaf on tap0 to tap31
.include "$ROOT/benches/mux_leaf_loads.spice"

* Detector input on tap32: one kit NAND2 input
xpdin      tap32 vdd pd_in vdd 0  nand2
cpdin      pd_in 0  2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(vbp) v(xdac.leg5) v(xline.t0) v(xline.t32) i(vmeter)
* Top code, reference low
tran 5p 10n
wrdata dac_range_top.txt v(vdd) v(vbp) v(xdac.leg5) v(xline.t0) v(xline.t32) i(vmeter)
* Top code, 34.2 uA (5 % less)
alterparam iref_dc = 34.2u
reset
tran 5p 10n
wrdata dac_range_top_spare.txt v(vdd) v(vbp) v(xdac.leg5) v(xline.t0) v(xline.t32) i(vmeter)
* Bottom code, reference high
alterparam code = 0
alterparam iref_dc = 44u
reset
tran 5p 10n
wrdata dac_range_bottom.txt v(vdd) v(vbp) v(xdac.leg5) v(xline.t0) v(xline.t32) i(vmeter)
* Bottom code, 46.2 uA (5 % more)
alterparam iref_dc = 46.2u
reset
tran 5p 10n
wrdata dac_range_bottom_spare.txt v(vdd) v(vbp) v(xdac.leg5) v(xline.t0) v(xline.t32) i(vmeter)
.endc

.end
