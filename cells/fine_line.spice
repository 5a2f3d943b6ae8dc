* ---------------------------------------------------------------------------
* fine_line.spice    32-unit back-gate-tuned fine delay line
* ---------------------------------------------------------------------------
.include "fine_unit.spice"

.subckt fine_line in out
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vfbb vdd vss

* ---------------------------------------------------------------------------
* Units
* ---------------------------------------------------------------------------
* Write every unit as its own instance, so each draws its own mismatch.
* The thermometer code biases units from the input end.
xunit0   in   n1   f0   vfbb vdd vss fine_unit
xunit1   n1   n2   f1   vfbb vdd vss fine_unit
xunit2   n2   n3   f2   vfbb vdd vss fine_unit
xunit3   n3   n4   f3   vfbb vdd vss fine_unit
xunit4   n4   n5   f4   vfbb vdd vss fine_unit
xunit5   n5   n6   f5   vfbb vdd vss fine_unit
xunit6   n6   n7   f6   vfbb vdd vss fine_unit
xunit7   n7   n8   f7   vfbb vdd vss fine_unit
xunit8   n8   n9   f8   vfbb vdd vss fine_unit
xunit9   n9   n10  f9   vfbb vdd vss fine_unit
xunit10  n10  n11  f10  vfbb vdd vss fine_unit
xunit11  n11  n12  f11  vfbb vdd vss fine_unit
xunit12  n12  n13  f12  vfbb vdd vss fine_unit
xunit13  n13  n14  f13  vfbb vdd vss fine_unit
xunit14  n14  n15  f14  vfbb vdd vss fine_unit
xunit15  n15  n16  f15  vfbb vdd vss fine_unit
xunit16  n16  n17  f16  vfbb vdd vss fine_unit
xunit17  n17  n18  f17  vfbb vdd vss fine_unit
xunit18  n18  n19  f18  vfbb vdd vss fine_unit
xunit19  n19  n20  f19  vfbb vdd vss fine_unit
xunit20  n20  n21  f20  vfbb vdd vss fine_unit
xunit21  n21  n22  f21  vfbb vdd vss fine_unit
xunit22  n22  n23  f22  vfbb vdd vss fine_unit
xunit23  n23  n24  f23  vfbb vdd vss fine_unit
xunit24  n24  n25  f24  vfbb vdd vss fine_unit
xunit25  n25  n26  f25  vfbb vdd vss fine_unit
xunit26  n26  n27  f26  vfbb vdd vss fine_unit
xunit27  n27  n28  f27  vfbb vdd vss fine_unit
xunit28  n28  n29  f28  vfbb vdd vss fine_unit
xunit29  n29  n30  f29  vfbb vdd vss fine_unit
xunit30  n30  n31  f30  vfbb vdd vss fine_unit
xunit31  n31  out  f31  vfbb vdd vss fine_unit

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw1   n1   vss 0.5f   $ wire 5 um
cw2   n2   vss 0.5f   $ wire 5 um
cw3   n3   vss 0.5f   $ wire 5 um
cw4   n4   vss 0.5f   $ wire 5 um
cw5   n5   vss 0.5f   $ wire 5 um
cw6   n6   vss 0.5f   $ wire 5 um
cw7   n7   vss 0.5f   $ wire 5 um
cw8   n8   vss 0.5f   $ wire 5 um
cw9   n9   vss 0.5f   $ wire 5 um
cw10  n10  vss 0.5f   $ wire 5 um
cw11  n11  vss 0.5f   $ wire 5 um
cw12  n12  vss 0.5f   $ wire 5 um
cw13  n13  vss 0.5f   $ wire 5 um
cw14  n14  vss 0.5f   $ wire 5 um
cw15  n15  vss 0.5f   $ wire 5 um
cw16  n16  vss 0.5f   $ wire 5 um
cw17  n17  vss 0.5f   $ wire 5 um
cw18  n18  vss 0.5f   $ wire 5 um
cw19  n19  vss 0.5f   $ wire 5 um
cw20  n20  vss 0.5f   $ wire 5 um
cw21  n21  vss 0.5f   $ wire 5 um
cw22  n22  vss 0.5f   $ wire 5 um
cw23  n23  vss 0.5f   $ wire 5 um
cw24  n24  vss 0.5f   $ wire 5 um
cw25  n25  vss 0.5f   $ wire 5 um
cw26  n26  vss 0.5f   $ wire 5 um
cw27  n27  vss 0.5f   $ wire 5 um
cw28  n28  vss 0.5f   $ wire 5 um
cw29  n29  vss 0.5f   $ wire 5 um
cw30  n30  vss 0.5f   $ wire 5 um
cw31  n31  vss 0.5f   $ wire 5 um
cw32  out  vss 0.5f   $ wire 5 um to out_gate
cwfbb vfbb vss 16f    $ wire 160 um along the line

.ends fine_line
