fine line step at every code
* ---------------------------------------------------------------------------
* fine.sp    fine step over codes 0 to 32
* ---------------------------------------------------------------------------
* One short run a code, each from the operating point at that code, then
* code 32 once more with the trigger moved by 13 ps, so the measurement shows
* its own resolution.
.include "$ROOT/cells/fine_line.spice"
.include "$ROOT/benches/bench_inverter.spice"

.param trig_at = 100p
.csparam level = {vdd}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The line holds its own forward-bias reference; vfbb is its test pin.
vdd    vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Trigger path
* ---------------------------------------------------------------------------
* A kit inverter and the mux output driver feed the line, as in the core.
vtrig  trig  0  pulse(0 {vdd} {trig_at} 30p 30p 5n 20n)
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
* Each bit is a DC source through 2 kohm, as from a logic cell, set by alter
* before its run.
ven    en_src 0 {vdd}
ren    en_src en 2k
vf0   fs0   0 dc 0
vf1   fs1   0 dc 0
vf2   fs2   0 dc 0
vf3   fs3   0 dc 0
vf4   fs4   0 dc 0
vf5   fs5   0 dc 0
vf6   fs6   0 dc 0
vf7   fs7   0 dc 0
vf8   fs8   0 dc 0
vf9   fs9   0 dc 0
vf10  fs10  0 dc 0
vf11  fs11  0 dc 0
vf12  fs12  0 dc 0
vf13  fs13  0 dc 0
vf14  fs14  0 dc 0
vf15  fs15  0 dc 0
vf16  fs16  0 dc 0
vf17  fs17  0 dc 0
vf18  fs18  0 dc 0
vf19  fs19  0 dc 0
vf20  fs20  0 dc 0
vf21  fs21  0 dc 0
vf22  fs22  0 dc 0
vf23  fs23  0 dc 0
vf24  fs24  0 dc 0
vf25  fs25  0 dc 0
vf26  fs26  0 dc 0
vf27  fs27  0 dc 0
vf28  fs28  0 dc 0
vf29  fs29  0 dc 0
vf30  fs30  0 dc 0
vf31  fs31  0 dc 0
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
* Start each code from its operating point, where vfbb is settled. In
* operation a code is held 100 ns before its trigger; one unit moves 1/32 of
* the charge of the 0 to 32 jump of fbb_recovery, whose error 100 ns after
* the jump is under 0.4 ps at every crossing, so a settled start differs by
* under 0.013 ps from a held code, and the steps, whose triggers all follow
* a one-unit change, by less.
* Resolve each run at reltol 1e-5 and trtol 1 for 4.6 ns from 100 ps before
* the trigger, as each trigger of a single long run was (design notes 2.2,
* 5.2), and stop once trig_out has risen. Keep the window longer than the
* line's delay (3.3 ns extracted at slow_cold).
* Keep the default solver: option klu moved single steps by up to 0.015 ps.
.options reltol=1e-5 trtol=1

* Start the operating point from the divider's value. Without it most codes
* took gmin stepping and one came out with vfbb at 0 V (design notes 5.5).
* The measurement checks vfbb at every trigger.
.nodeset v(vfbb)={5 * vdd / 6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let finish = 4.6e-9
let shift = 0
let stop_at = 0.9 * level

* Code 0 to 32, then 32 again with the trigger 13 ps later
* Unit -1 runs code 0 and unit 32 the repeat. Write run k at k x 10 ns, so
* fine_edges.txt is one table of 34 triggers.
foreach unit -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  if $unit ge 0
    if $unit lt 32
      alter vf$unit dc = $&level
    else
      alter @vtrig[pulse] = [ 0 $&level 113e-12 30e-12 30e-12 5e-9 20e-9 ]
    end
  end
  save v(line_in) v(trig_out) v(vdd) v(vfbb)
  stop when v(trig_out) > $&stop_at
  tran 10p $&finish 0 1n
  let time = time + shift
  wrdata fine_edges.txt v(line_in) v(trig_out) v(vdd) v(vfbb)
  set appendwrite
  unset wr_vecnames
  let shift = shift + 10e-9
  destroy all
  delete all
end
.endc

.end
