* ---------------------------------------------------------------------------
* starve_mirror.spice    PMOS master and NMOS copy for the starve bias
* ---------------------------------------------------------------------------

.subckt starve_mirror vbp vbn vdd vss

* Master and copy use l=0.5 because the copy's drain sits at vbn, not at its
* gate; at l=0.15 the copy ran 7 % high at fast and 25 % low at slow_cold.

* Master diode, 48 um in all
xmp0  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ W/L 96 keeps vbp near 0.35 V at code 63, slow_cold
xmp1  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ separate instances, own mismatch
xmp2  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmp3  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58

* Copy, three times the master, so the vbn diode has the gm to settle the
* 1.9 pF of starve gates on vbn within the 12.8 ns budget
xmc0  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58  $ 3x master in all
xmc1  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc2  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc3  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc4  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc5  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc6  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc7  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc8  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc9  vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc10 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58
xmc11 vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0  l=0.5   ad=3.48    as=3.48    pd=24.58  ps=24.58

* NMOS diode, 9.3 um in all; a cell's 12 um first starve device copies it 1.29 to 1
xmn0  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78   $ sets code 18 at tt, 10 at fast, 60 at slow_cold
xmn1  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78   $ l as the cell starve devices
xmn2  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.1   l=0.3   ad=0.899   as=0.899   pd=6.78   ps=6.78

.ends starve_mirror
