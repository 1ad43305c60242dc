*------------------------------------------------------------------------------
* timbre_afe.spice  front-end top, wiring of the leaf blocks
*------------------------------------------------------------------------------

.subckt timbre_afe VDD VSS INP INN OUTP OUTN VCM TSTEP ATEST EN0 EN1 EN2 EN3 EN4

Xbias  VDD VSS IB_OTA IB_CMFB IB_TEST IB_CH2A IB_CH2B VSS      bias
Xota   VDD VSS XP XN OUTP OUTN FBP FBN VCMFB VPU IB_OTA        ota
Xcmfb  VDD VSS OUTP OUTN VCM VCMFB VPU IB_CMFB                 cmfb
Xcap   INP INN XP XN OUTP OUTN FBP FBN CTP CTN VSS SETTLE      capnet
Xtmsw  VDD VSS INP INN VCM TSTEP CTP CTN OUTP OUTN ATEST IB_TEST
+      EN0 EN1 EN2 EN3 EN4 SETTLE                              tmsw

.ends timbre_afe
