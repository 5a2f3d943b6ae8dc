* ---------------------------------------------------------------------------
* starve_mirror.spice    PMOS master and NMOS copy for the starve bias
* ---------------------------------------------------------------------------

.subckt starve_mirror vbp vbn vdd vss

* Master and copy use l=0.5 because the copy's drain sits at vbn, not at its
* gate; at l=0.15 the copy ran 7 % high at fast and 25 % low at slow_cold.

* Master diode, 96 um in all
xmp0  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ W/L 192 keeps vbp near 0.41 V at code 63, slow_cold
xmp1  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ separate instances, own mismatch
xmp2  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ 96 um, half the mismatch share of 48 um
xmp3  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmp4  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmp5  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmp6  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmp7  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58

* Copy, 3.35 times the master, so the vbn diode has the gm to settle the
* 1.9 pF of starve gates on vbn within the 12.8 ns budget. With the DAC's
* 25-unit base on its 29-unit diode the ratio centres the code window: 8 %
* of current spare at code 63 at slow_cold with 36 uA and at code 0 at
* fast_hot with 44 uA.
xmc0  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58  $ 322 um, 3.35x master
xmc1  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc2  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc3  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc4  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc5  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc6  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc7  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc8  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc9  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc10 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc11 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc12 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc13 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc14 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc15 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc16 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc17 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc18 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc19 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc20 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc21 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc22 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc23 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc24 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc25 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc26 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58
xmc27 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.5  l=0.5   ad=3.335   as=3.335   pd=23.58  ps=23.58

* NMOS diode, 9.3 um in all; a cell's 12 um first starve device copies it 1.29 to 1
xmn0  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78   $ with the copy and the DAC, code 15 at tt, 4 at fast_hot, 48 at slow_cold
xmn1  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78   $ l as the cell starve devices
xmn2  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78

.ends starve_mirror
