* snesense
.include snesense_core.spice
.subckt snesense VDD VSS INP INN OUTP OUTN TOUTP TOUTN CLK IREF VCMREF TM_OFS TM_INJ BUF_EN

* phase generator, mode bits retimed on phi1's rise
XPH VDD VSS CLK TM_OFS TM_INJ BUF_EN PH1 PH1B PH1E PH1EB PH2 PH2B S1NN S1NNB S1NT S1NTB INJ INJB
+ bufen snesense_phases

* bias
XBIAS VDD VSS IREF VBP VBPC VBN VBREF VCMI IBUF bufen snesense_bias

* ota and cmfb; xp (from INP through Cs_p, from OUTP through Cf_p) is the inverting input
XCORE VDD VSS xn xp OUTP OUTN OUTP OUTN cmfb VBP VBPC VBN VCMREF VBREF PH1 PH1B PH2 PH2B snesense_core

* test buffers, off in normal mode
XBUFP VDD VSS OUTP TOUTP IBUF bufen snesense_buffer
XBUFN VDD VSS OUTN TOUTN IBUF bufen snesense_buffer

* switched-capacitor network
XNET VDD VSS INP INN OUTP OUTN xp xn VCMI VCMREF PH1 PH1B PH1E PH2 PH2B S1NN S1NNB S1NT S1NTB
+ INJ INJB bp bn cfp cfn snesense_scnet
.ends snesense
