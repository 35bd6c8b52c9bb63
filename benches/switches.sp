snesense switches: on-resistance of S1 (clocked) and S3, VCMI's source impedance, stress on S1's devices
* S2 and S6, phi2's switches, are in the switches_phi2 bench
.param vincm=0.8
.param dlt=5m

* supply and references
VDD vdd 0 {vdd}
VSSQ vss_q 0 0
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VCMI vcmi_s 0 0.37
RCMI vcmi_s vcmi 1k

* phases for the clocked copies, 2 MHz: 1 ns edges through 100 Ohm, PH1 and PH1B one line a copy
* PH1B leads PH1 by 0.1 ns, as in the phase generator; PH1E falls 3 ns before PH1; the run starts in
* phi2, where every node has a DC path and S1 is off with Cb charged
VP1 ph1_s 0 pulse(0 {vdd} 50n 1n 1n 239n 500n)
VP1B ph1b_s 0 pulse({vdd} 0 49.9n 1n 1n 239n 500n)
VP1E ph1e_s 0 pulse(0 {vdd} 50n 1n 1n 236n 500n)
RP1E ph1e_s ph1e 100
VP2 ph2_s 0 pulse({vdd} 0 45n 1n 1n 248n 500n)
RP2 ph2_s ph2 100
VP2B ph2b_s 0 pulse(0 {vdd} 44.9n 1n 1n 248n 500n)
RP2B ph2b_s ph2b 100

* test levels: each switch gets dlt across it through 2 x 100 Ohm, its other end at the level
* S1 at vincm and at 0.6..1.0 V
VL vl 0 {vincm}
VLA vla vl {dlt}
VL1 vl1 0 0.6
VL1A vl1a vl1 {dlt}
VL2 vl2 0 0.7
VL2A vl2a vl2 {dlt}
VL3 vl3 0 0.8
VL3A vl3a vl3 {dlt}
VL4 vl4 0 0.9
VL4A vl4a vl4 {dlt}
VL5 vl5 0 1.0
VL5A vl5a vl5 {dlt}
VO vo 0 0.6
VOA voa vo {dlt}

.include cells/snesense.spice

* copies A, clocked normal mode: S1p (INP to bp) and S1n normal (INN to bn), at vincm (A0) and at
* 0.6..1.0 V (A1..A5); X floats in phi2, 10 MOhm to VCMI stands for the charge that phi1 leaves
XNA0 vdd 0 inpa0 inna0 outpa0 outna0 xpa0 xna0 vcmi vcmref ph1a0 ph1ba0 ph1e ph2 ph2b ph1a0 ph1ba0
+ vss_q vdd vss_q vdd bpa0 bna0 cfpa0 cfna0 snesense_scnet
RP1A0 ph1_s ph1a0 100
RP1BA0 ph1b_s ph1ba0 100
V1PA0 vla m1pa0 0
R1PA0 m1pa0 inpa0 100
R1PBA0 vl bpa0 100
V1NA0 vla m1na0 0
R1NA0 m1na0 inna0 100
R1NBA0 vl bna0 100
RDOPA0 outpa0 vcmref 10Meg
RDONA0 outna0 vcmref 10Meg
RDXPA0 xpa0 vcmi 10Meg
RDXNA0 xna0 vcmi 10Meg
XNA1 vdd 0 inpa1 inna1 outpa1 outna1 xpa1 xna1 vcmi vcmref ph1a1 ph1ba1 ph1e ph2 ph2b ph1a1 ph1ba1
+ vss_q vdd vss_q vdd bpa1 bna1 cfpa1 cfna1 snesense_scnet
RP1A1 ph1_s ph1a1 100
RP1BA1 ph1b_s ph1ba1 100
V1PA1 vl1a m1pa1 0
R1PA1 m1pa1 inpa1 100
R1PBA1 vl1 bpa1 100
V1NA1 vl1a m1na1 0
R1NA1 m1na1 inna1 100
R1NBA1 vl1 bna1 100
RDOPA1 outpa1 vcmref 10Meg
RDONA1 outna1 vcmref 10Meg
RDXPA1 xpa1 vcmi 10Meg
RDXNA1 xna1 vcmi 10Meg
XNA2 vdd 0 inpa2 inna2 outpa2 outna2 xpa2 xna2 vcmi vcmref ph1a2 ph1ba2 ph1e ph2 ph2b ph1a2 ph1ba2
+ vss_q vdd vss_q vdd bpa2 bna2 cfpa2 cfna2 snesense_scnet
RP1A2 ph1_s ph1a2 100
RP1BA2 ph1b_s ph1ba2 100
V1PA2 vl2a m1pa2 0
R1PA2 m1pa2 inpa2 100
R1PBA2 vl2 bpa2 100
V1NA2 vl2a m1na2 0
R1NA2 m1na2 inna2 100
R1NBA2 vl2 bna2 100
RDOPA2 outpa2 vcmref 10Meg
RDONA2 outna2 vcmref 10Meg
RDXPA2 xpa2 vcmi 10Meg
RDXNA2 xna2 vcmi 10Meg
XNA3 vdd 0 inpa3 inna3 outpa3 outna3 xpa3 xna3 vcmi vcmref ph1a3 ph1ba3 ph1e ph2 ph2b ph1a3 ph1ba3
+ vss_q vdd vss_q vdd bpa3 bna3 cfpa3 cfna3 snesense_scnet
RP1A3 ph1_s ph1a3 100
RP1BA3 ph1b_s ph1ba3 100
V1PA3 vl3a m1pa3 0
R1PA3 m1pa3 inpa3 100
R1PBA3 vl3 bpa3 100
V1NA3 vl3a m1na3 0
R1NA3 m1na3 inna3 100
R1NBA3 vl3 bna3 100
RDOPA3 outpa3 vcmref 10Meg
RDONA3 outna3 vcmref 10Meg
RDXPA3 xpa3 vcmi 10Meg
RDXNA3 xna3 vcmi 10Meg
XNA4 vdd 0 inpa4 inna4 outpa4 outna4 xpa4 xna4 vcmi vcmref ph1a4 ph1ba4 ph1e ph2 ph2b ph1a4 ph1ba4
+ vss_q vdd vss_q vdd bpa4 bna4 cfpa4 cfna4 snesense_scnet
RP1A4 ph1_s ph1a4 100
RP1BA4 ph1b_s ph1ba4 100
V1PA4 vl4a m1pa4 0
R1PA4 m1pa4 inpa4 100
R1PBA4 vl4 bpa4 100
V1NA4 vl4a m1na4 0
R1NA4 m1na4 inna4 100
R1NBA4 vl4 bna4 100
RDOPA4 outpa4 vcmref 10Meg
RDONA4 outna4 vcmref 10Meg
RDXPA4 xpa4 vcmi 10Meg
RDXNA4 xna4 vcmi 10Meg
XNA5 vdd 0 inpa5 inna5 outpa5 outna5 xpa5 xna5 vcmi vcmref ph1a5 ph1ba5 ph1e ph2 ph2b ph1a5 ph1ba5
+ vss_q vdd vss_q vdd bpa5 bna5 cfpa5 cfna5 snesense_scnet
RP1A5 ph1_s ph1a5 100
RP1BA5 ph1b_s ph1ba5 100
V1PA5 vl5a m1pa5 0
R1PA5 m1pa5 inpa5 100
R1PBA5 vl5 bpa5 100
V1NA5 vl5a m1na5 0
R1NA5 m1na5 inna5 100
R1NBA5 vl5 bna5 100
RDOPA5 outpa5 vcmref 10Meg
RDONA5 outna5 vcmref 10Meg
RDXPA5 xpa5 vcmi 10Meg
RDXNA5 xna5 vcmi 10Meg

* copies B, clocked test mode: S1n test (INP to bn), at vincm (B0) and at 0.6..1.0 V (B1..B5)
XNB0 vdd 0 inpb0 innb0 outpb0 outnb0 xpb0 xnb0 vcmi vcmref ph1b0 ph1bb0 ph1e ph2 ph2b vss_q vdd
+ ph1b0 ph1bb0 vss_q vdd bpb0 bnb0 cfpb0 cfnb0 snesense_scnet
RP1B0 ph1_s ph1b0 100
RP1BB0 ph1b_s ph1bb0 100
V1TB0 vla m1tb0 0
R1TB0 m1tb0 inpb0 100
R1TBB0 vl bnb0 100
RINNB0 vl innb0 100
RDOPB0 outpb0 vcmref 10Meg
RDONB0 outnb0 vcmref 10Meg
RDXPB0 xpb0 vcmi 10Meg
RDXNB0 xnb0 vcmi 10Meg
XNB1 vdd 0 inpb1 innb1 outpb1 outnb1 xpb1 xnb1 vcmi vcmref ph1b1 ph1bb1 ph1e ph2 ph2b vss_q vdd
+ ph1b1 ph1bb1 vss_q vdd bpb1 bnb1 cfpb1 cfnb1 snesense_scnet
RP1B1 ph1_s ph1b1 100
RP1BB1 ph1b_s ph1bb1 100
V1TB1 vl1a m1tb1 0
R1TB1 m1tb1 inpb1 100
R1TBB1 vl1 bnb1 100
RINNB1 vl1 innb1 100
RDOPB1 outpb1 vcmref 10Meg
RDONB1 outnb1 vcmref 10Meg
RDXPB1 xpb1 vcmi 10Meg
RDXNB1 xnb1 vcmi 10Meg
XNB2 vdd 0 inpb2 innb2 outpb2 outnb2 xpb2 xnb2 vcmi vcmref ph1b2 ph1bb2 ph1e ph2 ph2b vss_q vdd
+ ph1b2 ph1bb2 vss_q vdd bpb2 bnb2 cfpb2 cfnb2 snesense_scnet
RP1B2 ph1_s ph1b2 100
RP1BB2 ph1b_s ph1bb2 100
V1TB2 vl2a m1tb2 0
R1TB2 m1tb2 inpb2 100
R1TBB2 vl2 bnb2 100
RINNB2 vl2 innb2 100
RDOPB2 outpb2 vcmref 10Meg
RDONB2 outnb2 vcmref 10Meg
RDXPB2 xpb2 vcmi 10Meg
RDXNB2 xnb2 vcmi 10Meg
XNB3 vdd 0 inpb3 innb3 outpb3 outnb3 xpb3 xnb3 vcmi vcmref ph1b3 ph1bb3 ph1e ph2 ph2b vss_q vdd
+ ph1b3 ph1bb3 vss_q vdd bpb3 bnb3 cfpb3 cfnb3 snesense_scnet
RP1B3 ph1_s ph1b3 100
RP1BB3 ph1b_s ph1bb3 100
V1TB3 vl3a m1tb3 0
R1TB3 m1tb3 inpb3 100
R1TBB3 vl3 bnb3 100
RINNB3 vl3 innb3 100
RDOPB3 outpb3 vcmref 10Meg
RDONB3 outnb3 vcmref 10Meg
RDXPB3 xpb3 vcmi 10Meg
RDXNB3 xnb3 vcmi 10Meg
XNB4 vdd 0 inpb4 innb4 outpb4 outnb4 xpb4 xnb4 vcmi vcmref ph1b4 ph1bb4 ph1e ph2 ph2b vss_q vdd
+ ph1b4 ph1bb4 vss_q vdd bpb4 bnb4 cfpb4 cfnb4 snesense_scnet
RP1B4 ph1_s ph1b4 100
RP1BB4 ph1b_s ph1bb4 100
V1TB4 vl4a m1tb4 0
R1TB4 m1tb4 inpb4 100
R1TBB4 vl4 bnb4 100
RINNB4 vl4 innb4 100
RDOPB4 outpb4 vcmref 10Meg
RDONB4 outnb4 vcmref 10Meg
RDXPB4 xpb4 vcmi 10Meg
RDXNB4 xnb4 vcmi 10Meg
XNB5 vdd 0 inpb5 innb5 outpb5 outnb5 xpb5 xnb5 vcmi vcmref ph1b5 ph1bb5 ph1e ph2 ph2b vss_q vdd
+ ph1b5 ph1bb5 vss_q vdd bpb5 bnb5 cfpb5 cfnb5 snesense_scnet
RP1B5 ph1_s ph1b5 100
RP1BB5 ph1b_s ph1bb5 100
V1TB5 vl5a m1tb5 0
R1TB5 m1tb5 inpb5 100
R1TBB5 vl5 bnb5 100
RINNB5 vl5 innb5 100
RDOPB5 outpb5 vcmref 10Meg
RDONB5 outnb5 vcmref 10Meg
RDXPB5 xpb5 vcmi 10Meg
RDXNB5 xnb5 vcmi 10Meg

* copy C, phi2 held, as in the switches_phi2 bench that measures S2 and S6 on it; here it is part of
* VCMI's load, as when this bench measured them too (without it s1_stress reads 1.0061, not 1.0071)
XNC vdd 0 inpc innc outpc outnc xpc xnc vcmi vcmref 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd bpc bnc
+ cfpc cfnc snesense_scnet
V2 vla m2 0
R2 m2 bpc 100
R2B vl bnc 100
V6P voa m6p 0
R6P m6p cfpc 100
R6PB vo outpc 100
V6N voa m6n 0
R6N m6n cfnc 100
R6NB vo outnc 100
RINPC vl inpc 100
RINNC vl innc 100
* X floats in phi2: 10 MOhm to VCMI stands for the charge that phi1 leaves
RDXPC xpc vcmi 10Meg
RDXNC xnc vcmi 10Meg

* VCMI from the bias block, loaded by copy L held in phi1 (S3 on, top plates on VCMI)
* an operating point does not boost S1's gate: 300 Ohm from each bottom plate to the input stands
* for S1 on; 0.5 pF a side stands for the OTA's input
Vrefsup vrefsup 0 {vdd}
Iref vrefsup iref 10u
Riref vrefsup iref 10Meg
XB vdd 0 iref vbp vbpc vbn vbref vcmib ibuf vss_q snesense_bias
XNL vdd 0 inpl innl outpl outnl xpl xnl vcmib vcmref vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd bpl bnl
+ cfpl cfnl snesense_scnet
RINPL vl inpl 50
RINNL vl innl 50
RBPL inpl bpl 300
RBNL innl bnl 300
RDOPL outpl vcmref 10Meg
RDONL outnl vcmref 10Meg
CPPL xpl 0 0.5p
CPNL xnl 0 0.5p
* S3 on-resistance: 1 uA into xp and out of xn, so VCMI itself carries no test current
I3P 0 xpl 1u
I3N xnl 0 1u
* probe of VCMI's impedance
IZ 0 vcmib dc 0 ac 1

.control
set num_threads=1

* S3 and VCMI's level at the operating point
op
let s3p = (v(xpl) - v(vcmib))/1u
let s3n = (v(vcmib) - v(xnl))/1u
let s3_ron_ohm = s3p
if s3n > s3_ron_ohm
  let s3_ron_ohm = s3n
end
let vcmi_v = v(vcmib)
set p_op = $curplot

* VCMI's source impedance, 1 kHz to 4.5 MHz
ac dec 20 1k 4.5Meg
let r_vcmi_ohm = vecmax(mag(v(vcmib)))
set p_ac = $curplot

* S1, clocked from the operating point (off, Cb charged) through three cycles; Ron read late in the
* third phi1, before PH1E falls at 1286 ns; steps of at most 0.5 ns, since at the default 1 ns a run
* with S2 on in phi1 (ff_cold, 0.6 V) stopped at S1's turn-off in the isolated p-well's diode
tran 1n 1350n 0 0.5n
* Ron as its mean over 1275..1285 ns
let late = (time ge 1275n)*(time le 1285n)
let rp = (v(inpa0) - v(bpa0))/i(v1pa0)
let rn = (v(inna0) - v(bna0))/i(v1na0)
let rt = (v(inpb0) - v(bnb0))/i(v1tb0)
let s1p_ron_ohm = mean(rp*late)/mean(late)
let s1nn_ron_ohm = mean(rn*late)/mean(late)
let s1nt_ron_ohm = mean(rt*late)/mean(late)
let s1_ron_ohm = s1p_ron_ohm
if s1nn_ron_ohm > s1_ron_ohm
  let s1_ron_ohm = s1nn_ron_ohm
end
if s1nt_ron_ohm > s1_ron_ohm
  let s1_ron_ohm = s1nt_ron_ohm
end
* budget taken on the nominal Cs = 4.0 pF a side
let s1_tau_ns = s1_ron_ohm*4.0e-12*1e9

* each S1 over 0.6..1.0 V: Ron's spread (max - min)/min, the worst of the three
let ronp = vector(5)
let ronn = vector(5)
let ront = vector(5)
let vgs = vector(15)
let k = 0
foreach c 1 2 3 4 5
  let rp = (v(inpa{$c}) - v(bpa{$c}))/i(v1pa{$c})
  let rn = (v(inna{$c}) - v(bna{$c}))/i(v1na{$c})
  let rt = (v(inpb{$c}) - v(bnb{$c}))/i(v1tb{$c})
  let ronp[$&k] = mean(rp*late)/mean(late)
  let ronn[$&k] = mean(rn*late)/mean(late)
  let ront[$&k] = mean(rt*late)/mean(late)
  let k5 = k + 5
  let k10 = k + 10
  let vgs[$&k] = mean((v(xna{$c}.xs1p.g) - v(inpa{$c}))*late)/mean(late)
  let vgs[$&k5] = mean((v(xna{$c}.xs1nn.g) - v(inna{$c}))*late)/mean(late)
  let vgs[$&k10] = mean((v(xnb{$c}.xs1nt.g) - v(inpb{$c}))*late)/mean(late)
  let k = k + 1
end
* the boosted gate-source voltage, least of the three over the levels
let s1_vgs_min_v = vecmin(vgs)
let spreads = vector(3)
let spreads[0] = (vecmax(ronp) - vecmin(ronp))/vecmin(ronp)
let spreads[1] = (vecmax(ronn) - vecmin(ronn))/vecmin(ronn)
let spreads[2] = (vecmax(ront) - vecmin(ront))/vecmin(ront)
let s1_ron_spread_pct = 100*vecmax(spreads)
let three = vector(3)
let three[0] = vecmin(ronp)
let three[1] = vecmin(ronn)
let three[2] = vecmin(ront)
let s1_ron_min_ohm = vecmin(three)
let three[0] = vecmax(ronp)
let three[1] = vecmax(ronn)
let three[2] = vecmax(ront)
let s1_ron_max_ohm = vecmax(three)

* stress on the devices of the three bootstraps at 0.6 and 1.0 V, every instant of the run
* pairs gs, gd, ds, sb, db and gb, each device's terminals as in cells/snesense_s1.spice (d g s b)
* gate to bulk of XMCBI and XMX2, whose bulk is VSS, is left out: their gate is boosted only while
* their channel is on, at the source's level under the gate
* the n-well of the boosted pmos devices is ct: its worst voltage to the substrate is s1_well_v
set pres = ( xna1.xs1p xna1.xs1nn xna1.xs1nt xna5.xs1p xna5.xs1nn xna5.xs1nt xnb1.xs1p xnb1.xs1nn xnb1.xs1nt xnb5.xs1p xnb5.xs1nn xnb5.xs1nt )
set ins = ( inpa1 inna1 inpa1 inpa5 inna5 inpa5 inpb1 innb1 inpb1 inpb5 innb5 inpb5 )
set outs = ( bpa1 bna1 bna1 bpa5 bna5 bna5 bpb1 bnb1 bnb1 bpb5 bnb5 bnb5 )
set ens = ( ph1a1 ph1a1 vss_q ph1a5 ph1a5 vss_q ph1b1 vss_q ph1b1 ph1b5 vss_q ph1b5 )
set enbs = ( ph1ba1 ph1ba1 vdd ph1ba5 ph1ba5 vdd ph1bb1 vdd ph1bb1 ph1bb5 vdd ph1bb5 )
set names = ( xms xmcbd xmctc xmcbe xmcbi xmtg xmx1 xmx2 xmxu xmgx xiso xcb )
set dd = ( vout vcb vct vcb vcb vg vx vx vx vg vcb vct )
set dg = ( vg venb vg ven vg vx ven vg ven vx vdd1 vcb )
set ds = ( vin vss1 vdd1 vin vin vct vcb vcb vdd1 vcb vss1 vcb )
set dbk = ( vcb vss1 vct vss1 vss1 vct vss1 vss1 vdd1 vcb vss1 vcb )
set gbon = ( 1 1 1 1 0 1 1 0 1 1 1 1 )
let vdd1 = v(vdd)
let vss1 = v(vss_q)
let s1_stress_ratio = 0
let s1_well_v = 0
set worst_dev = none
set i = 1
foreach p $pres
  let vin = v($ins[$i])
  let vout = v($outs[$i])
  let ven = v($ens[$i])
  let venb = v($enbs[$i])
  let vg = v({$p}.g)
  let vct = v({$p}.ct)
  let vcb = v({$p}.cb)
  let vx = v({$p}.x)
  if vecmax(vct) > s1_well_v
    let s1_well_v = vecmax(vct)
  end
  set j = 1
  foreach n $names
    let d = $dd[$j]
    let g = $dg[$j]
    let s = $ds[$j]
    let b = $dbk[$j]
    let m = vector(6)
    let m[0] = vecmax(abs(g - s))
    let m[1] = vecmax(abs(g - d))
    let m[2] = vecmax(abs(d - s))
    let m[3] = vecmax(abs(s - b))
    let m[4] = vecmax(abs(d - b))
    let m[5] = $gbon[$j]*vecmax(abs(g - b))
    let ratio = vecmax(m)/vecmax(vdd1)
    if ratio > s1_stress_ratio
      let s1_stress_ratio = ratio
      set worst_dev = "{$p}.$n"
    end
    let jn = $j + 1
    set j = "$&jn"
  end
  let inext = $i + 1
  set i = "$&inext"
end
echo "switches: worst stress in $worst_dev"

foreach f s3_ron_ohm vcmi_v
  let {$f} = {$p_op}.{$f}
end
let r_vcmi_ohm = {$p_ac}.r_vcmi_ohm
* the common-mode series path at the largest Cs planned, 12 pF a side
let path_tau_ns = (s1_ron_ohm + s3_ron_ohm + 2*r_vcmi_ohm)*12e-12*1e9
print s1p_ron_ohm s1nn_ron_ohm s1nt_ron_ohm s1_ron_ohm s1_tau_ns s1_ron_spread_pct s1_ron_min_ohm s1_ron_max_ohm s1_vgs_min_v
print s3_ron_ohm vcmi_v r_vcmi_ohm path_tau_ns s1_stress_ratio s1_well_v
.endc
.end
