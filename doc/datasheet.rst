.. ---------------------------------------------------------------------------
.. datasheet.rst    Alchron programmable delay line datasheet
.. ---------------------------------------------------------------------------

=====================================
Alchron programmable delay line
=====================================

Self-calibrating programmable delay line on SKY130, 1.62 to 1.98 V,
-40 to 125 C.

1 Function
==========

Alchron delays the rising edge of a trigger by a programmed amount. A chain
of 32 current-starved coarse cells gives steps of 100 ps, and a fine section
of 32 back-gate-tuned units gives steps of about 1 ps. At reset release a
successive-approximation search sets the starve current so that the 32 coarse
cells span one period of the 312.5 MHz reference (3.2 ns). No trim per part
or per temperature is needed.

Each rising edge of trig leaves trig_out after a fixed delay plus k coarse
steps minus n fine steps, where k is the coarse code and n the fine code. The
fixed delay, at coarse and fine code 0, is 2.95 ns at tt and 2.16 to 4.36 ns
over the corners (section 6.2).

1.1 Block diagram
-----------------

The delay line consists of the analog core (alchron_core, every block a
SPICE subcircuit on sky130 devices) and the logic (alchron_logic,
synthesisable SystemVerilog). Their blocks are connected as shown below.

.. code-block:: text

    ref_clk ─► ref_buffer ─┬─► select copy ─► launch copy ─► cell 0 copy ─► tap buffer ────────────────────────┐ clk_b
                           │                                                                                   ▼
    trig ────────────────► input_select ─► launch_delay ─► cell 0 ─ t0 ─► cells 1..32 ─ t32 ─► tap buffer ─┬─► phase_detector ─► pd_fast
                                                                    │                                      └─► tail_buffer ─► tail
                                                                    │ tap buffers on t0..t31
                                                                    ▼
                                                   coarse[4:0] ─► coarse_mux ─► fine_line ─► out_gate ─► out_buffer ─► trig_out
                                                                                    ▲            ▲
                                                                    fine[31:0] ─────┘         out_en

    iref ─► starve_dac ─► starve_mirror ─► vbn ─► coarse cells
              ▲ dac[5:0]

    alchron_logic:  alchron_cal (search)    rst_n, pd_fast            ─► dac, sel_ref, pd_en, out_en, cal_done, cal_fail
                    clock gate              ref_clk, rst_n, cal_done  ─► search clock, stopped after cal_done
                    code register           coarse_code, trig, tail   ─► coarse[4:0]
                    fine decoder            fine_code                 ─► fine[31:0]

The detector clock branch holds copies of the select, the launch delay, cell
0 and its tap buffer, so the search sets t0 to t32 alone against the
reference period. The branch carries the reference only while pd_en is high.
A copy of the tail buffer sits on the clock branch, so both detector inputs
carry the same load.

2 Pins
======

2.1 Delay line
--------------

The delay line as a whole has the pins of the following table. Its two
parts are connected by the internal pins of sections 2.2 and 2.3.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - ref_clk
     - in
     - ref_clk
     - 312.5 MHz reference, 50 % duty cycle
   * - rst_n
     - in
     - asynchronous
     - Reset, active low; release starts the calibration
   * - trig
     - in
     - trigger
     - Trigger; its rising edge is delayed
   * - coarse_code[4:0]
     - in
     - asynchronous
     - Coarse code 0 to 31, written at any time (section 3.1)
   * - fine_code[5:0]
     - in
     - static
     - Fine code, binary 0 to 32 (section 3.2)
   * - iref
     - in
     - analog
     - Bias reference current from an external source, 36 to 44 uA into the pin
   * - trig_out
     - out
     - trigger
     - Delayed trigger, drives the pulse generator input (30 fF)
   * - cal_done
     - out
     - ref_clk
     - Calibration finished; trig_out enabled
   * - cal_fail
     - out
     - ref_clk
     - Calibration ended at DAC code 0 or 63
   * - dac[5:0]
     - out
     - ref_clk
     - DAC code found by the search (section 3.4)
   * - vdd, vss
     - supply
     - supply
     - 1.62 to 1.98 V and ground

2.2 Analog core
---------------

The analog core, alchron_core, has the pins of the following table, in its
port order.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - ref_clk
     - in
     - ref_clk
     - Reference, to the line and the detector clock branch
   * - trig
     - in
     - trigger
     - Trigger, selected into the line while sel_ref is low
   * - iref
     - in
     - analog
     - Bias reference current into the DAC's master
   * - d5 .. d0
     - in
     - ref_clk
     - Starve DAC code, current (25 + code) / 29 of iref
   * - sel_ref
     - in
     - ref_clk
     - High selects the reference into the line, low selects trig
   * - pd_en
     - in
     - ref_clk
     - Detector enable; also feeds the reference to the clock branch
   * - out_en
     - in
     - ref_clk
     - Output enable, latched by out_gate while its input is high
   * - c4 .. c0
     - in
     - trigger
     - Mux select, tap k for binary code k
   * - f0 .. f31
     - in
     - static
     - Fine unit bias, thermometer; f[i] high biases unit i
   * - pd_fast
     - out
     - ref_clk
     - Detector decision, high when t32 rose before the clock branch
   * - tail
     - out
     - trigger
     - Buffered t32; its falling edge means the pulse has left every tap
   * - trig_out
     - out
     - trigger
     - Delayed trigger
   * - vdd, vss
     - supply
     - supply
     - Core supply and ground

2.3 Logic
---------

The logic, alchron_logic, has the pins of the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - ref_clk
     - in
     - ref_clk
     - 312.5 MHz reference, clocks the search through the clock gate
   * - rst_n
     - in
     - asynchronous
     - Reset, active low; reopens the clock gate
   * - pd_fast
     - in
     - ref_clk
     - Detector decision, captured on the falling reference edge
   * - trig
     - in
     - trigger
     - Trigger as it enters the core; its rising edge marks the line busy
   * - tail
     - in
     - trigger
     - Line tail; its falling edge marks the line idle
   * - coarse_code[4:0]
     - in
     - asynchronous
     - User coarse code
   * - fine_code[5:0]
     - in
     - static
     - User fine code, binary 0 to 32
   * - dac[5:0]
     - out
     - ref_clk
     - Starve DAC code
   * - sel_ref
     - out
     - ref_clk
     - Line input select, switched on the falling reference edge
   * - pd_en
     - out
     - ref_clk
     - Detector and clock branch enable, high during the search
   * - out_en
     - out
     - ref_clk
     - Output enable, rises with cal_done
   * - cal_done
     - out
     - ref_clk
     - Calibration finished
   * - cal_fail
     - out
     - ref_clk
     - Final code 0 or 63
   * - coarse[4:0]
     - out
     - trigger
     - Mux select from the code register
   * - fine[31:0]
     - out
     - static
     - Thermometer code, fine[i] biases unit i

3 Registers and codes
=====================

The codes and flags of the delay line are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Name
     - Bits
     - Reset
     - Function
   * - coarse
     - 5
     - coarse_code
     - Coarse code register, follows coarse_code while the line is idle
   * - fine
     - 32
     - fine_code
     - Thermometer decode of fine_code, combinational
   * - cal_done
     - 1
     - 0
     - Calibration finished
   * - cal_fail
     - 1
     - 0
     - Calibration ended at code 0 or 63, valid with cal_done
   * - dac
     - 6
     - 32
     - Starve DAC code, set by the search, held after cal_done

3.1 Coarse code
---------------

The coarse code selects tap k of the chain for binary code k, so each code
adds one coarse step. The code register is a latch that is open only while
trig is low and the line is idle. The rise of trig closes it, and a
line-busy flag keeps it closed until the pulse has left the last tap. The
flag is set by the rising edge of trig and cleared by the falling edge of
tail; it is made of two flops, one toggled by trig and one copying it on the
falling edge of tail, and both are cleared by rst_n.

A coarse code may be written at any time outside the window of section 4.2,
1.5 ns before to 0.2 ns after the rise of trig. A code written while a
pulse is in the line is held off by the closed latch and applied once that
pulse has left the line, so it takes effect from the next trigger.
coarse_code must hold the new code until then. Without the register a code
change while a later tap is still high can produce a second output pulse
(design review R15). The latch closes on trig itself because busy rises a
flop delay later, 1.40 ns at slow in the routed logic, and a code written
in that time moved the mux while the trigger's pulse was at its tap
(design review R22).

3.2 Fine code
-------------

fine_code is binary and is decoded to the thermometer code fine[31:0], with
fine[i] = 1 while fine_code is above i. Code n biases units 0 to n - 1 and
shortens the delay by n fine steps. Codes above 32 bias all 32 units, as code
32 does. A fine code change moves charge into the forward-bias reference,
which needs 100 ns to recover (section 4.2).

3.3 Status
----------

cal_done and cal_fail are cleared by rst_n. cal_done rises at the end of the
calibration, together with out_en, and stays high until the next reset.
cal_fail rises with cal_done if the search ended at code 0 or 63, where the
span may lie outside its limits.

3.4 DAC code
------------

The DAC code sets the starve current to (25 + code) / 29 of iref, that is
(25 + code) LSB of 1.379 uA with a 40 uA reference. The search holds it at 32 during reset and leaves the final
code on dac[5:0] after cal_done. A higher code gives a shorter span. The
final codes at each corner are given in section 5.2.

4 Operating conditions
======================

4.1 Conditions
--------------

The delay line is specified for the conditions of the following table.

=========================  ======  ======  ======  ======
Parameter                  Min     Typ     Max     Unit
=========================  ======  ======  ======  ======
Supply vdd                 1.62    1.80    1.98    V
Temperature                -40     25      125     C
Reference frequency                312.5           MHz
Reference current iref     36      40      44      uA
Trigger rate                               100     MHz
trig_out load                      30              fF
=========================  ======  ======  ======  ======

The reference current range is that of the DAC range rows (section 6.2), which
show that calibration stays off codes 0 and 63 from 36 to 44 uA with 5 % of
current to spare at both ends (section 5.3). Benches
drive every input through a real source impedance with 30 ps edges, the
reference through 50 ohm.

4.2 Rules
---------

The codes, the trigger and the reset must follow the rules of the following
table. The coarse window is the flow's timing of the code latch against
the rise of trig, with a 5 % derate: a setup of 1.44 ns at slow and 0.48 ns
at fast, and a hold of -0.13 ns at slow and -0.03 ns at fast (flow bench,
routed logic, rows code_setup and code_hold). The fine rule protects the
forward-bias reference, and the reset rule keeps pulses whole at the output
gate.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Value
   * - Trigger rate
     - 100 MHz or less
   * - trig high time
     - 2 ns (the width simulated); busy closes the code latch 1.40 ns after the rise at slow
   * - trig at the end of calibration
     - low
   * - Reset after power-up
     - low for 250 ns or more after vdd and iref are both at their values
   * - Reset in operation
     - asserted only while trig is low; a pulse already at the output gate completes
   * - Coarse code written before trig
     - 1.5 ns or more before the rise of trig: that trigger leaves at the new code
   * - Coarse code written after trig
     - 0.2 ns or more after the rise of trig: that trigger leaves at the code held, the next at the new one; coarse_code holds the new code until then
   * - Coarse code near trig
     - no change from 1.5 ns before to 0.2 ns after the rise of trig
   * - Fine code change
     - 100 ns or more before the next trig rise

From 0 V the starve bias comes within 1/4 LSB of its settled value 0 to
3.1 ns after the end of a 1 us vdd ramp that starts with 36 uA of iref, and
141 to 199 ns after iref when iref arrives with vdd already good (power_up
bench, schematic, rows bias_ready and bias_ready_late_iref). The reset rule
keeps 51 ns beyond the slowest case. Released 22 ns after vdd is good, a
whole-circuit run at tt ended at code 48 with a span of 2.572 ns and
cal_fail low; released 252.4 ns after, at code 19 with 3.2004 ns, the code
of 36 uA (design notes 1.9).

trig_out stays low until out_en rises with cal_done. The output gate latches
out_en while its input is high, so out_en takes effect only between pulses.
A trigger in flight when out_en rises gives no output, and a reset in
operation does not cut a pulse short.

4.3 Integration
---------------

The delay line needs a supply, a reference clock and a reference current
from the chip around it. vdd feeds the whole analog core, the delay path
included, with no regulator inside, so supply ripple during operation moves
the delay (section 6.4). iref must come from an external current source of
36 to 44 uA into the pin, and the search absorbs any value in that range.
The reference clock must be the 312.5 MHz period that the span is locked
to.

Only the coarse and fine steps are calibrated. The fixed delay at coarse
and fine code 0 is not, and it is given in the following table from the
steps bench of the CI run of 2026-12-21, commit 311188d (schematic, fine
section extracted).

=========================  ======  ======  =========  ======  ========  ====
Figure                     tt      slow    slow_cold  fast    fast_hot  Unit
=========================  ======  ======  =========  ======  ========  ====
Fixed delay, code 0 and 0  2.946   4.262   4.359      2.156   2.310     ns
=========================  ======  ======  =========  ======  ========  ====

Only the fine section, fine_line, is drawn (section 9). The coarse line,
mux, bias, detector, front end and output gate are schematics simulated
with estimated junction areas and wire loads, and the coarse line is the
next block to be drawn. The areas known today are given in the following
table. The device area is an estimate: the sum of W x (L + 0.58 um) over
every transistor of cells/ (gate and both diffusions) plus the resistor and
capacitor bodies, with no wiring or spacing. The drawn fine section takes
3.6 times its own device area, and at that ratio the analog core would take
about 0.02 mm2, also an estimate.

==============================================  ==========  ==============================
Part                                            Area (um2)  Source
==============================================  ==========  ==============================
Logic, standard cells after synthesis           1,533       flow, 2026-12-21
Logic, floorplan of the flow (90 x 90 um)       8,100       flow/config.mk, density 0.5
fine_line, drawn                                7,850       layout/fine_line.py
fine_line, devices                              2,205       estimate, of which 2,007 MIM
Analog core, devices                            5,803       estimate: 3,747 transistors,
                                                            2,007 MIM, 49 poly resistors
==============================================  ==========  ==============================

5 Calibration
=============

5.1 Sequence
------------

During reset the search holds dac at 32, sel_ref high and out_en low, so the
bias settles before release when the reset rule of section 4.2 is kept, and
the reference runs through the line. After
release the search tries the six DAC bits from the most significant. For
each bit it sets the trial bit and waits seven reference cycles, for the
bias to settle, a reference edge to cross the chain and the detector to
resolve. It captures pd_fast on the falling reference edge, holds it in a
second flop on the next rising edge, and clears the trial bit if t32 rose
before the detector clock, which means the chain was too short.

pd_en falls with the last decision, and sel_ref switches to trig on a
falling reference edge one and a half cycles later. Six cycles after the
last decision, when the reference pulses have left the line, out_en and
cal_done rise. The clock gate then stops the search clock, so only the
reference buffer runs at 312.5 MHz in operation. A new reset clears cal_done
and opens the gate again.

The calibration takes the rising reference edges given in the following
table.

=====================  ==============  =========================================
Phase                  Rising edges    Content
=====================  ==============  =========================================
Reset synchroniser     2               rst_n release reaches the search
Search                 43              six bits, eight cycles for the first
Drain                  6               sel_ref low, the line empties
Total                  51              160.6 ns from reset release at tt
=====================  ==============  =========================================

5.2 Codes and time per corner
-----------------------------

The calibration at each corner with a reference of 40 uA is summarised in
the following table, from the top bench (whole circuit, logic under
co-simulation) and the trim search of the steps bench, both in the CI run
of 2026-12-21, commit 311188d (schematic, fine_line extracted). The trim
search finds the code whose span lies nearest 3.2 ns by direct simulation,
and the search of the logic lands within one code of it. The reference
currents are the set value of the bench source, whose 1 MOhm source
resistance from vdd adds about 1 uA into the pin; the codes are for that
current.

=============  ==========  =========  ===========  ==========  =========
Corner         Final code  Span (ns)  Time (ns)    cal_fail    Trim code
=============  ==========  =========  ===========  ==========  =========
tt             15          3.191      160.6        0           15
slow           40          3.198      160.6        0           40
slow_cold      48          3.201      160.6        0           48
fast           8           3.220      160.6        0           8
fast_hot       5           3.174      160.6        0           4
=============  ==========  =========  ===========  ==========  =========

With a reference of 44 uA the whole circuit at fast_hot ends at code 2 with a
span of 3.194 ns, and with 36 uA at slow_cold at code 56 with 3.200 ns, both
with cal_fail low (``signoff sim`` of top with that reference, same commit).

The limit of the calibration time is 200 ns and that of the span 3.104 to
3.296 ns. The calibration sequence at tt is shown in the following figure.

.. figure:: calibration.png

   DAC code, reset, select, status and trigger against time at tt (top
   bench, CI run of 2026-12-21, commit 311188d, with the logic of this
   datasheet, schematic with fine_line extracted). The dashed lines mark reset release
   and cal_done.

5.3 Code window
---------------

The DAC window holds the period at every corner with the reference anywhere
from 36 to 44 uA, with current to spare at both ends. The following table
gives, for each corner and reference, the real code at which the span of the
line crosses 3.2 ns, and the share of starve current that each end of the
window can lose (code 63 with 36 uA) or gain (code 0 with 44 uA) before its
span reaches the period. The figures come from ``make window``
(doc/runs/window.txt, line_span and dac_range runs of 2026-12-21,
schematic). The search ends at the largest whole code whose span lies at or
above the period, within one code (section 5.2). The reference currents are
set values of the bench source, as in section 5.2, about 1 uA below the
current into the pin; the codes and spares are for that current.

=========  =======  =======  =======  ===========  ==============
Corner     36 uA    40 uA    44 uA    Top spare    Bottom spare
=========  =======  =======  =======  ===========  ==============
tt         19.21    14.92    11.39    50.3 %       51.0 %
slow       46.79    39.80    34.06    19.3 %       148 %
slow_cold  55.89    47.99    41.50    8.4 %        184 %
fast       12.23    8.63     5.67     56.0 %       24.0 %
fast_hot   7.86     4.70     2.09     61.7 %       8.7 %
=========  =======  =======  =======  ===========  ==============

The top end binds at slow_cold and the bottom end at fast_hot. Spares far
from those ends are extrapolated along the span law and show only that the
end is far away. The spans at the ends of the window are given in the
following table, from the same dac_range runs; the rows dac_range_top,
dac_range_bottom, dac_spare_top and dac_spare_bottom judge them in sign-off.

=========  ============  ==============  ============  ==============
Corner     Code 63,      Code 63,        Code 0,       Code 0,
           36 uA (ns)    34.2 uA (ns)    44 uA (ns)    46.2 uA (ns)
=========  ============  ==============  ============  ==============
tt         2.404         2.446           3.845         3.754
slow       3.085         3.110           4.194         4.115
slow_cold  3.122         3.167           5.024         4.890
fast       2.051         2.099           3.603         3.504
fast_hot   2.110         2.145           3.331         3.253
=========  ============  ==============  ============  ==============

The DAC gives (25 + code) / 29 of iref, 0.862 to 3.034 times, with a
29-unit reference diode and a 25-unit base leg. The first probe of the
search, code 32, gives a span of 0.72 periods at fast_hot with 44 uA and
1.14 periods at slow_cold with 36 uA (line_span), inside the 0.5 to 1.5
periods that the detector resolves.

6 Electrical characteristics
============================

6.1 Corners
-----------

Every row is judged at the corners of the following table, or at those that
the row names.

=========  =======  ======  ======  ===========  ==============================================
Corner     Process  vdd     Temp    Passives     Reason
=========  =======  ======  ======  ===========  ==============================================
tt         tt       1.80 V  25 C    typical      Typical part
slow       ss       1.62 V  125 C   high R, C    Slow devices at low supply, hot end
slow_cold  ss       1.62 V  -40 C   high R, C    Slowest line at a fixed code: top of the DAC
                                                 window, largest fine step
fast       ff       1.98 V  -40 C   low R, C     Fast devices at high supply, cold end
fast_hot   ff       1.98 V  125 C   low R, C     Fastest line at a fixed code: bottom of the
                                                 DAC window, smallest fine step
=========  =======  ======  ======  ===========  ==============================================

At a fixed code and reference the span falls with temperature, so the line
is fastest at fast_hot, not at fast. Code 0 with 44 uA gives 3.603 ns at
fast and 3.331 ns at fast_hot (dac_range, schematic, section 5.3).

6.2 Results
-----------

The following table gives every row of the specification and the project's
own rows, with the limit, the result at each corner and the netlist that
made it, from the CI run of 2026-12-22, commit d97e024 (``signoff run
signoff/alchron.toml``). A blank cell is a corner that the row does not
judge. A mismatch row gives the worst of its samples at each corner. In the
netlist column, schematic means the kit's models with estimated junction
areas and wire loads, and "fine_line extracted" means that the drawn fine
section ran on its extracted netlist (C only) with the rest on the
schematic. Rows marked not run had no bench in that run.

.. include:: datasheet_results.rst

Every row is met at every corner that it judges, except the two stretch
rows, fine_cover and supply_step, which are missed at every corner (section
10). The rows of the coarse step under mismatch, tap_step_low and
tap_step_high, are met on the fixed draw of 10 samples, 1.7 and 2.7 ps inside
their limits at slow_cold, but another draw misses tap_step_low by 0.17 ps,
and the draw before the DAC change missed tap_step_high by 1.75 ps (section
10). The logic and flow rows come from benches that no corner bears
on: the logic and reset benches run the RTL in Icarus, the first with the
model at the five parameter sets of section 7, and the flow times its own
slow and fast Liberty corners (section 8). The planted faults of the
configuration (a mirror diode finger, a DAC leg of the wrong weight, a
busy flag on the wrong edge of tail and a code latch opened by busy alone)
each fail their row in the same run.

The drawn fine section also passes its own configuration
(``signoff/fine_line.toml``: DRC, LVS and fine_median on the extracted
layout alone) in the same CI run, with a median step of 1.165, 2.981,
0.872 and 0.601 ps at tt, slow_cold, fast and fast_hot.

Further figures of the same run, which no row judges, are given in the
following table. The power row applies at tt only, and the power at fast
and fast_hot exceeds 2 mW. The power is that of the analog core; the logic
runs as RTL in the top bench, and its power from the flow is given beside
it (section 8).

=============================================================  ======  ======  =========  ======  ========  ====
Figure                                                         tt      slow    slow_cold  fast    fast_hot  Unit
=============================================================  ======  ======  =========  ======  ========  ====
Delay at coarse 0, fine 0 (steps)                              2.946   4.262   4.359      2.156   2.310     ns
Delay at coarse 31, fine 0 (steps)                             6.046   7.376   7.468      5.276   5.436     ns
Fine range on the path at coarse 31 (steps)                    38.4    52.8    94.8       27.9    24.5      ps
Average power at 100 MHz, analog core, coarse code held (top)  1.948   1.857   1.808      2.241   2.704     mW
Logic power during calibration (flow)                          0.502                                        mW
Largest fine unit step (fine)                                  1.445   1.947   3.677      1.133   0.764     ps
Fine range, codes 0 to 32 (fine)                               37.5    53.0    96.0       28.1    19.4      ps
=============================================================  ======  ======  =========  ======  ========  ====

6.3 Curves
----------

The curves are drawn by ``char/plots.py`` from the run folders of the CI run
of 2026-12-21, commit 311188d, with the fine section on its extracted netlist
and the rest on the schematic. The steps runs gave the figures of the
following table.

=====================================  ======  ======  =========  ======  ========  ====
Figure (steps bench)                   tt      slow    slow_cold  fast    fast_hot  Unit
=====================================  ======  ======  =========  ======  ========  ====
Trim code                              15      40      48         8       4
Smallest coarse step                   98.4    98.7    98.4       97.5    99.1      ps
Largest coarse step                    102.1   101.3   102.1      103.4   102.9     ps
Delay at coarse 31, fine 0             6.046   7.376   7.468      5.276   5.436     ns
Fine range on the path at coarse 31    38.4    52.8    94.8       27.9    24.5      ps
Delay moved by a 50 mV supply step     231.8   387.3   559.4      144.0   91.4      ps
=====================================  ======  ======  =========  ======  ========  ====

The delay against the coarse code at the five corners is shown in the
following figure.

.. figure:: coarse_delay.png

   trig to trig_out delay (upper) and the step from code k - 1 to k (lower)
   against coarse code k at fine code 0, tt, slow, slow_cold, fast and
   fast_hot, with the 80 and 120 ps step limits dashed (steps bench, path
   run, CI run of 2026-12-21, commit 311188d, schematic with fine_line
   extracted).

The delay against the fine code at tt is shown in the following figure. The
fine bench drives the extracted fine section from the mux output driver and
loads it with the output gate and buffer, and runs each code from its
settled operating point.

.. figure:: fine_delay.png

   Delay change against fine code at tt (fine bench, CI run of 2026-12-21,
   commit 311188d, extracted fine_line with schematic driver and load). The
   median step is 1.165 ps and the range 37.5 ps.

6.4 Drift after calibration
---------------------------

Calibration fixes the DAC code at the supply and temperature of the moment.
The delay path runs from vdd with no regulation, so a later change of supply
or temperature moves the delay, and the supply of the path is the
integrator's to provide.

A 50 mV fall of vdd moves the delay at the calibrated code by the figures of
the following table. The top code figure is the supply_step row of the steps
bench (coarse code 31, fine code 0, the CI run of 2026-12-21, commit
311188d). The 32-cell span change comes from line_span at the steps bench's
trim code, at the corner's vdd and 50 mV below it (``signoff sim
signoff/alchron.toml line_span --corner CORNER --at code=CODE --at
vdd=VDD,VDD-0.05``, runs of 2026-12-22). The code 0 figure is derived: the top
code figure less 31/32 of the span change, the share of the 31 cells between
tap 0 and tap 31. All are schematic figures, with the fine section extracted
in the steps bench. The ripple is the supply change, peak to peak, that
keeps the delay within 15 ps, taken linearly from the same figures.

=============  ====  ============  ===========  ===========  ===========  ===========
Corner         Trim  Span change   Code 31      Code 31      Code 0       Ripple for
               code  (ps, %)       (ps, ps/mV)  ripple (mV)  (ps, ps/mV)  code 0 (mV)
=============  ====  ============  ===========  ===========  ===========  ===========
tt             15    82.4, 2.6     231.8, 4.64  3.2          152, 3.04    4.9
slow           40    147.2, 4.6    387.3, 7.75  1.9          245, 4.89    3.1
slow_cold      48    195.4, 6.1    559.4, 11.2  1.3          370, 7.40    2.0
fast           8     57.2, 1.8     144.0, 2.88  5.2          89, 1.77     8.5
fast_hot       4     16.7, 0.5     91.4, 1.83   8.2          75, 1.50     10.0
=============  ====  ============  ===========  ===========  ===========  ===========

A lower supply lengthens both parts of the path: the chain through the
unstarved rise of each cell, and the mux, fine section and output gates,
about 3 ns of plain inverters, directly. To hold the 15 ps of the stretch
row at every corner the supply of the path must stay within 1.3 mV at the
top code. A 50 mV change moves the span by up to 6.1 % (slow_cold), outside
the 3 % of the span row; the span leaves that window after about 25 mV at
slow_cold, 33 mV at slow and 55 to 60 mV at tt and fast.

The span at the calibrated code against temperature is given in the
following table (``signoff sim signoff/alchron.toml line_span --corner
CORNER --at code=CODE --at temp=...``, schematic, runs of 2026-12-22). Each
corner keeps its process, supply and code and moves its temperature only.
At tt the span is 3.197 ns at 25 C and 3.376 ns at -40 C, 5.6 % longer, as
the earlier figures at code 12 (3.201 and 3.380 ns) showed.

=============  ====  ========  ========  ========  ========  ========
Corner         Code  -40 C     0 C       25 C      75 C      125 C
=============  ====  ========  ========  ========  ========  ========
tt             15    3.376     3.255     3.197     3.112     3.055
slow           40    3.326               3.245               3.198
slow_cold      48    3.200               3.148               3.129
fast           8     3.235               3.110               3.040
fast_hot       4     3.486               3.333               3.238
=============  ====  ========  ========  ========  ========  ========

The span grows as the part cools, by 2.75 ps/K at tt between -40 and 25 C,
and leaves the 3 % window about 36 K below the temperature of calibration at
tt. The delay line must therefore be calibrated again by a reset pulse,
under the reset rule of section 4.2, when the temperature has moved by
15 K or the supply by 15 mV since the last calibration, and sooner when
both have moved. With the calibration error of the model's 1,000-part sweep
on top (up to 30.7 ps at tt, section 7.2), either step alone keeps the span
within the 3 % of the span row at tt, slow_cold and fast_hot, the corners of
that sweep. The
search then runs again in 160.6 ns with trig_out held low, and the user's
coarse and fine codes are kept, since they are inputs.

7 Model results
===============

The real-number model (alchron_analog in model/, with the search of
alchron_cal) reads like the equations of the core. The starve current is
the DAC current measured at each code times the mirror gain. The cell delay
is t_floor + Q / I + S / I^2 + U / I^3, fitted on the transistor spans at
codes 0, 16, 32, 48 and 63 (the trim code left out, design notes 7.1). Tap
k rises the launch delay plus k + 1 cell delays after the line input. The
detector compares t32 with the clock branch through its aperture and
branch offset, with t32 moved by the running span offset (the span of a
running line less that of a first pulse, design notes 7.5), and the output
path adds the mux, the fine section at code
0 less the step of each biased unit, and the gate and buffer.

The model bench (``model``) makes every block run that the model needs at
the corner that it is given, writes the parameters, runs the model's
calibration in Icarus and compares it with the transistor core. Its
figures are given in the following table, from ``signoff sim
signoff/alchron.toml model`` at each corner on 2026-12-22 (``make
model-params``; schematic with fine_line extracted). The detector code is
the largest code that the transistor detector reads slow with the bias
settled at that code and the reference running through the line (edges 2
to 6); row model_code compares the model's code with it. The trim code is
the code whose transistor span lies nearest 3.2 ns, and the delays are
compared with both DAC codes at the trim code. The CI figures of rows model_code,
model_delay and model_dac_dnl are in section 6.2. In CI, row model_dac_dnl
reads bench model_dac, which runs the model's DAC block alone, so that its
planted fault does not run the whole model bench again.

=============  ==========  =============  =========  ==========  ============  ===========  ===========
Corner         Model code  Detector code  Trim code  Code error  Delay error   t_run (ps)   DNL (LSB)
=============  ==========  =============  =========  ==========  ============  ===========  ===========
tt             15          15             15         0           0.77 ps       14.3         0.0012
slow           40          40             40         0           0.93 ps       2.3          0.0014
slow_cold      49          48             48         1           3.85 ps       1.7          0.0027
fast           9           9              8          0           1.61 ps       31.4         0.0011
fast_hot       5           5              4          0           1.86 ps       35.8         0.0010
=============  ==========  =============  =========  ==========  ============  ===========  ===========

The search keeps the largest code that the detector reads slow, and the
trim search takes the nearest code, so the two differ by one code where the
threshold lies between them (design notes 7.4). At slow_cold the model's
fitted span lies 3.8 ps from the transistor span and the period falls
between them. The limits are one code and 10 ps.

7.1 Code space
--------------

The model runs every pair of coarse code 0 to 31 and fine code 0 to 32
after its own calibration at each corner, 1,056 codes a corner, with one
trigger a code (``make model-codes``, ``doc/runs/model_codes.txt``). The
results are given in the following table. The LSB is the end-point step,
DNL and INL are in that LSB, and the gap is the largest delay interval that
no code reaches, because 32 fine units do not cover a coarse step (row
fine_cover). The model has one mux delay for every tap, so its coarse steps
are equal; the tap-to-tap skew of the mux is judged on transistors (rows
coarse_step_low, coarse_step_high and the tap_steps rows).

=============  ====  ==========  ===========  ==========  ===========  ===========  ==========
Corner         Code  d(0,0) ns   d(31,0) ns   Coarse ps   Fine ps      Fine DNL     Gap ps
=============  ====  ==========  ===========  ==========  ===========  ===========  ==========
tt             15    2.943       6.036        99.76       1.174        -0.08 +0.21  62.2
slow           40    4.255       7.353        99.93       1.646        -0.04 +0.16  47.3
slow_cold      49    4.356       7.447        99.72       2.982        -0.04 +0.23  4.3
fast           9     2.154       5.223        99.01       0.883        -0.25 +0.26  70.8
fast_hot       5     2.303       5.379        99.21       0.635        -0.08 +0.22  78.9
=============  ====  ==========  ===========  ==========  ===========  ===========  ==========

7.2 Mismatch
------------

The model calibrates 1,000 drawn parts at tt, slow_cold and fast_hot (the
middle and the two ends of the code window) with a fixed seed (``make model-mismatch``, ``doc/runs/model_mismatch.txt``). Each part
draws the delay of every chain cell (sigma 0.9 %), the error of each DAC leg
(unit sigma 0.012 LSB), the detector aperture (sigma 1.48 ps), the branch
offset (sigma 4.99 ps) and the mirror gain (sigma 1.12 %), taken from the
transistor mismatch runs (``make mismatch``, 10 samples at tt) and the
tap_steps runs (design notes 6.2). The results are given in the following
table. The span error is t0 to t32 of a trigger at the final code against
3.2 ns, and the limit is 3 % (96 ps). Since the search locks the span of a
running line, a trigger's span lies the running span offset below it.

=============  =====  ===========  ===============  ===============  ==========
Corner         Parts  Final code   Span error mean  Span error       cal_fail
                                   and sigma (ps)   range (ps)
=============  =====  ===========  ===============  ===============  ==========
tt             1000   13 to 17     -0.2, 12.6       -29.4 to +30.7   0
slow_cold      1000   45 to 52     -2.7, 6.2        -21.8 to +14.7   0
fast_hot       1000   4 to 6       -15.3, 16.0      -49.2 to +26.9   0
=============  =====  ===========  ===============  ===============  ==========

No part ends outside 3 % or at code 0 or 63. The mismatch sigmas were
measured on the first DAC (32-unit diode and base); they are in LSB of the
unit, which the new diode count does not change.

8 Logic
=======

The logic is synthesised to sky130_fd_sc_hd cells and placed and routed by
the kit's stock OpenROAD flow (``flow`` bench, ``flow/``). The search runs on
the gated reference clock (3.2 ns period), with the kit's integrated clock
gate. The code register runs on trig and tail, which the flow times as
clocks of their own at the 100 MHz trigger rate, asynchronous to the
reference, with a 2 ns high time on trig and no clock trees on either, so
trig reaches the code latch directly. A write of coarse_code is timed
against the rise of trig (rows code_setup and code_hold). The fine decoder
is combinational. pd_fast changes 0.31 to 0.68 ns after the rising
reference edge, the range of the model parameters of the five corners over
codes 0 to 63, and is captured on the falling edge (design review R7, R20
and R27). Timing is checked at the slow (ss, 1.60 V, 100 C)
and fast (ff, 1.95 V, -40 C) Liberty corners of the kit with a 5 % derate,
one corner at a time.

The flow results are given in the following table, from ``signoff sim
signoff/alchron.toml flow`` of 2026-12-22 (routed layout, Liberty timing).
The CI figures of rows flow_violations, flow_setup, flow_hold, code_setup
and code_hold are in section 6.2.

=============================================  ================  ====
Figure                                         Value             Unit
=============================================  ================  ====
Standard cells after synthesis                 159
Cell area after synthesis                      1,519             um2
Worst setup slack, slow corner                 0.097             ns
Worst setup slack, fast corner                 1.000             ns
Worst hold slack, slow corner                  0.259             ns
Worst hold slack, fast corner                  0.119             ns
coarse_code setup to trig, slow / fast         1.436 / 0.476     ns
coarse_code hold after trig, slow / fast       -0.134 / -0.031   ns
Routing and antenna violations                 0
Power during calibration, typical corner       503               uW
Power in operation, typical corner             32.8              uW
=============================================  ================  ====

The power during calibration is the flow's estimate at tt with the
reference clocking the search, so it holds during the 160 ns of
calibration. In operation the clock gate stops the search registers, and
the flow's estimate with every coarse_code bit written once a trigger at
100 MHz is 32.8 uW. The whole-circuit bench runs the logic as RTL, so its
power (row power) counts the analog core alone, and it writes the coarse
code before its power window. With the coarse code held between triggers
the total at tt is at most the row's figure plus 0.033 mW. A new coarse
code on every trigger at 100 MHz adds the power of the mux select drivers
and takes the total at tt over the 2 mW limit (fails the row).

At the slow corner sel_ref reaches the core 0.84 ns into the high phase of
the reference, and the flow times that path over two cycles (design review
R21). The last reference pulse can then enter the line cut short; it leaves
the line before out_en rises and gives no output.

The logic bench (``logic``) runs the model with the logic in Icarus at the
five parameter sets of tests/cases: calibration order and time, pd_fast held
at 0 and at 1 (cal_fail must rise), reset during the search, coarse code
writes before, during and after a pulse, the fine decoder at codes 0, 1, 31,
32 and above, and the clock gate. The reset bench (``reset``) checks every
output for unknown values after reset and through the first cycles.

9 Layout of the fine section
============================

The fine section is drawn by ``layout/fine_line.py`` (``make layout``). It
is one row of 34 unit slots at a 6.9 um pitch, a dummy unit at each end and
units 0 to 31 between them, each tunable PMOS in its own n-well at the same
place in its slot. vfbb runs along the row on metal 3 and drops to every well
switch through the same via stack. The forward-bias divider (six
res_high_po units) and its 4 pF of cap_mim_m3_1 decoupling sit above the row
at the left end.

The block measures 7,850 um2 with 549 fF of extracted wiring. It is clean in
DRC, matches its schematic in LVS and passes fine_median on its extracted
netlist at tt, slow_cold, fast and fast_hot (CI run of 2026-12-21, commit
311188d). The
layout is shown in the following figure.

.. figure:: fine_line_layout.png

   Layout of fine_line: divider and decoupling at the upper left, unit row
   below, 20 um scale bar.

10 Open items
=============

The items of ``signoff/pending`` are listed in the following table. Each is
printed by every sign-off run until it is met. The items are figures that
are measured and not met or met without margin, the two stretch rows, the
drawn coarse line, whose locked row has no configuration yet, and one
finding of the design review that is recorded and not mended in CI.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - Coarse step under mismatch
     - The rows are met on the fixed draw of CI (81.7 and 117.3 ps at
       slow_cold), but a second draw gives a smallest step of 79.83 ps, and
       the draw before the DAC change gave a largest step of 121.75 ps; the
       rows moved with the draw, not the design. Six sizings are recorded in
       the design notes. The next route is a mux leaf of tri-state inverters.
   * - Bias recovery at two crossings
     - 100 ns after a 0 to 32 fine code jump the delay error is 0.195 steps
       at tt with high passives and 0.151 steps at ss, 125 C with low
       passives, against 0.1 step.
   * - Detector branch mismatch
     - The launch offset has a 3 sigma of 15.0 ps against the 10 ps budget
       (10 samples at tt). The span limit is met with the measured span step,
       and the model's mismatch sweep keeps every part within 65 ps of
       3.2 ns (section 7.2).
   * - Fine cover (stretch)
     - 32 fine units cover 0.24 (fast_hot) to 0.93 (slow_cold) of the
       largest coarse step, against 1 (design notes 9.5 to 9.7).
   * - Supply step (stretch)
     - A 50 mV supply step moves the total delay by 91 (fast_hot) to 559 ps
       (slow_cold), against 15 ps (design notes 9.1 to 9.4, section 6.4).
   * - Drawn coarse line
     - The coarse line is simulated as a schematic with estimated wire loads.
       Its locked row, line_steps, needs the drawn and extracted line.
   * - Code at the last decision (R24)
     - The bias is settled at the last decision (0.021 LSB or less, rows
       bias_last_decision, bias_search_fast and bias_search_fast_hot), and
       top with a 2 ps step limit ends at the settled detector's code at
       slow, fast and fast_hot (outside CI). CI's top runs a 10 ps limit,
       which moves spans by 2 to 8 ps, and at slow it ends at code 40 where
       the settled answer is 39 (design notes 1.10).
