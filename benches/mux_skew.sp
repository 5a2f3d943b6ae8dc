coarse mux delay from every tap
* ---------------------------------------------------------------------------
* mux_skew.sp    tap-to-out delay of every mux path
* ---------------------------------------------------------------------------
.include "$ROOT/cells/coarse_mux.spice"
.include "$ROOT/cells/fine_unit.spice"
.include "$ROOT/cells/fbb_ref.spice"

.param window = 4n

* ---------------------------------------------------------------------------
* Tap buffer and select driver
* ---------------------------------------------------------------------------
* Kit inverter, as the tap buffers and the select drivers of the core.
.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd    vdd   0  {vdd}
xref   vfbb  vdd 0 fbb_ref

* ---------------------------------------------------------------------------
* Taps
* ---------------------------------------------------------------------------
* Window k holds code k, and tap k alone falls and rises in it. The other
* taps rest high, as with the chain at rest.
vt0   ts0   0 pulse(0 {vdd} {0*window+1.5n} 30p 30p 1n 1u)
vt1   ts1   0 pulse(0 {vdd} {1*window+1.5n} 30p 30p 1n 1u)
vt2   ts2   0 pulse(0 {vdd} {2*window+1.5n} 30p 30p 1n 1u)
vt3   ts3   0 pulse(0 {vdd} {3*window+1.5n} 30p 30p 1n 1u)
vt4   ts4   0 pulse(0 {vdd} {4*window+1.5n} 30p 30p 1n 1u)
vt5   ts5   0 pulse(0 {vdd} {5*window+1.5n} 30p 30p 1n 1u)
vt6   ts6   0 pulse(0 {vdd} {6*window+1.5n} 30p 30p 1n 1u)
vt7   ts7   0 pulse(0 {vdd} {7*window+1.5n} 30p 30p 1n 1u)
vt8   ts8   0 pulse(0 {vdd} {8*window+1.5n} 30p 30p 1n 1u)
vt9   ts9   0 pulse(0 {vdd} {9*window+1.5n} 30p 30p 1n 1u)
vt10  ts10  0 pulse(0 {vdd} {10*window+1.5n} 30p 30p 1n 1u)
vt11  ts11  0 pulse(0 {vdd} {11*window+1.5n} 30p 30p 1n 1u)
vt12  ts12  0 pulse(0 {vdd} {12*window+1.5n} 30p 30p 1n 1u)
vt13  ts13  0 pulse(0 {vdd} {13*window+1.5n} 30p 30p 1n 1u)
vt14  ts14  0 pulse(0 {vdd} {14*window+1.5n} 30p 30p 1n 1u)
vt15  ts15  0 pulse(0 {vdd} {15*window+1.5n} 30p 30p 1n 1u)
vt16  ts16  0 pulse(0 {vdd} {16*window+1.5n} 30p 30p 1n 1u)
vt17  ts17  0 pulse(0 {vdd} {17*window+1.5n} 30p 30p 1n 1u)
vt18  ts18  0 pulse(0 {vdd} {18*window+1.5n} 30p 30p 1n 1u)
vt19  ts19  0 pulse(0 {vdd} {19*window+1.5n} 30p 30p 1n 1u)
vt20  ts20  0 pulse(0 {vdd} {20*window+1.5n} 30p 30p 1n 1u)
vt21  ts21  0 pulse(0 {vdd} {21*window+1.5n} 30p 30p 1n 1u)
vt22  ts22  0 pulse(0 {vdd} {22*window+1.5n} 30p 30p 1n 1u)
vt23  ts23  0 pulse(0 {vdd} {23*window+1.5n} 30p 30p 1n 1u)
vt24  ts24  0 pulse(0 {vdd} {24*window+1.5n} 30p 30p 1n 1u)
vt25  ts25  0 pulse(0 {vdd} {25*window+1.5n} 30p 30p 1n 1u)
vt26  ts26  0 pulse(0 {vdd} {26*window+1.5n} 30p 30p 1n 1u)
vt27  ts27  0 pulse(0 {vdd} {27*window+1.5n} 30p 30p 1n 1u)
vt28  ts28  0 pulse(0 {vdd} {28*window+1.5n} 30p 30p 1n 1u)
vt29  ts29  0 pulse(0 {vdd} {29*window+1.5n} 30p 30p 1n 1u)
vt30  ts30  0 pulse(0 {vdd} {30*window+1.5n} 30p 30p 1n 1u)
vt31  ts31  0 pulse(0 {vdd} {31*window+1.5n} 30p 30p 1n 1u)
xtap0   ts0   tap0   vdd 0 bench_inverter
xtap1   ts1   tap1   vdd 0 bench_inverter
xtap2   ts2   tap2   vdd 0 bench_inverter
xtap3   ts3   tap3   vdd 0 bench_inverter
xtap4   ts4   tap4   vdd 0 bench_inverter
xtap5   ts5   tap5   vdd 0 bench_inverter
xtap6   ts6   tap6   vdd 0 bench_inverter
xtap7   ts7   tap7   vdd 0 bench_inverter
xtap8   ts8   tap8   vdd 0 bench_inverter
xtap9   ts9   tap9   vdd 0 bench_inverter
xtap10  ts10  tap10  vdd 0 bench_inverter
xtap11  ts11  tap11  vdd 0 bench_inverter
xtap12  ts12  tap12  vdd 0 bench_inverter
xtap13  ts13  tap13  vdd 0 bench_inverter
xtap14  ts14  tap14  vdd 0 bench_inverter
xtap15  ts15  tap15  vdd 0 bench_inverter
xtap16  ts16  tap16  vdd 0 bench_inverter
xtap17  ts17  tap17  vdd 0 bench_inverter
xtap18  ts18  tap18  vdd 0 bench_inverter
xtap19  ts19  tap19  vdd 0 bench_inverter
xtap20  ts20  tap20  vdd 0 bench_inverter
xtap21  ts21  tap21  vdd 0 bench_inverter
xtap22  ts22  tap22  vdd 0 bench_inverter
xtap23  ts23  tap23  vdd 0 bench_inverter
xtap24  ts24  tap24  vdd 0 bench_inverter
xtap25  ts25  tap25  vdd 0 bench_inverter
xtap26  ts26  tap26  vdd 0 bench_inverter
xtap27  ts27  tap27  vdd 0 bench_inverter
xtap28  ts28  tap28  vdd 0 bench_inverter
xtap29  ts29  tap29  vdd 0 bench_inverter
xtap30  ts30  tap30  vdd 0 bench_inverter
xtap31  ts31  tap31  vdd 0 bench_inverter

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------
* Bit b of the window count, inverted by its driver.
vc0  cs0  0 pulse({vdd} 0 {1*window} 30p 30p {1*window-30p} {2*window})
vc1  cs1  0 pulse({vdd} 0 {2*window} 30p 30p {2*window-30p} {4*window})
vc2  cs2  0 pulse({vdd} 0 {4*window} 30p 30p {4*window-30p} {8*window})
vc3  cs3  0 pulse({vdd} 0 {8*window} 30p 30p {8*window-30p} {16*window})
vc4  cs4  0 pulse({vdd} 0 {16*window} 30p 30p {16*window-30p} {32*window})
xsel0 cs0 c0 vdd 0 bench_inverter
xsel1 cs1 c1 vdd 0 bench_inverter
xsel2 cs2 c2 vdd 0 bench_inverter
xsel3 cs3 c3 vdd 0 bench_inverter
xsel4 cs4 c4 vdd 0 bench_inverter

* ---------------------------------------------------------------------------
* Mux and its load
* ---------------------------------------------------------------------------
* The first fine unit loads the mux, as in the core.
xmux
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ c4 c3 c2 c1 c0 out vdd 0 coarse_mux
xload  out load_out load_f vfbb vdd 0 fine_unit
vidle  idle 0 0
rload  idle load_f 2k

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Tighten the truncation-error control (trtol 1, not 7), so the delay
* jitters by well under 0.1 ps.
.options reltol=1e-4 trtol=1
.tran 10p {32*window} 0 1n

.control
set num_threads=1
save v(out) v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mux_edges.txt v(out) v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
.endc

.end
