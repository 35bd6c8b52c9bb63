* snesense_core: the OTA with its switched-capacitor CMFB, the block that is drawn as one layout
* (so that the channel can run on its extraction). CMFB (the OTA's CM control node) is a port
* so that the phi2-held benches can give it its DC level.
* Ports: VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN VCMREF VBREF PH1 PH1B PH2 PH2B
.subckt snesense_core VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN VCMREF VBREF PH1 PH1B PH2 PH2B
XOTA VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN snesense_ota
XCMFB VDD VSS OUTP OUTN CMFB VCMREF VBREF PH1 PH1B PH2 PH2B snesense_cmfb
.ends snesense_core
