* ---------------------------------------------------------------------------
* tail_buffer.spice    line tail flag for the code register
* ---------------------------------------------------------------------------

.subckt tail_buffer in out vdd vss

* Sits on tap32 beside the detector input, and a copy on the clock branch
* keeps both detector inputs equally loaded. The flag only has to fall
* before the next trigger, so the smallest devices serve.
xmp  out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ smallest bin, light tap load
xmn  out  in  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ smallest bin

.ends tail_buffer
