* snesense_core
.include snesense_ota.spice
.include snesense_cmfb.spice
.subckt snesense_core VDD VSS INP INN OUTP OUTN SENP SENN CMFB VBP VBPC VBN VCMREF VBREF PH1 PH1B
+ PH2 PH2B
* SENP, SENN are joined to OUTP, OUTN in the top; apart here so that the loop bench can break
* the common-mode loop at the ota outputs
XOTA VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN snesense_ota
XCMFB VDD VSS SENP SENN CMFB VCMREF VBREF PH1 PH1B PH2 PH2B snesense_cmfb
.ends snesense_core
