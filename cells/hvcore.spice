* High-voltage core
.include lshift.spice
.include floor.spice
.include bbmdrv.spice

.subckt hvcore VDD VSS VPP VDDDRV VPPDRV CLK EN IN IBF OUT

* The floor rail is the IBF net, so the bias bleed sinks VFLOOR directly.
* The driver has supply pins of its own, so the level shifter's energy is taken on VDD and VPP alone.
Xls VDD VSS VPP IBF CLK EN IN A B INT INTD lshift
Xfl VPP VSS IBF floor
Xdrv VDDDRV VSS VPPDRV IBF A B INT INTD OUT bbmdrv
.ends hvcore
