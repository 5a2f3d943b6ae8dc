fine unit step under mismatch
* ---------------------------------------------------------------------------
* fine_mc.sp    step of unit 15 under mismatch
* ---------------------------------------------------------------------------
* Units 0 to 14 stay biased and unit 15 is biased for the second of two
* runs, so the step is that of one unit in the middle of the line. The seed
* comes from the run.
.include "$ROOT/cells/fine_line.spice"
.include "$ROOT/benches/bench_inverter.spice"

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
vtrig  trig  0  pulse(0 {vdd} 100p 30p 30p 5n 20n)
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
vstep    fs_step  0  dc 0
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
* Run unit 15 off, then on, each from its operating point, as fine.sp runs
* every code: vfbb starts settled. Resolve each run at reltol 1e-5 and
* trtol 1 for 4.6 ns from 100 ps before the trigger (design notes 2.2, 5.2),
* and stop once trig_out has risen.
.options reltol=1e-5 trtol=1

* Start the operating point from the divider's value. Without it samples
* took dynamic gmin stepping and came out with vfbb relaxing over 26 ns
* (design notes 6.7). The measurement checks vfbb at both triggers.
.nodeset v(vfbb)={5 * vdd / 6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let finish = 4.6e-9
let shift = 0
let stop_at = 0.9 * level

* Unit 15 off, then on
* Write the second run 10 ns after the first, so fine_mc_edges.txt is one
* table of two triggers.
foreach biased 0 1
  if $biased eq 1
    alter vstep dc = $&level
  end
  save v(line_in) v(trig_out) v(vdd) v(vfbb)
  stop when v(trig_out) > $&stop_at
  tran 10p $&finish 0 1n
  let time = time + shift
  wrdata fine_mc_edges.txt v(line_in) v(trig_out) v(vdd) v(vfbb)
  set appendwrite
  unset wr_vecnames
  let shift = shift + 10e-9
  destroy all
  delete all
end
.endc

.end
