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
* Keep the fixed share at 0.55 um. It sets the step to about 1.2 ps at tt
* and holds fast above 0.6 ps and slow_cold below 3.5 ps. The 1.0 um bin
* of the tunable device gives the smallest fast-to-slow_cold spread.
xmp_tune  out  mid  vdd  well  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ tunable pull-up, own n-well
xmp_fix   out  mid  vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ fixed pull-up share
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

* ---------------------------------------------------------------------------
* Estimated parasitics
* ---------------------------------------------------------------------------
* The kit models no n-well junction, so it is estimated here. Drop it from
* an extracted netlist, which carries the well junction itself.
cwell     well vss  2f                                                                        $ wire 5 um and well junction, estimate

.ends fine_unit
