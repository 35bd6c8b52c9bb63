* snesense: the sense channel. Switched-capacitor gain-of-8 network (Cs, Cf, Cinj as cap_cmim
* units; switches S1..S6) around the OTA+CMFB core, with the bias generator, the phase generator
* and two test buffers.
* Ports: VDD VSS INP INN OUTP OUTN TOUTP TOUTN CLK IREF VCMREF TM_OFS TM_INJ BUF_EN
* phi1 (CLK high): S3 (early) ties Xp, Xn to VCMI; S1 samples INP/INN on the bottom plates;
* S4 resets Cf's output plates to VCMREF while S6 holds Cf off the outputs (F1); S5 shorts the
* outputs. phi2: S2 shorts the bottom plates, S6 joins Cf to the outputs: Vout = Cs/Cf Vin.
* TM_OFS: S1n samples INP (offset reading). TM_INJ: Cinj_p steps VCMREF -> VSS and Cinj_n
* VSS -> VCMREF in phi2: +0.6 V x 62.5 fF / 0.5 pF = +75 mV a side, +150 mV differential.
* Cell files: cells/snesense_{scnet,ota,cmfb,core,bias,phases,buffer}.spice.
.include snesense_core.spice
.subckt snesense VDD VSS INP INN OUTP OUTN TOUTP TOUTN CLK IREF VCMREF TM_OFS TM_INJ BUF_EN
* --- phase generator (standard cells), mode bits retimed on phi1's rise (F7)
XPH VDD VSS CLK TM_OFS TM_INJ BUF_EN PH1 PH1B PH1E PH1EB PH2 PH2B S1NN S1NNB S1NT S1NTB INJ INJB
+ bufen snesense_phases
* --- bias
XBIAS VDD VSS IREF VBP VBPC VBN VBREF VCMI IBUF bufen snesense_bias
* --- OTA + CMFB. Xp (fed from INP through Cs_p, fed back from OUTP through Cf_p) is the OTA's
* inverting input
XCORE VDD VSS xn xp OUTP OUTN OUTP OUTN cmfb VBP VBPC VBN VCMREF VBREF PH1 PH1B PH2 PH2B snesense_core
* --- test buffers, powered down in normal mode
XBUFP VDD VSS OUTP TOUTP IBUF bufen snesense_buffer
XBUFN VDD VSS OUTN TOUTN IBUF bufen snesense_buffer

* --- the switched-capacitor network (Cs, Cf, Cinj, S1..S6)
XNET VDD VSS INP INN OUTP OUTN xp xn VCMI VCMREF PH1 PH1B PH1E PH2 PH2B S1NN S1NNB S1NT S1NTB
+ INJ INJB bp bn cfp cfn snesense_scnet
.ends snesense
