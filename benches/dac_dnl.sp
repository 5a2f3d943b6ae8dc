Alchron starve DAC output current at every code
* ---------------------------------------------------------------------------
* dac_dnl.sp    starve DAC current and DNL at every code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bench timing
* ---------------------------------------------------------------------------

* The bits count up from code 0, one code every dwell.
.param edge   = 30p
.param start  = 20n
.param dwell  = 20n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdd        vdd     0  {vdd}
vbench     vbench  0  {vdd}

.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Counter
* ---------------------------------------------------------------------------

* Sources drive bench inverters, so they are written inverted.
vbit0  nd0  0  pulse({vdd} 0 {start+1*dwell} {edge} {edge} {1*dwell-edge} {2*dwell})
vbit1  nd1  0  pulse({vdd} 0 {start+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vbit2  nd2  0  pulse({vdd} 0 {start+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vbit3  nd3  0  pulse({vdd} 0 {start+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
vbit4  nd4  0  pulse({vdd} 0 {start+16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
vbit5  nd5  0  pulse({vdd} 0 {start+32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
xbit0  nd0  d0  vbench 0  bench_inverter
xbit1  nd1  d1  vbench 0  bench_inverter
xbit2  nd2  d2  vbench 0  bench_inverter
xbit3  nd3  d3  vbench 0  bench_inverter
xbit4  nd4  d4  vbench 0  bench_inverter
xbit5  nd5  d5  vbench 0  bench_inverter

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

iiref      vdd  iref  40u
riref      vdd  iref  1meg

xdac       iref d5 d4 d3 d2 d1 d0 out vdd 0  starve_dac

* Master diode as the load, through a meter
vmeter     vbp  out  0
xmirror    vbp  vbn  vdd 0  starve_mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Use Gear; trapezoidal integration rings in the meter current on the vbp load.
option method=gear
save v(vdd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vmeter)
tran 100p 1300n
wrdata dac_dnl.txt v(vdd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vmeter)
.endc

.end
