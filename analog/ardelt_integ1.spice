.subckt ardelt_integ1 VINP VINN VREF OUTP OUTN FBP FBN IB CMS CMC PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB CAL GCAL GSEL RST VDD VSS
Xnetwork VINP VINN VREF XP XN FBP FBN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB CAL GCAL GSEL RST VDD VSS ardelt_sc1

* XP carries the VINP charge, so it is the inverting input
Xamplifier XN XP OUTP OUTN VREF IB CMS CMC PH1 PH1B PH2 PH2B VDD VSS ardelt_ota1
.ends ardelt_integ1
