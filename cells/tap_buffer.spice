* ---------------------------------------------------------------------------
* tap_buffer.spice    inverter on one chain tap, strong fall
* ---------------------------------------------------------------------------

.subckt tap_buffer in out vdd vss

* The tap falls on the trigger edge, so the NMOS sets the tap-to-tap skew
* under mismatch; the PMOS only restores the tap between triggers.
xmp  out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ smallest bin, restore only
xmn  out  in  vss  vss  sky130_fd_pr__nfet_01v8  w=1.23  l=0.15  ad=0.3567  as=0.3567  pd=3.04  ps=3.04  $ 1.9x kit; the pair keeps the kit input load on the cell

.ends tap_buffer
