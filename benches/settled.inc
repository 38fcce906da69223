* Whole circuit settled in regulation

* reservoir at 5.0 V, stage inputs a quarter of the rise apart
* Each flying node starts on its stage input with both plates low, as they are when the clock starts.
.param vstep={(5.0 - vdd) / 4}
.ic v(vpp)=5.0
.ic v(xdut.xpump.v2)={vdd + vstep} v(xdut.xpump.v3)={vdd + 2 * vstep} v(xdut.xpump.v4)={vdd + 3 * vstep}
.ic v(xdut.xpump.a1)={vdd} v(xdut.xpump.b1)={vdd}
.ic v(xdut.xpump.a2)={vdd + vstep} v(xdut.xpump.b2)={vdd + vstep}
.ic v(xdut.xpump.a3)={vdd + 2 * vstep} v(xdut.xpump.b3)={vdd + 2 * vstep}
.ic v(xdut.xpump.a4)={vdd + 3 * vstep} v(xdut.xpump.b4)={vdd + 3 * vstep}
