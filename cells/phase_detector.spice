* ---------------------------------------------------------------------------
* phase_detector.spice    StrongARM phase detector with SR hold latch
* ---------------------------------------------------------------------------
* The comparator races data against its own clock: inn takes clk, so both
* inputs swing rail to rail and the decision flips where data and clk rise
* together. A mid-supply threshold would leave one side with 0.8 V of gate
* drive, too weak to resolve at ss and -40 C.

.subckt phase_detector clk_b data_b en pd_fast vdd vss

* Input gates, identical so both inputs see the same delay
xclkgate    clk_b       en          clk                              vdd vss  nand2
xdatagate   data_b      vdd         data                             vdd vss  nand2

* Decision
xcompare    clk         data        clk      decision_p  decision_n  vdd vss  strongarm
xlatch      decision_n  decision_p  pd_fast  latch_qb                vdd vss  sr_latch

* Wire loads, about 10 um each
cwire_clk   clk   vss  1f
cwire_data  data  vss  1f

.ends phase_detector
