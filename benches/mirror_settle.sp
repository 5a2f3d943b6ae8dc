Alchron starve bias settling after a 16-LSB code step
* ---------------------------------------------------------------------------
* mirror_settle.sp    starve bias settling after a code step
* ---------------------------------------------------------------------------

.include "$ROOT/cells/coarse_line.spice"

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

* The code steps by 16 LSB at code_step. One LSB more at slope_step gives
* the volts of one LSB at the final code.
.param edge       = 30p
.param code_step  = 5n
.param slope_step = 45n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* Sources drive bench inverters, so they are written inverted.

* ---------------------------------------------------------------------------
* Bias copy up: code 32 to 48, then 49
* ---------------------------------------------------------------------------

iiref_up   vdd  iref_up  40u
riref_up   vdd  iref_up  1meg

vbit5_up  nd5_up  0  0
vbit4_up  nd4_up  0  pwl(0 {vdd} {code_step} {vdd} {code_step+edge} 0)
vbit3_up  nd3_up  0  {vdd}
vbit2_up  nd2_up  0  {vdd}
vbit1_up  nd1_up  0  {vdd}
vbit0_up  nd0_up  0  pwl(0 {vdd} {slope_step} {vdd} {slope_step+edge} 0)
xbit5_up  nd5_up  d5_up  vbench 0  bench_inverter
xbit4_up  nd4_up  d4_up  vbench 0  bench_inverter
xbit3_up  nd3_up  d3_up  vbench 0  bench_inverter
xbit2_up  nd2_up  d2_up  vbench 0  bench_inverter
xbit1_up  nd1_up  d1_up  vbench 0  bench_inverter
xbit0_up  nd0_up  d0_up  vbench 0  bench_inverter

xdac_up     iref_up d5_up d4_up d3_up d2_up d1_up d0_up vbp_up vdd 0  starve_dac
xmirror_up  vbp_up vbn_up vdd 0  starve_mirror
cwvbp_up    vbp_up  0  40f
cwvbn_up    vbn_up  0  40f

* Gate load: the idle line, and cell 0 with its load in the detector clock branch
xline_up 0
+ tap0_up tap1_up tap2_up tap3_up tap4_up tap5_up tap6_up tap7_up
+ tap8_up tap9_up tap10_up tap11_up tap12_up tap13_up tap14_up tap15_up
+ tap16_up tap17_up tap18_up tap19_up tap20_up tap21_up tap22_up tap23_up
+ tap24_up tap25_up tap26_up tap27_up tap28_up tap29_up tap30_up tap31_up
+ tap32_up vbp_up vbn_up vdd 0
+ coarse_line
xpdcell_up  0         pd_t0_up  vbp_up vbn_up vdd 0  coarse_cell
xpdload_up  pd_t0_up            vbp_up vbn_up vdd 0  coarse_load

* ---------------------------------------------------------------------------
* Bias copy down: code 32 to 16, then 17
* ---------------------------------------------------------------------------

iiref_down   vdd  iref_down  40u
riref_down   vdd  iref_down  1meg

vbit5_down  nd5_down  0  pwl(0 0 {code_step} 0 {code_step+edge} {vdd})
vbit4_down  nd4_down  0  pwl(0 {vdd} {code_step} {vdd} {code_step+edge} 0)
vbit3_down  nd3_down  0  {vdd}
vbit2_down  nd2_down  0  {vdd}
vbit1_down  nd1_down  0  {vdd}
vbit0_down  nd0_down  0  pwl(0 {vdd} {slope_step} {vdd} {slope_step+edge} 0)
xbit5_down  nd5_down  d5_down  vbench 0  bench_inverter
xbit4_down  nd4_down  d4_down  vbench 0  bench_inverter
xbit3_down  nd3_down  d3_down  vbench 0  bench_inverter
xbit2_down  nd2_down  d2_down  vbench 0  bench_inverter
xbit1_down  nd1_down  d1_down  vbench 0  bench_inverter
xbit0_down  nd0_down  d0_down  vbench 0  bench_inverter

xdac_down     iref_down d5_down d4_down d3_down d2_down d1_down d0_down vbp_down vdd 0  starve_dac
xmirror_down  vbp_down vbn_down vdd 0  starve_mirror
cwvbp_down    vbp_down  0  40f
cwvbn_down    vbn_down  0  40f

* Gate load: the idle line, and cell 0 with its load in the detector clock branch
xline_down 0
+ tap0_down tap1_down tap2_down tap3_down tap4_down tap5_down tap6_down tap7_down
+ tap8_down tap9_down tap10_down tap11_down tap12_down tap13_down tap14_down tap15_down
+ tap16_down tap17_down tap18_down tap19_down tap20_down tap21_down tap22_down tap23_down
+ tap24_down tap25_down tap26_down tap27_down tap28_down tap29_down tap30_down tap31_down
+ tap32_down vbp_down vbn_down vdd 0
+ coarse_line
xpdcell_down  0         pd_t0_down  vbp_down vbn_down vdd 0  coarse_cell
xpdload_down  pd_t0_down            vbp_down vbn_down vdd 0  coarse_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(d4_up) v(d0_up) v(vbp_up) v(vbn_up) v(d4_down) v(d0_down) v(vbp_down) v(vbn_down)
* Keep the step limit: without it the last step fails as too small at slow.
tran 20p 86n 0 100p
wrdata mirror_settle.txt v(vdd) v(d4_up) v(d0_up) v(vbp_up) v(vbn_up) v(d4_down) v(d0_down) v(vbp_down) v(vbn_down)
.endc

.end
