Alchron starve mirror gain at one DAC code
* ---------------------------------------------------------------------------
* mirror_gain.sp    vbn copy current over DAC current
* ---------------------------------------------------------------------------

.include "$ROOT/cells/coarse_line.spice"

* A sweep substitutes this line, so it stays one line of this form.
.param code = 12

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

vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

iiref      vdd  iref  40u
riref      vdd  iref  1meg

xdac       iref d5 d4 d3 d2 d1 d0 out vdd 0  starve_dac

* DAC current into the master diode, and the NMOS diode current out of vss
vdac       vbp        out  0
vcopy      mirror_vss 0    0
xmirror    vbp  vbn  vdd mirror_vss  starve_mirror

* Bias rails along the chain, about 400 um each
cwire_vbp  vbp  0  40f
cwire_vbn  vbn  0  40f

* Gate load: the idle line, and cell 0 with its load in the detector clock branch
xline 0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ vbp vbn vdd 0
+ coarse_line
xpdcell    0      pd_t0  vbp vbn vdd 0  coarse_cell
xpdload    pd_t0         vbp vbn vdd 0  coarse_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Gear, as dac_dnl: trapezoidal integration rings in a meter on vbp.
option method=gear
save v(vdd) i(vdac) i(vcopy)
tran 100p 60n 0 100p
wrdata mirror_gain.txt v(vdd) i(vdac) i(vcopy)
.endc

.end
