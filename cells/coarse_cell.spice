* ---------------------------------------------------------------------------
* coarse_cell.spice    current-starved dual-inverter delay cell
* ---------------------------------------------------------------------------

.subckt coarse_cell in out vbp vbn vdd vss

* Both inverters are starved below only, and the second is the first scaled
* by 1.2, so each sees the same load per unit of drive. Every edge then makes
* one starved fall and one unstarved rise, and rise and fall stay equal at
* every corner with no vbp against vbn balance. vbp is not used.

* First inverter
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ strong pull-up, shortens the dead zone at slow_cold
xmn1  mid  in   n1   vss  sky130_fd_pr__nfet_01v8  w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ 4x kit switch, small drop at the slow-corner current
xsn1  n1   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=12.0  l=0.3   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ l=0.3 holds the copy ratio within 5 % over corners

* Second inverter, drives the next cell, a tap buffer and the wire
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.2   l=0.15  ad=2.088   as=2.088   pd=14.98  ps=14.98  $ 1.2x, equal fanout for both inverters
xmn2  out  mid  n2   vss  sky130_fd_pr__nfet_01v8  w=3.12  l=0.15  ad=0.9048  as=0.9048  pd=6.82   ps=6.82   $ 1.2x first inverter
xsn2  n2   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=14.4  l=0.3   ad=4.176   as=4.176   pd=29.38  ps=29.38  $ 1.2x first inverter

.ends coarse_cell
