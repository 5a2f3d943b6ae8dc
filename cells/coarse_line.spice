* ---------------------------------------------------------------------------
* coarse_line.spice    33 starved cells with a buffer on every tap
* ---------------------------------------------------------------------------

.subckt coarse_line in
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ vbp vbn vdd vss

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* Cell 0 is a dummy, so t0 has the same slope as every later tap
xcell0   in    t0    vbp  vbn  vdd  vss  coarse_cell
xcell1   t0    t1    vbp  vbn  vdd  vss  coarse_cell
xcell2   t1    t2    vbp  vbn  vdd  vss  coarse_cell
xcell3   t2    t3    vbp  vbn  vdd  vss  coarse_cell
xcell4   t3    t4    vbp  vbn  vdd  vss  coarse_cell
xcell5   t4    t5    vbp  vbn  vdd  vss  coarse_cell
xcell6   t5    t6    vbp  vbn  vdd  vss  coarse_cell
xcell7   t6    t7    vbp  vbn  vdd  vss  coarse_cell
xcell8   t7    t8    vbp  vbn  vdd  vss  coarse_cell
xcell9   t8    t9    vbp  vbn  vdd  vss  coarse_cell
xcell10  t9    t10   vbp  vbn  vdd  vss  coarse_cell
xcell11  t10   t11   vbp  vbn  vdd  vss  coarse_cell
xcell12  t11   t12   vbp  vbn  vdd  vss  coarse_cell
xcell13  t12   t13   vbp  vbn  vdd  vss  coarse_cell
xcell14  t13   t14   vbp  vbn  vdd  vss  coarse_cell
xcell15  t14   t15   vbp  vbn  vdd  vss  coarse_cell
xcell16  t15   t16   vbp  vbn  vdd  vss  coarse_cell
xcell17  t16   t17   vbp  vbn  vdd  vss  coarse_cell
xcell18  t17   t18   vbp  vbn  vdd  vss  coarse_cell
xcell19  t18   t19   vbp  vbn  vdd  vss  coarse_cell
xcell20  t19   t20   vbp  vbn  vdd  vss  coarse_cell
xcell21  t20   t21   vbp  vbn  vdd  vss  coarse_cell
xcell22  t21   t22   vbp  vbn  vdd  vss  coarse_cell
xcell23  t22   t23   vbp  vbn  vdd  vss  coarse_cell
xcell24  t23   t24   vbp  vbn  vdd  vss  coarse_cell
xcell25  t24   t25   vbp  vbn  vdd  vss  coarse_cell
xcell26  t25   t26   vbp  vbn  vdd  vss  coarse_cell
xcell27  t26   t27   vbp  vbn  vdd  vss  coarse_cell
xcell28  t27   t28   vbp  vbn  vdd  vss  coarse_cell
xcell29  t28   t29   vbp  vbn  vdd  vss  coarse_cell
xcell30  t29   t30   vbp  vbn  vdd  vss  coarse_cell
xcell31  t30   t31   vbp  vbn  vdd  vss  coarse_cell
xcell32  t31   t32   vbp  vbn  vdd  vss  coarse_cell

* Matched termination, so cell 32 sees the load of every other cell
xload    t32         vbp  vbn  vdd  vss  coarse_load

* ---------------------------------------------------------------------------
* Tap buffers
* ---------------------------------------------------------------------------

xtap0    t0    tap0  vdd  vss  tap_buffer
xtap1    t1    tap1  vdd  vss  tap_buffer
xtap2    t2    tap2  vdd  vss  tap_buffer
xtap3    t3    tap3  vdd  vss  tap_buffer
xtap4    t4    tap4  vdd  vss  tap_buffer
xtap5    t5    tap5  vdd  vss  tap_buffer
xtap6    t6    tap6  vdd  vss  tap_buffer
xtap7    t7    tap7  vdd  vss  tap_buffer
xtap8    t8    tap8  vdd  vss  tap_buffer
xtap9    t9    tap9  vdd  vss  tap_buffer
xtap10   t10   tap10 vdd  vss  tap_buffer
xtap11   t11   tap11 vdd  vss  tap_buffer
xtap12   t12   tap12 vdd  vss  tap_buffer
xtap13   t13   tap13 vdd  vss  tap_buffer
xtap14   t14   tap14 vdd  vss  tap_buffer
xtap15   t15   tap15 vdd  vss  tap_buffer
xtap16   t16   tap16 vdd  vss  tap_buffer
xtap17   t17   tap17 vdd  vss  tap_buffer
xtap18   t18   tap18 vdd  vss  tap_buffer
xtap19   t19   tap19 vdd  vss  tap_buffer
xtap20   t20   tap20 vdd  vss  tap_buffer
xtap21   t21   tap21 vdd  vss  tap_buffer
xtap22   t22   tap22 vdd  vss  tap_buffer
xtap23   t23   tap23 vdd  vss  tap_buffer
xtap24   t24   tap24 vdd  vss  tap_buffer
xtap25   t25   tap25 vdd  vss  tap_buffer
xtap26   t26   tap26 vdd  vss  tap_buffer
xtap27   t27   tap27 vdd  vss  tap_buffer
xtap28   t28   tap28 vdd  vss  tap_buffer
xtap29   t29   tap29 vdd  vss  tap_buffer
xtap30   t30   tap30 vdd  vss  tap_buffer
xtap31   t31   tap31 vdd  vss  tap_buffer
xtap32   t32   tap32 vdd  vss  tap_buffer

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------

* Cell to next cell and tap buffer, about 20 um each
cwire_t0   t0    vss  2f
cwire_t1   t1    vss  2f
cwire_t2   t2    vss  2f
cwire_t3   t3    vss  2f
cwire_t4   t4    vss  2f
cwire_t5   t5    vss  2f
cwire_t6   t6    vss  2f
cwire_t7   t7    vss  2f
cwire_t8   t8    vss  2f
cwire_t9   t9    vss  2f
cwire_t10  t10   vss  2f
cwire_t11  t11   vss  2f
cwire_t12  t12   vss  2f
cwire_t13  t13   vss  2f
cwire_t14  t14   vss  2f
cwire_t15  t15   vss  2f
cwire_t16  t16   vss  2f
cwire_t17  t17   vss  2f
cwire_t18  t18   vss  2f
cwire_t19  t19   vss  2f
cwire_t20  t20   vss  2f
cwire_t21  t21   vss  2f
cwire_t22  t22   vss  2f
cwire_t23  t23   vss  2f
cwire_t24  t24   vss  2f
cwire_t25  t25   vss  2f
cwire_t26  t26   vss  2f
cwire_t27  t27   vss  2f
cwire_t28  t28   vss  2f
cwire_t29  t29   vss  2f
cwire_t30  t30   vss  2f
cwire_t31  t31   vss  2f
cwire_t32  t32   vss  2f

.ends coarse_line
