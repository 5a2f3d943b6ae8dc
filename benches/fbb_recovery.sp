forward-bias recovery after a full code jump
* ---------------------------------------------------------------------------
* fbb_recovery.sp    delay error after fine code jumps
* ---------------------------------------------------------------------------
.include "$ROOT/cells/fine_line.spice"
.include "$ROOT/benches/bench_inverter.spice"

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The line holds its own forward-bias reference; vfbb is its test pin.
vdd    vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Trigger path
* ---------------------------------------------------------------------------
* A kit inverter and the mux output driver feed the line, as in the core.
* Triggers follow each code jump after 20, 40, 80 and 100 ns. The settled
* delays come from the triggers at 50 ns and 500 ns.
vtrig  trig  0  pwl(0 0 50n 0 50.03n {vdd} 55n {vdd} 55.03n 0 120n 0 120.03n {vdd} 125n {vdd} 
+ 125.03n 0 140n 0 140.03n {vdd} 145n {vdd} 145.03n 0 180n 0 180.03n {vdd} 185n {vdd} 185.03n 0 
+ 200n 0 200.03n {vdd} 205n {vdd} 205.03n 0 500n 0 500.03n {vdd} 505n {vdd} 505.03n 0 620n 0 
+ 620.03n {vdd} 625n {vdd} 625.03n 0 640n 0 640.03n {vdd} 645n {vdd} 645.03n 0 680n 0 680.03n {vdd} 
+ 685n {vdd} 685.03n 0 700n 0 700.03n {vdd} 705n {vdd} 705.03n 0 )
xsource  trig trig_b vdd 0 bench_inverter
xdrive   trig_b line_in vdd 0 mux_buffer
cw_in    line_in 0 5f     $ wire 50 um from the mux

* ---------------------------------------------------------------------------
* Fine line and output
* ---------------------------------------------------------------------------
xline  line_in line_out
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vfbb vdd 0 fine_line
xgate  line_out en gate_out vdd 0 out_gate
xbuf   gate_out trig_out vdd 0 out_buffer
cload  trig_out 0 30f     $ pulse generator input

* ---------------------------------------------------------------------------
* Enable and fine code
* ---------------------------------------------------------------------------
ven    en_src 0 {vdd}
ren    en_src en 2k
* The code jumps from 0 to 32 at 100 ns and back at 600 ns.
vcode  fs_all 0 pwl(0 0 100n 0 100.03n {vdd} 600n {vdd} 600.03n 0)
rf0   fs_all f0   2k
rf1   fs_all f1   2k
rf2   fs_all f2   2k
rf3   fs_all f3   2k
rf4   fs_all f4   2k
rf5   fs_all f5   2k
rf6   fs_all f6   2k
rf7   fs_all f7   2k
rf8   fs_all f8   2k
rf9   fs_all f9   2k
rf10  fs_all f10  2k
rf11  fs_all f11  2k
rf12  fs_all f12  2k
rf13  fs_all f13  2k
rf14  fs_all f14  2k
rf15  fs_all f15  2k
rf16  fs_all f16  2k
rf17  fs_all f17  2k
rf18  fs_all f18  2k
rf19  fs_all f19  2k
rf20  fs_all f20  2k
rf21  fs_all f21  2k
rf22  fs_all f22  2k
rf23  fs_all f23  2k
rf24  fs_all f24  2k
rf25  fs_all f25  2k
rf26  fs_all f26  2k
rf27  fs_all f27  2k
rf28  fs_all f28  2k
rf29  fs_all f29  2k
rf30  fs_all f30  2k
rf31  fs_all f31  2k

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Resolve each rising trigger at reltol 1e-5 and trtol 1, from 100 ps before
* it for 4.6 ns, and run the rest at the defaults. One tolerance for the
* whole run jitters the delay by up to 1 ps a trigger at fast and slow_cold,
* or takes twice as long. Keep the window longer than the line's delay (3.3 ns
* extracted at slow_cold): edges outside it moved steps by up to 7 ps.
.options reltol=1e-3 trtol=7
.param finish = 708n
.csparam finish = {finish}
.tran 10p {finish} 0 1n

.control
set num_threads=1
save v(line_in) v(trig_out) v(vdd)

* Tolerance windows
compose starts values 50e-9 120e-9 140e-9 180e-9 200e-9 500e-9 620e-9 640e-9 680e-9 700e-9
let opens = starts - 100e-12
let shuts = opens + 4.6e-9
let trigger = 0
while trigger < length(starts)
  let t_on = opens[trigger]
  let t_off = shuts[trigger]
  stop when time = $&t_on
  stop when time = $&t_off
  let trigger = trigger + 1
end

* Edges
* Choose the tolerance from the time reached, so a window boundary that the
* run steps over costs accuracy for one segment and never restarts the run.
option reltol=1e-3 trtol=7
run
let now = time[length(time) - 1]
while now < finish - 1e-12
  let inside = vecmax((now ge opens - 1e-13) * (now lt shuts - 1e-13))
  if inside > 0
    option reltol=1e-5 trtol=1
  else
    option reltol=1e-3 trtol=7
  end
  resume
  let now = time[length(time) - 1]
end

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fbb_recovery_edges.txt v(line_in) v(trig_out) v(vdd)
.endc

.end
