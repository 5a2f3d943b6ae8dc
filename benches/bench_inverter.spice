* ---------------------------------------------------------------------------
* bench_inverter.spice    kit-size inverter that drives bench signals
* ---------------------------------------------------------------------------

.subckt bench_inverter a y supply vss
xmp  y  a  supply  supply  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   $ kit inv_1
xmn  y  a  vss     vss     sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88   $ kit inv_1
.ends bench_inverter
