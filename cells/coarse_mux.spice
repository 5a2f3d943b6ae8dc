* ---------------------------------------------------------------------------
* coarse_mux.spice    32:1 transmission-gate tap mux
* ---------------------------------------------------------------------------
* Three inversions lie on every path (rebuffers after levels 1 and 3, and the
* output driver), so out is in phase with the chain and opposite to the taps.
* Each tap buffer drives one level alone: it keeps the kit input load on the
* chain, and behind two levels its slow edge set the step error under
* mismatch. Levels 2 to 5 and the rebuffers after level 3 are two cells in
* parallel, each with its own mismatch draw: the step from tap 15 to 16
* crosses every level of two paths.
* Every path crosses the same cells and the same estimated wire, so the tap
* skew is set by mismatch alone. Wire lengths assume a 10 um tap pitch.

.subckt coarse_mux
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ c4 c3 c2 c1 c0 out vdd vss

* ---------------------------------------------------------------------------
* Select drivers
* ---------------------------------------------------------------------------
* Drive both polarities from inside, so the external select inverter sees
* one gate whatever the fan-out of its level.
xsel_inv0  c0   sb0  vdd vss mux_buffer
xsel_buf0  sb0  s0   vdd vss mux_buffer
xsel_inv1  c1   sb1  vdd vss mux_buffer
xsel_buf1  sb1  s1   vdd vss mux_buffer
xsel_inv2  c2   sb2  vdd vss mux_buffer
xsel_buf2  sb2  s2   vdd vss mux_buffer
xsel_inv3  c3   sb3  vdd vss mux_buffer
xsel_buf3  sb3  s3   vdd vss mux_buffer
xsel_inv4  c4   sb4  vdd vss mux_buffer
xsel_buf4  sb4  s4   vdd vss mux_buffer

* ---------------------------------------------------------------------------
* Level 1, c0 at the leaves, and rebuffer
* ---------------------------------------------------------------------------
xlevel1_0    tap0   tap1   s0 sb0 l1_0   vdd vss tg_mux2
xlevel1_1    tap2   tap3   s0 sb0 l1_1   vdd vss tg_mux2
xlevel1_2    tap4   tap5   s0 sb0 l1_2   vdd vss tg_mux2
xlevel1_3    tap6   tap7   s0 sb0 l1_3   vdd vss tg_mux2
xlevel1_4    tap8   tap9   s0 sb0 l1_4   vdd vss tg_mux2
xlevel1_5    tap10  tap11  s0 sb0 l1_5   vdd vss tg_mux2
xlevel1_6    tap12  tap13  s0 sb0 l1_6   vdd vss tg_mux2
xlevel1_7    tap14  tap15  s0 sb0 l1_7   vdd vss tg_mux2
xlevel1_8    tap16  tap17  s0 sb0 l1_8   vdd vss tg_mux2
xlevel1_9    tap18  tap19  s0 sb0 l1_9   vdd vss tg_mux2
xlevel1_10   tap20  tap21  s0 sb0 l1_10  vdd vss tg_mux2
xlevel1_11   tap22  tap23  s0 sb0 l1_11  vdd vss tg_mux2
xlevel1_12   tap24  tap25  s0 sb0 l1_12  vdd vss tg_mux2
xlevel1_13   tap26  tap27  s0 sb0 l1_13  vdd vss tg_mux2
xlevel1_14   tap28  tap29  s0 sb0 l1_14  vdd vss tg_mux2
xlevel1_15   tap30  tap31  s0 sb0 l1_15  vdd vss tg_mux2
xrebuf1_0    l1_0   r1_0   vdd vss mux_buffer
xrebuf1_1    l1_1   r1_1   vdd vss mux_buffer
xrebuf1_2    l1_2   r1_2   vdd vss mux_buffer
xrebuf1_3    l1_3   r1_3   vdd vss mux_buffer
xrebuf1_4    l1_4   r1_4   vdd vss mux_buffer
xrebuf1_5    l1_5   r1_5   vdd vss mux_buffer
xrebuf1_6    l1_6   r1_6   vdd vss mux_buffer
xrebuf1_7    l1_7   r1_7   vdd vss mux_buffer
xrebuf1_8    l1_8   r1_8   vdd vss mux_buffer
xrebuf1_9    l1_9   r1_9   vdd vss mux_buffer
xrebuf1_10   l1_10  r1_10  vdd vss mux_buffer
xrebuf1_11   l1_11  r1_11  vdd vss mux_buffer
xrebuf1_12   l1_12  r1_12  vdd vss mux_buffer
xrebuf1_13   l1_13  r1_13  vdd vss mux_buffer
xrebuf1_14   l1_14  r1_14  vdd vss mux_buffer
xrebuf1_15   l1_15  r1_15  vdd vss mux_buffer

* ---------------------------------------------------------------------------
* Levels 2 and 3 and rebuffer
* ---------------------------------------------------------------------------
xlevel2_0a   r1_0   r1_1   s1 sb1 l2_0   vdd vss tg_mux2
xlevel2_0b   r1_0   r1_1   s1 sb1 l2_0   vdd vss tg_mux2
xlevel2_1a   r1_2   r1_3   s1 sb1 l2_1   vdd vss tg_mux2
xlevel2_1b   r1_2   r1_3   s1 sb1 l2_1   vdd vss tg_mux2
xlevel2_2a   r1_4   r1_5   s1 sb1 l2_2   vdd vss tg_mux2
xlevel2_2b   r1_4   r1_5   s1 sb1 l2_2   vdd vss tg_mux2
xlevel2_3a   r1_6   r1_7   s1 sb1 l2_3   vdd vss tg_mux2
xlevel2_3b   r1_6   r1_7   s1 sb1 l2_3   vdd vss tg_mux2
xlevel2_4a   r1_8   r1_9   s1 sb1 l2_4   vdd vss tg_mux2
xlevel2_4b   r1_8   r1_9   s1 sb1 l2_4   vdd vss tg_mux2
xlevel2_5a   r1_10  r1_11  s1 sb1 l2_5   vdd vss tg_mux2
xlevel2_5b   r1_10  r1_11  s1 sb1 l2_5   vdd vss tg_mux2
xlevel2_6a   r1_12  r1_13  s1 sb1 l2_6   vdd vss tg_mux2
xlevel2_6b   r1_12  r1_13  s1 sb1 l2_6   vdd vss tg_mux2
xlevel2_7a   r1_14  r1_15  s1 sb1 l2_7   vdd vss tg_mux2
xlevel2_7b   r1_14  r1_15  s1 sb1 l2_7   vdd vss tg_mux2
xlevel3_0a   l2_0   l2_1   s2 sb2 l3_0   vdd vss tg_mux2
xlevel3_0b   l2_0   l2_1   s2 sb2 l3_0   vdd vss tg_mux2
xlevel3_1a   l2_2   l2_3   s2 sb2 l3_1   vdd vss tg_mux2
xlevel3_1b   l2_2   l2_3   s2 sb2 l3_1   vdd vss tg_mux2
xlevel3_2a   l2_4   l2_5   s2 sb2 l3_2   vdd vss tg_mux2
xlevel3_2b   l2_4   l2_5   s2 sb2 l3_2   vdd vss tg_mux2
xlevel3_3a   l2_6   l2_7   s2 sb2 l3_3   vdd vss tg_mux2
xlevel3_3b   l2_6   l2_7   s2 sb2 l3_3   vdd vss tg_mux2
xrebuf3_0a   l3_0   r3_0   vdd vss mux_buffer
xrebuf3_0b   l3_0   r3_0   vdd vss mux_buffer
xrebuf3_1a   l3_1   r3_1   vdd vss mux_buffer
xrebuf3_1b   l3_1   r3_1   vdd vss mux_buffer
xrebuf3_2a   l3_2   r3_2   vdd vss mux_buffer
xrebuf3_2b   l3_2   r3_2   vdd vss mux_buffer
xrebuf3_3a   l3_3   r3_3   vdd vss mux_buffer
xrebuf3_3b   l3_3   r3_3   vdd vss mux_buffer

* ---------------------------------------------------------------------------
* Levels 4 and 5 and output driver
* ---------------------------------------------------------------------------
xlevel4_0a   r3_0   r3_1   s3 sb3 l4_0   vdd vss tg_mux2
xlevel4_0b   r3_0   r3_1   s3 sb3 l4_0   vdd vss tg_mux2
xlevel4_1a   r3_2   r3_3   s3 sb3 l4_1   vdd vss tg_mux2
xlevel4_1b   r3_2   r3_3   s3 sb3 l4_1   vdd vss tg_mux2
xlevel5_0a   l4_0   l4_1   s4 sb4 l5_0   vdd vss tg_mux2
xlevel5_0b   l4_0   l4_1   s4 sb4 l5_0   vdd vss tg_mux2
xdriver      l5_0   out    vdd vss mux_buffer

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* Give the two inputs of every mux equal routes, so no tap is favoured.
cw_tap0    tap0   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap1    tap1   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap2    tap2   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap3    tap3   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap4    tap4   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap5    tap5   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap6    tap6   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap7    tap7   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap8    tap8   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap9    tap9   vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap10   tap10  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap11   tap11  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap12   tap12  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap13   tap13  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap14   tap14  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap15   tap15  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap16   tap16  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap17   tap17  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap18   tap18  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap19   tap19  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap20   tap20  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap21   tap21  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap22   tap22  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap23   tap23  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap24   tap24  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap25   tap25  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap26   tap26  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap27   tap27  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap28   tap28  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap29   tap29  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap30   tap30  vss 3f    $ wire 30 um, tap buffer to leaf
cw_tap31   tap31  vss 3f    $ wire 30 um, tap buffer to leaf
cw_l1_0    l1_0   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_1    l1_1   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_2    l1_2   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_3    l1_3   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_4    l1_4   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_5    l1_5   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_6    l1_6   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_7    l1_7   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_8    l1_8   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_9    l1_9   vss 0.2f  $ wire 2 um to rebuffer
cw_l1_10   l1_10  vss 0.2f  $ wire 2 um to rebuffer
cw_l1_11   l1_11  vss 0.2f  $ wire 2 um to rebuffer
cw_l1_12   l1_12  vss 0.2f  $ wire 2 um to rebuffer
cw_l1_13   l1_13  vss 0.2f  $ wire 2 um to rebuffer
cw_l1_14   l1_14  vss 0.2f  $ wire 2 um to rebuffer
cw_l1_15   l1_15  vss 0.2f  $ wire 2 um to rebuffer
cw_r1_0    r1_0   vss 1f    $ wire 10 um
cw_r1_1    r1_1   vss 1f    $ wire 10 um
cw_r1_2    r1_2   vss 1f    $ wire 10 um
cw_r1_3    r1_3   vss 1f    $ wire 10 um
cw_r1_4    r1_4   vss 1f    $ wire 10 um
cw_r1_5    r1_5   vss 1f    $ wire 10 um
cw_r1_6    r1_6   vss 1f    $ wire 10 um
cw_r1_7    r1_7   vss 1f    $ wire 10 um
cw_r1_8    r1_8   vss 1f    $ wire 10 um
cw_r1_9    r1_9   vss 1f    $ wire 10 um
cw_r1_10   r1_10  vss 1f    $ wire 10 um
cw_r1_11   r1_11  vss 1f    $ wire 10 um
cw_r1_12   r1_12  vss 1f    $ wire 10 um
cw_r1_13   r1_13  vss 1f    $ wire 10 um
cw_r1_14   r1_14  vss 1f    $ wire 10 um
cw_r1_15   r1_15  vss 1f    $ wire 10 um
cw_l2_0    l2_0   vss 2f    $ wire 20 um
cw_l2_1    l2_1   vss 2f    $ wire 20 um
cw_l2_2    l2_2   vss 2f    $ wire 20 um
cw_l2_3    l2_3   vss 2f    $ wire 20 um
cw_l2_4    l2_4   vss 2f    $ wire 20 um
cw_l2_5    l2_5   vss 2f    $ wire 20 um
cw_l2_6    l2_6   vss 2f    $ wire 20 um
cw_l2_7    l2_7   vss 2f    $ wire 20 um
cw_l3_0    l3_0   vss 0.2f  $ wire 2 um to rebuffer
cw_l3_1    l3_1   vss 0.2f  $ wire 2 um to rebuffer
cw_l3_2    l3_2   vss 0.2f  $ wire 2 um to rebuffer
cw_l3_3    l3_3   vss 0.2f  $ wire 2 um to rebuffer
cw_r3_0    r3_0   vss 4f    $ wire 40 um
cw_r3_1    r3_1   vss 4f    $ wire 40 um
cw_r3_2    r3_2   vss 4f    $ wire 40 um
cw_r3_3    r3_3   vss 4f    $ wire 40 um
cw_l4_0    l4_0   vss 8f    $ wire 80 um
cw_l4_1    l4_1   vss 8f    $ wire 80 um
cw_l5_0    l5_0   vss 0.2f  $ wire 2 um to driver
cw_out     out    vss 5f    $ wire 50 um to fine_line
cw_s0      s0     vss 30f   $ wire 300 um, select
cw_sb0     sb0    vss 30f   $ wire 300 um, select
cw_s1      s1     vss 28f   $ wire 280 um, select
cw_sb1     sb1    vss 28f   $ wire 280 um, select
cw_s2      s2     vss 24f   $ wire 240 um, select
cw_sb2     sb2    vss 24f   $ wire 240 um, select
cw_s3      s3     vss 16f   $ wire 160 um, select
cw_sb3     sb3    vss 16f   $ wire 160 um, select
cw_s4      s4     vss 1f    $ wire 10 um, select
cw_sb4     sb4    vss 1f    $ wire 10 um, select

.ends coarse_mux
