* Olaboost top level
.subckt olaboost VDD VSS CLK EN IN VREF VPP OUT PENS

* supply lockout, which holds clkgen disabled until VDD is in range
Xuvlo VDD VSS VREF EN ENPUMP lockout

* clock, pump and regulation loop
Xclk VDD VSS CLK ENPUMP PEN PH1 PH2 PENS clkgen
Xpump VDD VSS PH1 PH2 VPP pump
Xdet VDD VSS VPP VREF IBC PEN vppdet
Xbias VDD VSS IBC IBF bias

* level shifter, floor rail and driver
Xhv VDD VSS VPP VDD VPP CLK EN IN IBF OUT hvcore

* top-level routing between blocks
CwPEN PEN VSS 5f
CwPH1 PH1 VSS 10f
CwPH2 PH2 VSS 10f
CwPENS PENS VSS 5f
CwIBC IBC VSS 5f
CwIBF IBF VSS 5f
CwVPP VPP VSS 20f
CwCLK CLK VSS 10f
CwEN EN VSS 5f
CwENPUMP ENPUMP VSS 5f
CwIN IN VSS 3f
CwVREF VREF VSS 3f
CwOUT OUT VSS 5f
.ends olaboost
