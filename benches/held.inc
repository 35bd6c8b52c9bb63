* snesense held-phase network (param phase = 1 or 2), for the ac, dc and noise benches
* a high phase line follows VDD, so supply ripple reaches the switch gates as through the drivers
* the nodes the other phase sets get their dc through noiseless 10 MOhm: gate tunnelling current
* (~80 pA into the cmfb sinks) moved nodes held by 1 TOhm by hundreds of mV, and ten times 10 MOhm
* moves either phase margin by < 0.1 deg; VSH puts the cmfb node at the sc cmfb's steady state
.param rdc=1e7
* series inductance of X's dc path: the noise bench opens the path above a few Hz with 1 MH
.param ldc=1n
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
* phase lines: high ones follow VDD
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
* boost of the bootstrapped S1s: an operating point leaves their boot capacitors uncharged, so
* each one is held at its charge, VDD in the off phase and 0.88 VDD once it has shared with the
* gate in phi1 (s1_vgs_min_v 0.82 to 0.89 VDD, switches bench)
VBSP xnet.xs1p.ct xnet.xs1p.cb {phase==1 ? 0.88*vdd : vdd}
VBSNN xnet.xs1nn.ct xnet.xs1nn.cb {phase==1 ? 0.88*vdd : vdd}
VBSNT xnet.xs1nt.ct xnet.xs1nt.cb {vdd}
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
* injection points at the OTA outputs (b side: outp/outn, a side: the OTA's oap/oan)
VZP outp oap dc 0 ac 0
VZN outn oan dc 0 ac 0
IZP 0 outp dc 0 ac 0
IZN 0 outn dc 0 ac 0
* DC of the nodes the other phase sets
VXTP xdcp vcmi dc 0
VXTN xdcn vcmi dc 0
RDXP xp xdlp {rdc} noisy=0
RDXN xn xdln {rdc} noisy=0
LDXP xdlp xdcp {ldc}
LDXN xdln xdcn {ldc}
RDBP bp vin_s {rdc} noisy=0
RDBN bn vin_s {rdc} noisy=0
RSCP outp cms {rcm} noisy=0
RSCN outn cms {rcm} noisy=0
VSH cms cmdc dc 0.2
RDCM cmdc cmfb {rcm} noisy=0
