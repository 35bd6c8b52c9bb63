snesense phases: turn-off lead at the switch gates, dead times, mode retiming and edges
* the phase generator drives the channel's own switches, so each line carries its real gate load
* a switch is off where its gate crosses its own threshold: S3 at VCMI + vthn, S1 (bootstrapped)
* where its gate g falls through IN + vth_s1

* conditions: vdd is the corner's; vincm is the input common mode, overridden by the corner
.param vincm=0.8
* switch thresholds: VCMI at S3's source, with body effect; S1's main device at IN
* vth_s1 0.60 V: the model's vth of XMS at ss_cold with its bulk at VSS and vsb 1.0 V, the largest at
* any corner; its bulk is cb, so its own threshold at turn-off is lower and it opens later
* vth_low 0.35 V, below XMS's vth with bulk on source at ff_hot (0.37 V) and below S2's: S1 fully
* off and S2 first on, for the gap between them
.param vthn=0.45 vth_s1=0.60 vth_low=0.35
.csparam vdd_v={vdd}
.csparam vthn_v={vthn}
.csparam vth_s1_v={vth_s1}
.csparam vth_low_v={vth_low}
.csparam vincm_v={vincm}

* supply
Vdd vdd 0 pwl(0 0 10n {vdd})

* clock: 2 MHz, 50% duty, 1 ns edges, through 100 Ohm
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
Rclk clk_src clk 100

* mode inputs: logic levels from a sequencer-like source, 1 ns edges, 100 Ohm, each toggling once in a phi2
Vofs ofs_src 0 pwl(0 0 900n 0 901n {vdd})
Rofs ofs_src tm_ofs_in 100
Vinj inj_src 0 pwl(0 0 1400n 0 1401n {vdd})
Rinj inj_src tm_inj_in 100
Vbuf buf_src 0 pwl(0 0 1900n 0 1901n {vdd})
Rbuf buf_src buf_en_in 100

* the channel: the phase generator drives the real switch gates of the switched-capacitor network,
* the CMFB and the buffers; ADC and tester loads as in the channel bench
Vrefsup vrefsup 0 {vdd}
Iref vrefsup iref 10u
Riref vrefsup iref 10Meg
Vcmr vcmref_s 0 0.6
Rcmr vcmref_s vcmref 50
Vinp inp_s 0 {vincm}
Rinp inp_s inp 50
Rinn inp_s inn 50
Xcadp outp 0 cap_cmim w=36.46u l=36.46u
Xcadn outn 0 cap_cmim w=36.46u l=36.46u
Ctstp toutp 0 10p
Ctstn toutn 0 10p
.include cells/snesense.spice
Xdut vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs_in tm_inj_in buf_en_in snesense

* analysis
.save v(clk) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph1e) v(xdut.ph1eb) v(xdut.ph2) v(xdut.ph2b) v(xdut.s1nn) v(xdut.s1nnb) v(xdut.s1nt) v(xdut.s1ntb)
+ v(xdut.inj) v(xdut.injb) v(xdut.bufen) v(xdut.xph.tminj) v(xdut.vcmi) v(inp) v(inn)
+ v(xdut.xnet.xs1p.g) v(xdut.xnet.xs1nn.g) v(xdut.xnet.xs1nt.g)
* 1 ns output step: the figures agree with a 0.1 ns step within 3 ps at tt, in 40% of the time
.tran 1n 2600n uic

.control
run
let vh = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let vcmi1 = -1
meas tran vcmi1 find v(xdut.vcmi) at=790n
let vcmi3 = -1
meas tran vcmi3 find v(xdut.vcmi) at=1790n
let vth_s3_1 = vcmi1 + vthn_v
let vth_s3_3 = vcmi3 + vthn_v
* the instants each measure finds go to phases_meas.txt in the run folder (a failed one still shows in the log)
echo "phases: measured instants and edges, s" > phases_meas.txt

* 50% crossings: t<window>_<signal>; falls and rises listed by window
let t1_ph1 = -1
meas tran t1_ph1 when v(xdut.ph1)=$&vh fall=1 td=700n >> phases_meas.txt
let t1_ph1e = -1
meas tran t1_ph1e when v(xdut.ph1e)=$&vh fall=1 td=700n >> phases_meas.txt
let t1_s1nn = -1
meas tran t1_s1nn when v(xdut.s1nn)=$&vh fall=1 td=700n >> phases_meas.txt
let t1_ph1b = -1
meas tran t1_ph1b when v(xdut.ph1b)=$&vh rise=1 td=700n >> phases_meas.txt
let t1_ph1eb = -1
meas tran t1_ph1eb when v(xdut.ph1eb)=$&vh rise=1 td=700n >> phases_meas.txt
let t1_s1nnb = -1
meas tran t1_s1nnb when v(xdut.s1nnb)=$&vh rise=1 td=700n >> phases_meas.txt
let t1_ph2 = -1
meas tran t1_ph2 when v(xdut.ph2)=$&vh rise=1 td=700n >> phases_meas.txt
let t1_ph2b = -1
meas tran t1_ph2b when v(xdut.ph2b)=$&vh fall=1 td=700n >> phases_meas.txt

let t2_ph2 = -1
meas tran t2_ph2 when v(xdut.ph2)=$&vh fall=1 td=950n >> phases_meas.txt
let t2_ph2b = -1
meas tran t2_ph2b when v(xdut.ph2b)=$&vh rise=1 td=950n >> phases_meas.txt
let t2_ph1 = -1
meas tran t2_ph1 when v(xdut.ph1)=$&vh rise=1 td=950n >> phases_meas.txt
let t2_ph1e = -1
meas tran t2_ph1e when v(xdut.ph1e)=$&vh rise=1 td=950n >> phases_meas.txt
let t2_s1nn = -1
meas tran t2_s1nn when v(xdut.s1nn)=$&vh rise=1 td=950n >> phases_meas.txt
let t2_ph1b = -1
meas tran t2_ph1b when v(xdut.ph1b)=$&vh fall=1 td=950n >> phases_meas.txt
let t2_ph1eb = -1
meas tran t2_ph1eb when v(xdut.ph1eb)=$&vh fall=1 td=950n >> phases_meas.txt
let t2_s1nnb = -1
meas tran t2_s1nnb when v(xdut.s1nnb)=$&vh fall=1 td=950n >> phases_meas.txt

let t3_ph1 = -1
meas tran t3_ph1 when v(xdut.ph1)=$&vh fall=1 td=1700n >> phases_meas.txt
let t3_ph1e = -1
meas tran t3_ph1e when v(xdut.ph1e)=$&vh fall=1 td=1700n >> phases_meas.txt
let t3_s1nt = -1
meas tran t3_s1nt when v(xdut.s1nt)=$&vh fall=1 td=1700n >> phases_meas.txt
let t3_ph1b = -1
meas tran t3_ph1b when v(xdut.ph1b)=$&vh rise=1 td=1700n >> phases_meas.txt
let t3_ph1eb = -1
meas tran t3_ph1eb when v(xdut.ph1eb)=$&vh rise=1 td=1700n >> phases_meas.txt
let t3_s1ntb = -1
meas tran t3_s1ntb when v(xdut.s1ntb)=$&vh rise=1 td=1700n >> phases_meas.txt
let t3_ph2 = -1
meas tran t3_ph2 when v(xdut.ph2)=$&vh rise=1 td=1700n >> phases_meas.txt
let t3_ph2b = -1
meas tran t3_ph2b when v(xdut.ph2b)=$&vh fall=1 td=1700n >> phases_meas.txt
let t3_inj = -1
meas tran t3_inj when v(xdut.inj)=$&vh rise=1 td=1700n >> phases_meas.txt
let t3_injb = -1
meas tran t3_injb when v(xdut.injb)=$&vh fall=1 td=1700n >> phases_meas.txt

let t4_ph2 = -1
meas tran t4_ph2 when v(xdut.ph2)=$&vh fall=1 td=1950n >> phases_meas.txt
let t4_ph2b = -1
meas tran t4_ph2b when v(xdut.ph2b)=$&vh rise=1 td=1950n >> phases_meas.txt
let t4_inj = -1
meas tran t4_inj when v(xdut.inj)=$&vh fall=1 td=1950n >> phases_meas.txt
let t4_injb = -1
meas tran t4_injb when v(xdut.injb)=$&vh rise=1 td=1950n >> phases_meas.txt
let t4_ph1 = -1
meas tran t4_ph1 when v(xdut.ph1)=$&vh rise=1 td=1950n >> phases_meas.txt
let t4_ph1e = -1
meas tran t4_ph1e when v(xdut.ph1e)=$&vh rise=1 td=1950n >> phases_meas.txt
let t4_s1nt = -1
meas tran t4_s1nt when v(xdut.s1nt)=$&vh rise=1 td=1950n >> phases_meas.txt
let t4_ph1b = -1
meas tran t4_ph1b when v(xdut.ph1b)=$&vh fall=1 td=1950n >> phases_meas.txt
let t4_ph1eb = -1
meas tran t4_ph1eb when v(xdut.ph1eb)=$&vh fall=1 td=1950n >> phases_meas.txt
let t4_s1ntb = -1
meas tran t4_s1ntb when v(xdut.s1ntb)=$&vh fall=1 td=1950n >> phases_meas.txt

* switch turn-off instants at their own thresholds, W1 and W3
let s3_off1 = -1
meas tran s3_off1 when v(xdut.ph1e)=$&vth_s3_1 fall=1 td=700n >> phases_meas.txt
let s3_off3 = -1
meas tran s3_off3 when v(xdut.ph1e)=$&vth_s3_3 fall=1 td=1700n >> phases_meas.txt
let s1p_th = v(inp) + vth_s1_v
let s1n_th = v(inn) + vth_s1_v
let s1p_off1 = -1
meas tran s1p_off1 when v(xdut.xnet.xs1p.g)=s1p_th fall=1 td=700n >> phases_meas.txt
let s1p_off3 = -1
meas tran s1p_off3 when v(xdut.xnet.xs1p.g)=s1p_th fall=1 td=1700n >> phases_meas.txt
let s1n_off1 = -1
meas tran s1n_off1 when v(xdut.xnet.xs1nn.g)=s1n_th fall=1 td=700n >> phases_meas.txt
let s1n_off3 = -1
meas tran s1n_off3 when v(xdut.xnet.xs1nt.g)=s1p_th fall=1 td=1700n >> phases_meas.txt
* S1 fully off (g at IN + vth_low) and S2 first on (either half at vth_low), W1 and W3
let s1p_low = v(inp) + vth_low_v
let s1n_low = v(inn) + vth_low_v
let s1p_end1 = -1
meas tran s1p_end1 when v(xdut.xnet.xs1p.g)=s1p_low fall=1 td=700n >> phases_meas.txt
let s1n_end1 = -1
meas tran s1n_end1 when v(xdut.xnet.xs1nn.g)=s1n_low fall=1 td=700n >> phases_meas.txt
let s1p_end3 = -1
meas tran s1p_end3 when v(xdut.xnet.xs1p.g)=s1p_low fall=1 td=1700n >> phases_meas.txt
let s1n_end3 = -1
meas tran s1n_end3 when v(xdut.xnet.xs1nt.g)=s1p_low fall=1 td=1700n >> phases_meas.txt
let s2n_lvl = vincm_v + vth_low_v
let s2p_lvl = vincm_v - vth_low_v
let s2_on1 = -1
meas tran s2_on1 when v(xdut.ph2b)=$&s2p_lvl fall=1 td=700n >> phases_meas.txt
let s2_on3 = -1
meas tran s2_on3 when v(xdut.ph2b)=$&s2p_lvl fall=1 td=1700n >> phases_meas.txt
if s2n_lvl < vdd_v
  let s2n_on1 = -1
  meas tran s2n_on1 when v(xdut.ph2)=$&s2n_lvl rise=1 td=700n >> phases_meas.txt
  let s2n_on3 = -1
  meas tran s2n_on3 when v(xdut.ph2)=$&s2n_lvl rise=1 td=1700n >> phases_meas.txt
  if s2n_on1 > 0
    if s2n_on1 < s2_on1
      let s2_on1 = s2n_on1
    end
  end
  if s2n_on3 > 0
    if s2n_on3 < s2_on3
      let s2_on3 = s2n_on3
    end
  end
end

* edges, 10-90%, W1 and W2
let e_ph1f = -1
meas tran e_ph1f trig v(xdut.ph1) val=$&v90 fall=1 td=700n targ v(xdut.ph1) val=$&v10 fall=1 td=700n >> phases_meas.txt
let e_ph1br = -1
meas tran e_ph1br trig v(xdut.ph1b) val=$&v10 rise=1 td=700n targ v(xdut.ph1b) val=$&v90 rise=1 td=700n >> phases_meas.txt
let e_ph2r = -1
meas tran e_ph2r trig v(xdut.ph2) val=$&v10 rise=1 td=700n targ v(xdut.ph2) val=$&v90 rise=1 td=700n >> phases_meas.txt
let e_ph2bf = -1
meas tran e_ph2bf trig v(xdut.ph2b) val=$&v90 fall=1 td=700n targ v(xdut.ph2b) val=$&v10 fall=1 td=700n >> phases_meas.txt
let e_ph1r = -1
meas tran e_ph1r trig v(xdut.ph1) val=$&v10 rise=1 td=950n targ v(xdut.ph1) val=$&v90 rise=1 td=950n >> phases_meas.txt
let e_ph1bf = -1
meas tran e_ph1bf trig v(xdut.ph1b) val=$&v90 fall=1 td=950n targ v(xdut.ph1b) val=$&v10 fall=1 td=950n >> phases_meas.txt
let e_ph2f = -1
meas tran e_ph2f trig v(xdut.ph2) val=$&v90 fall=1 td=950n targ v(xdut.ph2) val=$&v10 fall=1 td=950n >> phases_meas.txt
let e_ph2br = -1
meas tran e_ph2br trig v(xdut.ph2b) val=$&v10 rise=1 td=950n targ v(xdut.ph2b) val=$&v90 rise=1 td=950n >> phases_meas.txt

* retiming: phi1's rise in cycles 2, 3, 4; the retimed changes; PH1E's falls after them
let r2_ph1e = -1
meas tran r2_ph1e when v(xdut.ph1e)=$&vh fall=1 td=1200n >> phases_meas.txt
let r3_ph1 = -1
meas tran r3_ph1 when v(xdut.ph1)=$&vh rise=1 td=1450n >> phases_meas.txt
let r3_ph1e = -1
meas tran r3_ph1e when v(xdut.ph1e)=$&vh rise=1 td=1450n >> phases_meas.txt
let r4_ph1e = -1
meas tran r4_ph1e when v(xdut.ph1e)=$&vh fall=1 td=2200n >> phases_meas.txt
* TM_OFS at the switch drives: S1NN falls and S1NT rises after cycle 2's phi1 rise
let ofs_nn = -1
meas tran ofs_nn when v(xdut.s1nn)=$&vh fall=1 td=950n >> phases_meas.txt
let ofs_nt = -1
meas tran ofs_nt when v(xdut.s1nt)=$&vh rise=1 td=950n >> phases_meas.txt
* TM_INJ at its flop (INJ itself moves only in phi2); BUF_EN at its pin
let inj_q = -1
meas tran inj_q when v(xdut.xph.tminj)=$&vh rise=1 td=1450n >> phases_meas.txt
let buf_q = -1
meas tran buf_q when v(xdut.bufen)=$&vh rise=1 td=1950n >> phases_meas.txt


* every measure succeeded?
let ok = 1
foreach m vcmi1 vcmi3 t1_ph1 t1_ph1e t1_s1nn t1_ph1b t1_ph1eb t1_s1nnb t1_ph2 t1_ph2b t2_ph2 t2_ph2b t2_ph1 t2_ph1e t2_s1nn t2_ph1b t2_ph1eb t2_s1nnb t3_ph1 t3_ph1e t3_s1nt t3_ph1b t3_ph1eb t3_s1ntb t3_ph2 t3_ph2b t3_inj t3_injb t4_ph2 t4_ph2b t4_inj t4_injb t4_ph1 t4_ph1e t4_s1nt t4_ph1b t4_ph1eb t4_s1ntb s3_off1 s3_off3 s1p_off1 s1p_off3 s1n_off1 s1n_off3 s1p_end1 s1n_end1 s1p_end3 s1n_end3 s2_on1 s2_on3 e_ph1f e_ph1br e_ph2r e_ph2bf e_ph1r e_ph1bf e_ph2f e_ph2br r2_ph1e r3_ph1 r3_ph1e r4_ph1e ofs_nn ofs_nt inj_q buf_q
  if $m < 0
    echo "phases: measure $m failed"
    let ok = 0
  end
end

if ok > 0
  * Sets of instants are gathered into vectors by index (full precision; $& text keeps 6 digits)
  * the lead is S1's turn-off minus S3's; the gap is S2's first conduction minus S1's last
  let leads = vector(4)
  let leads[0] = s1p_off1 - s3_off1
  let leads[1] = s1n_off1 - s3_off1
  let leads[2] = s1p_off3 - s3_off3
  let leads[3] = s1n_off3 - s3_off3
  let lead_ns = 1e9*vecmin(leads)
  let gaps12 = vector(4)
  let gaps12[0] = s2_on1 - s1p_end1
  let gaps12[1] = s2_on1 - s1n_end1
  let gaps12[2] = s2_on3 - s1p_end3
  let gaps12[3] = s2_on3 - s1n_end3
  let s1_s2_gap_ns = 1e9*vecmin(gaps12)
  let lead50_ns = 1e9*(t1_ph1 - t1_ph1e)

  * dead times: the first output of the next phase on minus the last output of the previous phase off
  let off6 = vector(6)
  let on2 = vector(2)
  let off2 = vector(2)
  let on6 = vector(6)
  let off4 = vector(4)
  let on4 = vector(4)
  let gaps = vector(4)
  let k = 0
  foreach m t1_ph1 t1_ph1e t1_s1nn t1_ph1b t1_ph1eb t1_s1nnb
    let off6[$&k] = $m
    let k = k + 1
  end
  let on2[0] = t1_ph2
  let on2[1] = t1_ph2b
  let gaps[0] = vecmin(on2) - vecmax(off6)
  let off2[0] = t2_ph2
  let off2[1] = t2_ph2b
  let k = 0
  foreach m t2_ph1 t2_ph1e t2_s1nn t2_ph1b t2_ph1eb t2_s1nnb
    let on6[$&k] = $m
    let k = k + 1
  end
  let gaps[1] = vecmin(on6) - vecmax(off2)
  let k = 0
  foreach m t3_ph1 t3_ph1e t3_s1nt t3_ph1b t3_ph1eb t3_s1ntb
    let off6[$&k] = $m
    let k = k + 1
  end
  let k = 0
  foreach m t3_ph2 t3_ph2b t3_inj t3_injb
    let on4[$&k] = $m
    let k = k + 1
  end
  let gaps[2] = vecmin(on4) - vecmax(off6)
  let k = 0
  foreach m t4_ph2 t4_ph2b t4_inj t4_injb
    let off4[$&k] = $m
    let k = k + 1
  end
  let k = 0
  foreach m t4_ph1 t4_ph1e t4_s1nt t4_ph1b t4_ph1eb t4_s1ntb
    let on6[$&k] = $m
    let k = k + 1
  end
  let gaps[3] = vecmin(on6) - vecmax(off4)
  let dead_ns = 1e9*vecmin(gaps)
  let dead_max_ns = 1e9*vecmax(gaps)

  * retiming: phi1 has risen when the later of PH1 and PH1E has; TM_OFS has changed at the
  * earlier of S1NN's fall and S1NT's rise, and finished changing at the later one
  let pair = vector(2)
  let pair[0] = t2_ph1
  let pair[1] = t2_ph1e
  let rise2 = vecmax(pair)
  let pair[0] = r3_ph1
  let pair[1] = r3_ph1e
  let rise3 = vecmax(pair)
  let pair[0] = t4_ph1
  let pair[1] = t4_ph1e
  let rise4 = vecmax(pair)
  let pair[0] = ofs_nn
  let pair[1] = ofs_nt
  let retime_ns = 1e9*(vecmin(pair) - rise2)
  let retime_lead_ns = 1e9*(r2_ph1e - vecmax(pair))
  let three = vector(3)
  let three[0] = retime_ns
  let three[1] = 1e9*(inj_q - rise3)
  let three[2] = 1e9*(buf_q - rise4)
  let retime_worst_ns = vecmin(three)
  let three[0] = retime_lead_ns
  let three[1] = 1e9*(t3_ph1e - inj_q)
  let three[2] = 1e9*(r4_ph1e - buf_q)
  let retime_lead_worst_ns = vecmin(three)

  let edges = vector(8)
  let k = 0
  foreach m e_ph1f e_ph1br e_ph2r e_ph2bf e_ph1r e_ph1bf e_ph2f e_ph2br
    let edges[$&k] = $m
    let k = k + 1
  end
  let edge_ns = 1e9*vecmax(edges)
  let vcmi_v = vcmi1

  print lead_ns lead50_ns s1_s2_gap_ns dead_ns dead_max_ns retime_ns retime_lead_ns retime_worst_ns retime_lead_worst_ns edge_ns vcmi_v
else
  foreach f lead_ns lead50_ns s1_s2_gap_ns dead_ns dead_max_ns retime_ns retime_lead_ns retime_worst_ns retime_lead_worst_ns edge_ns vcmi_v
    echo "$f = failed"
  end
end
.endc
.end
