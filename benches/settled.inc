* Whole circuit settled in regulation

* reservoir at 4.96 V, just below the detector's falling trip at every corner (4.962 V at ss_cold, nominal),
* so the first burst starts at once rather than after the rail has drooped through the hysteresis; stage
* inputs a quarter of the rise to 5.0 V apart
* Each flying node starts on its stage input with both plates low, as they are when the clock starts.
.param vstep={(5.0 - vdd) / 4}
.ic v(vpp)=4.96
.ic v(xdut.xpump.v2)={vdd + vstep} v(xdut.xpump.v3)={vdd + 2 * vstep} v(xdut.xpump.v4)={vdd + 3 * vstep}
.ic v(xdut.xpump.a1)={vdd} v(xdut.xpump.b1)={vdd}
.ic v(xdut.xpump.a2)={vdd + vstep} v(xdut.xpump.b2)={vdd + vstep}
.ic v(xdut.xpump.a3)={vdd + 2 * vstep} v(xdut.xpump.b3)={vdd + 2 * vstep}
.ic v(xdut.xpump.a4)={vdd + 3 * vstep} v(xdut.xpump.b4)={vdd + 3 * vstep}
