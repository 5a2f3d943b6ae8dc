* ---------------------------------------------------------------------------
* strongarm.spice    StrongARM latch comparator
* ---------------------------------------------------------------------------
* outn falls when inp wins the race against inn after the rising clk edge.
* The detector drives inn from clk, so inp carries a copy of the tail and
* precharge gates and both driving gates see the same load.

.subckt strongarm clk inp inn outp outn vdd vss

* Tail
xmtail  tail   clk   vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ light clk load, sharper clk edge

* Input pair, separate instances
xminp   sidep  inp   tail   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ full-swing inputs
xminn   siden  inn   tail   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ full-swing inputs

* Cross-coupled latch
xmlnn   outn   outp  sidep  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ regeneration, wider only adds load
xmlnp   outp   outn  siden  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ regeneration, wider only adds load
xmlpn   outn   outp  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ regeneration
xmlpp   outp   outn  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ regeneration

* Precharge, outputs only
* Leave the sides unprecharged: they rest a threshold below vdd, so the
* latch starts to regenerate as soon as the tail conducts.
xmron   outn   clk   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ light clk load
xmrop   outp   clk   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ light clk load

* Dummy load on inp, a copy of the tail and precharge gates
xmdt    vss    inp   vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ as xmtail
xmdon   vdd    inp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xmron
xmdop   vdd    inp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xmrop

.ends strongarm
