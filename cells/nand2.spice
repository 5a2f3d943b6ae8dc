* ---------------------------------------------------------------------------
* nand2.spice    kit-size two-input NAND gate
* ---------------------------------------------------------------------------

.subckt nand2 a b y vdd vss

* Pull-up, parallel
xmpa  y     a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kit nand2_1
xmpb  y     b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kit nand2_1

* Pull-down, a next to the output
xmna  y     a  mid  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ kit nand2_1
xmnb  mid   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ kit nand2_1

.ends nand2
