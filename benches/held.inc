* snesense held-phase network, .included by the ac and noise benches (loop, psrr, noise).
* The channel with its phase lines held at the levels of one phase (param phase = 1 or 2) by
* the bench: bias, switched-capacitor network, OTA, SC CMFB, the powered-down buffers, the
* 2 pF ADC and 10 pF tester loads. A phase line that is high follows the VDD node (so supply
* ripple reaches the switch gates as through the drivers). Normal mode (TM_OFS, TM_INJ, BUF_EN low).
* The OTA's outputs reach the rest through VZP/VZN (0 V; the loop bench injects there) and
* IZP/IZN (0 A).
* DC of the nodes that the other phase sets (no DC path in this one): X to VCMI (through VXTP,
* VXTN, 0 V unless a deck trims them), the bottom plates to vincm, each through rdc; the CMFB node through rcm to the output CM (sensed by two
* rcm resistors) shifted by VSH, which the deck sets to VCMREF - VBREF (the charge phi1 leaves on
* Cc), so the operating point is the SC CMFB's steady state. The kit's MOS models carry gate
* tunnelling current: ~80 pA into the 224 um2 of CMFB sink gates, a few pA into the 48 um2 pair
* gates. Held by 1 TOhm, X went to the tail (0.80 V); held by 1 GOhm, the CM path put the
* outputs 115 mV high and X ~15 mV off, which moved the phase margins by 1 deg between 1 and
* 10 GOhm (doc/failures.md). So rdc = rcm = 10 MOhm: under 2 mV of offset at any node; corners
* of 3.5 kHz (X, 4.5 pF) and 10 kHz (CMFB node, ~1.5 pF), three decades below the loops'
* crossovers. Ten times either moves either phase margin by < 0.1 deg (doc/failures.md).
* They are noiseless (noisy=0): they stand for charge that the other phase leaves, not for a
* resistor.
.param rdc=1e7
.param rcm=1e7
VDD vdd 0 dc {vdd} ac 0
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VIN vin_s 0 dc {vincm} ac 0
RINP vin_s inp 50
RINN vin_s inn 50
* --- phase lines: high ones follow VDD
EPH1 ph1 0 vdd 0 {phase==1}
EPH1B ph1b 0 vdd 0 {phase!=1}
EPH1E ph1e 0 vdd 0 {phase==1}
EPH2 ph2 0 vdd 0 {phase==2}
EPH2B ph2b 0 vdd 0 {phase!=2}
ES1NN s1nn 0 vdd 0 {phase==1}
ES1NNB s1nnb 0 vdd 0 {phase!=1}
VS1NT s1nt 0 0
ES1NTB s1ntb 0 vdd 0 1
VINJ inj 0 0
EINJB injb 0 vdd 0 1
VBEN bufen 0 0
.include cells/snesense.spice
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf bufen snesense_bias
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref ph1 ph1b ph1e ph2 ph2b s1nn s1nnb s1nt s1ntb
+ inj injb bp bn cfp cfn snesense_scnet
XCORE vdd 0 xn xp oap oan outp outn cmfb vbp vbpc vbn vcmref vbref ph1 ph1b ph2 ph2b snesense_core
XBUFP vdd 0 outp toutp ibuf bufen snesense_buffer
XBUFN vdd 0 outn toutn ibuf bufen snesense_buffer
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
* --- injection points at the OTA outputs (b side: outp/outn, a side: the OTA's oap/oan)
VZP outp oap dc 0 ac 0
VZN outn oan dc 0 ac 0
IZP 0 outp dc 0 ac 0
IZN 0 outn dc 0 ac 0
* --- DC of the nodes the other phase sets
VXTP xdcp vcmi dc 0
VXTN xdcn vcmi dc 0
RDXP xp xdcp {rdc} noisy=0
RDXN xn xdcn {rdc} noisy=0
RDBP bp vin_s {rdc} noisy=0
RDBN bn vin_s {rdc} noisy=0
RSCP outp cms {rcm} noisy=0
RSCN outn cms {rcm} noisy=0
VSH cms cmdc dc 0.2
RDCM cmdc cmfb {rcm} noisy=0
