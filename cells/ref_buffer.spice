* ---------------------------------------------------------------------------
* ref_buffer.spice    reference buffer split into two equal branches
* ---------------------------------------------------------------------------

.subckt ref_buffer in launch pdclk vdd vss

* First stage
xmp1  mid     in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ drives two 6x stages
xmn1  mid     in   vss  vss  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ drives two 6x stages

* Launch branch
xmp2  launch  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ 3x cell input behind the select
xmn2  launch  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 3x cell input behind the select

* PD clock branch, a copy of the launch branch
xmp3  pdclk   mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ as launch branch
xmn3  pdclk   mid  vss  vss  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ as launch branch

* Wire loads, equal on both branches
cwire_mid     mid     vss  1f     $ wire, 10 um between the stages
cwire_launch  launch  vss  1f     $ wire, 10 um to the select
cwire_pdclk   pdclk   vss  1f     $ wire, 10 um to the select

.ends ref_buffer
