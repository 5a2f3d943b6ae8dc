* ---------------------------------------------------------------------------
* fine_unit.spice    back-gate-tuned fine delay unit
* ---------------------------------------------------------------------------
* The rising output edge is pulled up by xmp_tune, whose n-well is its own
* net (well). Switching that well from vdd to vfbb lowers the threshold and
* shortens the rise by one fine step. The falling edge is not tuned, so only
* a rising input carries the programmed delay.

.subckt fine_unit in out f vfbb vdd vss

* ---------------------------------------------------------------------------
* Restoring inverter
* ---------------------------------------------------------------------------
xmp_rest  mid  in   vdd  vdd   sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit inverter, same load as out_gate
xmn_rest  mid  in   vss  vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit inverter

* ---------------------------------------------------------------------------
* Tunable inverter
* ---------------------------------------------------------------------------
* Keep the fixed share at 1.0 um. With the drawn wiring (about 2 fF on out
* and 1.2 fF on mid) it sets the step to about 1.2 ps at tt and holds fast
* above 0.8 ps and slow_cold below 3.1 ps; 0.55 um gave 5.0 ps at slow_cold.
* The 1.0 um bin of the tunable device gives the smallest fast-to-slow_cold
* spread.
xmp_tune  out  mid  vdd  well  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ tunable pull-up, own n-well
xmp_fix   out  mid  vdd  vdd   sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fixed pull-up share, sets the step
xmn_pull  out  mid  vss  vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit pull-down, edge not tuned

* ---------------------------------------------------------------------------
* Well switch
* ---------------------------------------------------------------------------
* Take the biased well through a PMOS. An NMOS with its source at vfbb would
* have only 0.3 V of gate drive.
xmp_ctl   fb   f    vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ control inverter, static
xmn_ctl   fb   f    vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ control inverter, static
xmp_idle  well f    vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ well to vdd when f = 0
xmp_bias  well fb   vfbb vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ well to vfbb when f = 1

.ends fine_unit
