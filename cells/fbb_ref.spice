* ---------------------------------------------------------------------------
* fbb_ref.spice    forward-bias reference at five sixths of vdd
* ---------------------------------------------------------------------------
* vfbb tracks vdd through the ratio of six equal poly units, one above and
* five below, so the forward bias is vdd / 6 (0.30 V at tt). The capacitor
* returns to vdd, so a supply step leaves the bias where it was.

.subckt fbb_ref vfbb vdd vss

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* Keep the divider near 50 uA. With 4 pF the recovery constant is about
* 20 ns, which settles a 0 to 32 code change within 100 ns.
xr_top   vdd   vfbb  vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit, upper sixth
xr_low1  vfbb  tap1  vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit
xr_low2  tap1  tap2  vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit
xr_low3  tap2  tap3  vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit
xr_low4  tap3  tap4  vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit
xr_low5  tap4  vss   vss  sky130_fd_pr__res_high_po w=0.69 l=11.9  $ 6 kohm unit

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
xc_dec1  vfbb  vdd   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF of 4
xc_dec2  vfbb  vdd   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF of 4
xc_dec3  vfbb  vdd   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF of 4
xc_dec4  vfbb  vdd   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF of 4

.ends fbb_ref
