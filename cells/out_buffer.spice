* ---------------------------------------------------------------------------
* out_buffer.spice    inverting trigger driver for the pulse generator
* ---------------------------------------------------------------------------
* Three stages keep the inversion count odd, so trig_out rises for a rising
* trigger. A single stage large enough for 30 fF loads the NAND so much
* that trig_out rises in about 95 ps (20 to 80 %) at tt, against 70 ps
* here.

.subckt out_buffer a y vdd vss
xmp1  n1  a   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit size, light load on out_gate
xmn1  n1  a   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit size
xmp2  n2  n1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ twice kit, fan-out 2
xmn2  n2  n1  vss  vss  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ twice kit, fan-out 2
xmp3  y   n2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ four times kit, 30 fF at fan-out 3
xmn3  y   n2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78  $ four times kit, 30 fF at fan-out 3
.ends out_buffer
