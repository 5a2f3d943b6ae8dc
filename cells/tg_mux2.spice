* ---------------------------------------------------------------------------
* tg_mux2.spice    transmission-gate 2:1 mux, y follows b when s = 1
* ---------------------------------------------------------------------------

.subckt tg_mux2 a b s sb y vdd vss

* ---------------------------------------------------------------------------
* Input a, on when s = 0
* ---------------------------------------------------------------------------
xmn_a  a  sb  y  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78  $ 4x kit, less skew under mismatch
xmp_a  a  s   y  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 4x kit, same ratio as kit inverter

* ---------------------------------------------------------------------------
* Input b, on when s = 1
* ---------------------------------------------------------------------------
xmn_b  b  s   y  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78  $ same as input a
xmp_b  b  sb  y  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ same as input a

.ends tg_mux2
