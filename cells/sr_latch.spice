* ---------------------------------------------------------------------------
* sr_latch.spice    set-reset latch with direct drive and weak keeper
* ---------------------------------------------------------------------------
* s_b low sets q, r_b low clears it, both high hold. A set reaches q in one
* gate and a clear in two. The keeper holds q through the precharge and
* gives way to either drive.

.subckt sr_latch s_b r_b q qb vdd vss

* Input inverters, skewed to switch early as s_b or r_b falls
xmpsi  set    s_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ fast rise
xmnsi  set    s_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ light comparator load
xmpri  reset  r_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as set side
xmnri  reset  r_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as set side

* Output drive
xmpq   q      s_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58   $ set in one gate
xmnq   q      reset  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18  ps=3.18   $ clear, 2x kit
xmpqb  qb     r_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58   $ as q side
xmnqb  qb     set    vss  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18  ps=3.18   $ as q side

* Keeper, cross-coupled and weak
xmpkq  q      qb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, gives way
xmnkq  q      qb     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, gives way
xmpkb  qb     q      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, gives way
xmnkb  qb     q      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long, gives way

.ends sr_latch
