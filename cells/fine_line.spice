* ---------------------------------------------------------------------------
* fine_line.spice    32-unit back-gate-tuned fine delay line
* ---------------------------------------------------------------------------
.include "fine_unit.spice"
.include "fbb_ref.spice"

.subckt fine_line in out
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vfbb vdd vss

* vfbb is driven inside and stays a port as a test pin.

* ---------------------------------------------------------------------------
* Forward-bias reference
* ---------------------------------------------------------------------------
xfbb     vfbb vdd vss fbb_ref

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
* Dummy units
* ---------------------------------------------------------------------------
* One at each end of the row, so every unit has a unit on both sides. Input
* and code are held low; the well stays at vdd.
xdum0    vss  dum0_out  vss  vfbb vdd vss fine_unit   $ left of unit 0
xdum1    vss  dum1_out  vss  vfbb vdd vss fine_unit   $ right of unit 31

.ends fine_line
