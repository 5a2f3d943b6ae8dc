* ---------------------------------------------------------------------------
* mux_buffer.spice    inverting rebuffer and driver of the mux tree
* ---------------------------------------------------------------------------

.subckt mux_buffer a y vdd vss
xmp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ three times kit, two TG levels and 80 um
xmn  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ three times kit, same ratio as kit
.ends mux_buffer
