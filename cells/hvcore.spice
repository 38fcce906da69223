* High-voltage core
.subckt hvcore VDD VSS VPP CLK EN IN IBF OUT

* The floor rail is the IBF net, so the bias bleed sinks VFLOOR directly.
Xls VDD VSS VPP IBF CLK EN IN A INT INTD lshift
Xfl VPP VSS IBF floor
Xdrv VDD VSS VPP IBF A INT INTD OUT bbmdrv

* wire loads between the sub-blocks
CwA A VSS 3f
CwINT INT VSS 3f
CwINTD INTD VSS 3f
.ends hvcore
