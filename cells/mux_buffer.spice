* ---------------------------------------------------------------------------
* mux_buffer.spice    inverting rebuffer and driver of the mux tree
* ---------------------------------------------------------------------------

.subckt mux_buffer a y vdd vss
xmp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 5x kit, drives two parallel 4x gates and wire; less mismatch in the path
xmn  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08  ps=7.08   $ 5x kit, same ratio as kit
.ends mux_buffer
