* ---------------------------------------------------------------------------
* input_select.spice    transmission-gate select of trigger or reference
* ---------------------------------------------------------------------------

.subckt input_select trig ref sel out vdd vss

* Select complement
xmpi  sel_b  sel    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kit inv_1, static
xmni  sel_b  sel    vss   vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ kit inv_1, static

* Reference gate, on while sel = 1
xmnr  out    sel    ref   vss  sky130_fd_pr__nfet_01v8  w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78  ps=5.78   $ 4x, edge into a 3x cell input
xmpr  out    sel_b  ref   vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 4x, passes the full high level

* Trigger gate, on while sel = 0
xmnt  out    sel_b  trig  vss  sky130_fd_pr__nfet_01v8  w=2.6   l=0.15  ad=0.754  as=0.754  pd=5.78  ps=5.78   $ as reference gate
xmpt  out    sel    trig  vdd  sky130_fd_pr__pfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ as reference gate

cwire_out  out  vss  1f     $ wire, 10 um to the next stage

.ends input_select
