fine unit step under mismatch
* ---------------------------------------------------------------------------
* fine_mc.sp    step of unit 15 under mismatch
* ---------------------------------------------------------------------------
* Units 0 to 14 stay biased and unit 15 is biased between the two triggers,
* so the step is that of one unit in the middle of the line. The seed comes
* from the run.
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
* Trigger 300 ns after the start: in 6 of 30 samples the operating point came
* out of dynamic gmin stepping in a state that relaxes with about 26 ns, and
* moved the first delay by 30 ps at 5 ns and by 0.8 ps at 100 ns.
vtrig  trig  0  pulse(0 {vdd} 300n 30p 30p 3n 105n)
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
vbiased  fs_on    0  {vdd}
vidle    fs_off   0  0
vstep    fs_step  0  pulse(0 {vdd} 305n 30p 30p 1u 2u)
rf0   fs_on    f0   2k
rf1   fs_on    f1   2k
rf2   fs_on    f2   2k
rf3   fs_on    f3   2k
rf4   fs_on    f4   2k
rf5   fs_on    f5   2k
rf6   fs_on    f6   2k
rf7   fs_on    f7   2k
rf8   fs_on    f8   2k
rf9   fs_on    f9   2k
rf10  fs_on    f10  2k
rf11  fs_on    f11  2k
rf12  fs_on    f12  2k
rf13  fs_on    f13  2k
rf14  fs_on    f14  2k
rf15  fs_step  f15  2k
rf16  fs_off   f16  2k
rf17  fs_off   f17  2k
rf18  fs_off   f18  2k
rf19  fs_off   f19  2k
rf20  fs_off   f20  2k
rf21  fs_off   f21  2k
rf22  fs_off   f22  2k
rf23  fs_off   f23  2k
rf24  fs_off   f24  2k
rf25  fs_off   f25  2k
rf26  fs_off   f26  2k
rf27  fs_off   f27  2k
rf28  fs_off   f28  2k
rf29  fs_off   f29  2k
rf30  fs_off   f30  2k
rf31  fs_off   f31  2k

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Resolve each rising trigger at reltol 1e-5 and trtol 1, from 100 ps before
* it for 4.6 ns, and run the rest at the defaults. One tolerance for the
* whole run jitters the delay by up to 1 ps a trigger at fast and slow_cold,
* or takes twice as long. Keep the window longer than the line's delay (3.3 ns
* extracted at slow_cold): edges outside it moved steps by up to 7 ps.
.options reltol=1e-3 trtol=7
.param finish = 411n
.csparam finish = {finish}
.tran 10p {finish} 0 1n

.control
set num_threads=1
save v(line_in) v(trig_out) v(vdd)

* Tolerance windows
compose starts values 300e-9 405e-9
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
wrdata fine_mc_edges.txt v(line_in) v(trig_out) v(vdd)
.endc

.end
