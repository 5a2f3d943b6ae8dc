* ---------------------------------------------------------------------------
* tg_mux2.spice    transmission-gate 2:1 mux, y follows b when s = 1
* ---------------------------------------------------------------------------

.subckt tg_mux2 a b s sb y vdd vss

* ---------------------------------------------------------------------------
* Input a, on when s = 0
* ---------------------------------------------------------------------------
xmn_a  a  sb  y  vss  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ twice kit, less skew under mismatch
xmp_a  a  s   y  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ twice kit, same ratio as kit inverter

* ---------------------------------------------------------------------------
* Input b, on when s = 1
* ---------------------------------------------------------------------------
xmn_b  b  s   y  vss  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18  $ same as input a
xmp_b  b  sb  y  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as input a

.ends tg_mux2
