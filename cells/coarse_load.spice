* ---------------------------------------------------------------------------
* coarse_load.spice    coarse cell input stage as a matched load
* ---------------------------------------------------------------------------

.subckt coarse_load in vbp vbn vdd vss

* First inverter of coarse_cell; its output drives nothing
xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ as coarse_cell
xmn1  mid  in   n1   vss  sky130_fd_pr__nfet_01v8  w=2.6   l=0.15  ad=0.754   as=0.754   pd=5.78   ps=5.78   $ as coarse_cell
xsn1  n1   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=12.0  l=0.3   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ as coarse_cell

.ends coarse_load
