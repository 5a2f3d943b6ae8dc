* ---------------------------------------------------------------------------
* tap_buffer.spice    kit-size inverter on one chain tap
* ---------------------------------------------------------------------------

.subckt tap_buffer in out vdd vss

xmp  out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ kit inv_1
xmn  out  in  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88  $ kit inv_1

.ends tap_buffer
