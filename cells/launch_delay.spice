* ---------------------------------------------------------------------------
* launch_delay.spice    launch buffer ahead of coarse cell 0
* ---------------------------------------------------------------------------
* Both the chain and the detector clock branch hold one of these ahead of
* their cell 0, so its delay cancels from the calibrated span at every corner.

.subckt launch_delay in out vdd vss

xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ kit inv_1, light load on the select
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ kit inv_1
xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0   l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 3x kit, drives a cell input
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=1.95  l=0.15  ad=0.5655 as=0.5655 pd=4.48  ps=4.48   $ 3x kit

cwire_mid  mid  vss  1f     $ wire, 10 um

.ends launch_delay
