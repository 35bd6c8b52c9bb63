snesense switches_phi2: on-resistance of S2 and S6, phi2's switches, in a copy of the network held in phi2
* apart from the switches bench, whose clocked S1 copies take most of its time
.param vincm=0.8
.param dlt=5m

* supply and references
VDD vdd 0 {vdd}
VSSQ vss_q 0 0
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VCMI vcmi_s 0 0.37
RCMI vcmi_s vcmi 1k

* test levels: each switch gets dlt across it through 2 x 100 Ohm, its other end at the level
* S2 at vincm; S6 over the output range, 0.45..0.75 V
VL vl 0 {vincm}
VLA vla vl {dlt}
VO vo 0 0.6
VOA voa vo {dlt}

.include cells/snesense.spice

* copy C, phi2 held: S2 (bp to bn), S6p (cfp to OUTP), S6n (cfn to OUTN)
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

.control
set num_threads=1

* S2 at the operating point
op
let s2_ron_ohm = (v(bpc) - v(bnc))/i(v2)
set p_op = $curplot

* S6 over the output range
dc vo 0.45 0.75 5m
let ron6p = (v(cfpc) - v(outpc))/i(v6p)
let ron6n = (v(cfnc) - v(outnc))/i(v6n)
let s6_ron_ohm = vecmax(ron6p)
if vecmax(ron6n) > s6_ron_ohm
  let s6_ron_ohm = vecmax(ron6n)
end
let s6_tau_ns = s6_ron_ohm*0.5e-12*1e9

let s2_ron_ohm = {$p_op}.s2_ron_ohm
print s2_ron_ohm s6_ron_ohm s6_tau_ns
.endc
.end
