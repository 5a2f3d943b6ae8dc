* ---------------------------------------------------------------------------
* out_gate.spice    NAND2 output enable of the trigger
* ---------------------------------------------------------------------------
* Input a presents the same gate load as a fine unit, so the last unit of
* the line steps like the others.

.subckt out_gate a en y vdd vss
xmp_a   y     a   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit NAND2 width
xmp_en  y     en  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit NAND2 width
xmn_a   y     a   mid  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit NAND2 width, a next to the output
xmn_en  mid   en  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit NAND2 width, static input at the rail
.ends out_gate
