* ---------------------------------------------------------------------------
* alchron_core.spice    Alchron delay line, all analog blocks
* ---------------------------------------------------------------------------

.subckt alchron_core ref_clk trig iref d5 d4 d3 d2 d1 d0 sel_ref pd_en out_en
+ c4 c3 c2 c1 c0
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ pd_fast tail trig_out vdd vss

* ---------------------------------------------------------------------------
* Reference and launch
* ---------------------------------------------------------------------------

xrefbuf    ref_clk ref_launch ref_pd vdd vss                 ref_buffer
xselect    trig ref_launch sel_ref select_out vdd vss        input_select
xlaunch    select_out launch_out vdd vss                     launch_delay

* ---------------------------------------------------------------------------
* Coarse chain and bias
* ---------------------------------------------------------------------------

xline launch_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22
+ tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vbp vbn vdd vss
+ coarse_line
xdac       iref d5 d4 d3 d2 d1 d0 vbp vdd vss                starve_dac
xmirror    vbp vbn vdd vss                                   starve_mirror

* vbn runs along the chain, about 400 um; vbp stays beside the DAC
cwire_vbp  vbp        vss  5f
cwire_vbn  vbn        vss  40f

* ---------------------------------------------------------------------------
* Phase detector and its clock branch
* ---------------------------------------------------------------------------

* Copy the select, the launch delay, cell 0 and its tap buffer into the clock
* branch, so that the search sets t0 to t32 alone against the period. The
* copy selects the reference only while pd_en is high, so the branch stops
* after the search and saves about 0.1 mW at 312.5 MHz.
xpdselect  vss ref_pd pd_en pd_select_out vdd vss            input_select
xpdlaunch  pd_select_out pd_launch_out vdd vss               launch_delay
xpdcell    pd_launch_out pd_t0 vbp vbn vdd vss               coarse_cell
xpdload    pd_t0 vbp vbn vdd vss                             coarse_load
xpdtap     pd_t0 pd_clk_b vdd vss                            tap_buffer
xpd        pd_clk_b tap32 pd_en pd_fast vdd vss              phase_detector

* Both detector inputs run about 30 um from the chain end
cwire_t32  tap32      vss  3f
cwire_pdc  pd_clk_b   vss  3f

* Line tail to the code register, high while t32 is high
xtail      tap32 tail vdd vss                                tail_buffer
xtailcopy  pd_clk_b tail_copy vdd vss                        tail_buffer
cwire_tail tail       vss  10f

* ---------------------------------------------------------------------------
* Delay path
* ---------------------------------------------------------------------------

xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 c4 c3 c2 c1 c0 mux_out vdd vss
+ coarse_mux
* fine_line holds its forward-bias reference; vfbb is its test pin
xfine mux_out fine_out f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 vfbb vdd vss
+ fine_line

xgate      fine_out out_en gate_out vdd vss                  out_gate
xout       gate_out trig_out vdd vss                         out_buffer

.ends alchron_core
