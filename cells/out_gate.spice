* ---------------------------------------------------------------------------
* out_gate.spice    trigger output enable, latched while a is low
* ---------------------------------------------------------------------------
* en reaches the NAND through a latch that is open only while a is low, so
* out_en can't change while a pulse is at the gate. A rise of en during a
* pulse would start trig_out mid-pulse, and a fall would cut it to a runt.
* Input a sees the NAND input plus one minimum inverter.

.subckt out_gate a en y vdd vss

* ---------------------------------------------------------------------------
* Latch clocks from the gate input
* ---------------------------------------------------------------------------
xmp_ckb  ab    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on the last fine unit
xmn_ckb  ab    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmp_ck   ak    ab   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmn_ck   ak    ab   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ---------------------------------------------------------------------------
* Enable latch
* ---------------------------------------------------------------------------
* Pass en while a is low
xmn_pass hold  ab   en   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, en is static
xmp_pass hold  ak   en   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmp_enb  enb   hold vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmn_enb  enb   hold vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmp_enl  enl   enb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one NAND input
xmn_enl  enl   enb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
* Hold while a is high
xmn_keep hold  ak   enl  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmp_keep hold  ab   enl  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ---------------------------------------------------------------------------
* Output NAND
* ---------------------------------------------------------------------------
xmp_a    y     a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit NAND2 width
xmp_en   y     enl  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kit NAND2 width
xmn_a    y     a    mid  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit NAND2 width, a next to the output
xmn_en   mid   enl  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ kit NAND2 width, static input at the rail

.ends out_gate
