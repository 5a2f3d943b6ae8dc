fine line step at every code
* ---------------------------------------------------------------------------
* fine.sp    fine step over codes 0 to 32
* ---------------------------------------------------------------------------
* A last trigger repeats code 32, so the measurement shows its own
* resolution.
.include "$ROOT/cells/fine_line.spice"
.include "$ROOT/benches/bench_inverter.spice"

.param window = 110n
.csparam window = {window}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The line holds its own forward-bias reference; vfbb is its test pin.
vdd    vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Trigger path
* ---------------------------------------------------------------------------
* A kit inverter and the mux output driver feed the line, as in the core.
vtrig  trig  0  pulse(0 {vdd} 100n 30p 30p 5n {window})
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
* Unit i is biased from window i + 1, so window k holds code k for 100 ns
* before its trigger, as in operation. Each bit comes through 2 kohm, as
* from a logic cell.
ven    en_src 0 {vdd}
ren    en_src en 2k
vf0   fs0   0 pulse(0 {vdd} {1*window} 30p 30p 10u 20u)
vf1   fs1   0 pulse(0 {vdd} {2*window} 30p 30p 10u 20u)
vf2   fs2   0 pulse(0 {vdd} {3*window} 30p 30p 10u 20u)
vf3   fs3   0 pulse(0 {vdd} {4*window} 30p 30p 10u 20u)
vf4   fs4   0 pulse(0 {vdd} {5*window} 30p 30p 10u 20u)
vf5   fs5   0 pulse(0 {vdd} {6*window} 30p 30p 10u 20u)
vf6   fs6   0 pulse(0 {vdd} {7*window} 30p 30p 10u 20u)
vf7   fs7   0 pulse(0 {vdd} {8*window} 30p 30p 10u 20u)
vf8   fs8   0 pulse(0 {vdd} {9*window} 30p 30p 10u 20u)
vf9   fs9   0 pulse(0 {vdd} {10*window} 30p 30p 10u 20u)
vf10  fs10  0 pulse(0 {vdd} {11*window} 30p 30p 10u 20u)
vf11  fs11  0 pulse(0 {vdd} {12*window} 30p 30p 10u 20u)
vf12  fs12  0 pulse(0 {vdd} {13*window} 30p 30p 10u 20u)
vf13  fs13  0 pulse(0 {vdd} {14*window} 30p 30p 10u 20u)
vf14  fs14  0 pulse(0 {vdd} {15*window} 30p 30p 10u 20u)
vf15  fs15  0 pulse(0 {vdd} {16*window} 30p 30p 10u 20u)
vf16  fs16  0 pulse(0 {vdd} {17*window} 30p 30p 10u 20u)
vf17  fs17  0 pulse(0 {vdd} {18*window} 30p 30p 10u 20u)
vf18  fs18  0 pulse(0 {vdd} {19*window} 30p 30p 10u 20u)
vf19  fs19  0 pulse(0 {vdd} {20*window} 30p 30p 10u 20u)
vf20  fs20  0 pulse(0 {vdd} {21*window} 30p 30p 10u 20u)
vf21  fs21  0 pulse(0 {vdd} {22*window} 30p 30p 10u 20u)
vf22  fs22  0 pulse(0 {vdd} {23*window} 30p 30p 10u 20u)
vf23  fs23  0 pulse(0 {vdd} {24*window} 30p 30p 10u 20u)
vf24  fs24  0 pulse(0 {vdd} {25*window} 30p 30p 10u 20u)
vf25  fs25  0 pulse(0 {vdd} {26*window} 30p 30p 10u 20u)
vf26  fs26  0 pulse(0 {vdd} {27*window} 30p 30p 10u 20u)
vf27  fs27  0 pulse(0 {vdd} {28*window} 30p 30p 10u 20u)
vf28  fs28  0 pulse(0 {vdd} {29*window} 30p 30p 10u 20u)
vf29  fs29  0 pulse(0 {vdd} {30*window} 30p 30p 10u 20u)
vf30  fs30  0 pulse(0 {vdd} {31*window} 30p 30p 10u 20u)
vf31  fs31  0 pulse(0 {vdd} {32*window} 30p 30p 10u 20u)
rf0   fs0   f0   2k
rf1   fs1   f1   2k
rf2   fs2   f2   2k
rf3   fs3   f3   2k
rf4   fs4   f4   2k
rf5   fs5   f5   2k
rf6   fs6   f6   2k
rf7   fs7   f7   2k
rf8   fs8   f8   2k
rf9   fs9   f9   2k
rf10  fs10  f10  2k
rf11  fs11  f11  2k
rf12  fs12  f12  2k
rf13  fs13  f13  2k
rf14  fs14  f14  2k
rf15  fs15  f15  2k
rf16  fs16  f16  2k
rf17  fs17  f17  2k
rf18  fs18  f18  2k
rf19  fs19  f19  2k
rf20  fs20  f20  2k
rf21  fs21  f21  2k
rf22  fs22  f22  2k
rf23  fs23  f23  2k
rf24  fs24  f24  2k
rf25  fs25  f25  2k
rf26  fs26  f26  2k
rf27  fs27  f27  2k
rf28  fs28  f28  2k
rf29  fs29  f29  2k
rf30  fs30  f30  2k
rf31  fs31  f31  2k

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Resolve each rising trigger at reltol 1e-5 and trtol 1, from 100 ps before
* it for 4.6 ns, and run the rest at the defaults. One tolerance for the
* whole run jitters the delay by up to 1 ps a trigger at fast and slow_cold,
* or takes twice as long. Keep the window longer than the line's delay (3.3 ns
* extracted at slow_cold): edges outside it moved steps by up to 7 ps.
* Keep the default solver: option klu ran 13 % faster at tt, extracted, and
* moved single steps by up to 0.015 ps.
.options reltol=1e-3 trtol=7
.param finish = {34*window}
.csparam finish = {finish}
.tran 10p {finish} 0 1n

.control
set num_threads=1
save v(line_in) v(trig_out) v(vdd)

* Tolerance windows
let starts = 100e-9 + window * vector(34)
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
wrdata fine_edges.txt v(line_in) v(trig_out) v(vdd)
.endc

.end
