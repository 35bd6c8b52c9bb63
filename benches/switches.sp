snesense switches: on-resistance of S1, S2 and S6 with their phases held at the switch-on levels
.param vincm=0.8
.param dlt=5m

* supply and references
VDD vdd 0 {vdd}
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VCMI vcmi_s 0 0.37
RCMI vcmi_s vcmi 1k

* test levels: each switch gets dlt across it, its other end at the level
* S1 and S2 pass the input common mode (vincm); S6 passes the output, swept 0.45..0.75 V
VL vl 0 {vincm}
VLA vla vl {dlt}
VO vo 0 0.6
VOA voa vo {dlt}

.include cells/snesense.spice

* copy A, phi1 normal mode: S1p (INP to bp), S1n normal (INN to bn)
XNA vdd 0 inpa inna outpa outna xpa xna vcmi vcmref vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd bpa bna
+ cfpa cfna snesense_scnet
V1P vla m1p 0
R1P m1p inpa 100
R1PB vl bpa 100
V1NN vla m1nn 0
R1NN m1nn inna 100
R1NNB vl bna 100
RDOPA outpa vcmref 10Meg
RDONA outna vcmref 10Meg

* copy B, phi1 test mode: S1n test (INP to bn)
XNB vdd 0 inpb innb outpb outnb xpb xnb vcmi vcmref vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd bpb bnb
+ cfpb cfnb snesense_scnet
V1NT vla m1nt 0
R1NT m1nt inpb 100
R1NTB vl bnb 100
RINNB vl innb 100
RDOPB outpb vcmref 10Meg
RDONB outnb vcmref 10Meg

* copy C, phi2: S2 (bp to bn), S6p (cfp to OUTP), S6n (cfn to OUTN)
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
op
let s1p_ron_ohm = (v(inpa) - v(bpa))/i(v1p)
let s1nn_ron_ohm = (v(inna) - v(bna))/i(v1nn)
let s1nt_ron_ohm = (v(inpb) - v(bnb))/i(v1nt)
let s2_ron_ohm = (v(bpc) - v(bnc))/i(v2)
let s1_ron_ohm = s1p_ron_ohm
if s1nn_ron_ohm > s1_ron_ohm
  let s1_ron_ohm = s1nn_ron_ohm
end
if s1nt_ron_ohm > s1_ron_ohm
  let s1_ron_ohm = s1nt_ron_ohm
end
* budgets taken on the nominal Cs = 4.0 pF and Cf = 0.5 pF a side
let s1_tau_ns = s1_ron_ohm*4.0e-12*1e9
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

let s1p_ron_ohm = {$p_op}.s1p_ron_ohm
let s1nn_ron_ohm = {$p_op}.s1nn_ron_ohm
let s1nt_ron_ohm = {$p_op}.s1nt_ron_ohm
let s1_ron_ohm = {$p_op}.s1_ron_ohm
let s1_tau_ns = {$p_op}.s1_tau_ns
let s2_ron_ohm = {$p_op}.s2_ron_ohm
echo "s1p_ron_ohm = $&s1p_ron_ohm"
echo "s1nn_ron_ohm = $&s1nn_ron_ohm"
echo "s1nt_ron_ohm = $&s1nt_ron_ohm"
echo "s1_ron_ohm = $&s1_ron_ohm"
echo "s1_tau_ns = $&s1_tau_ns"
echo "s2_ron_ohm = $&s2_ron_ohm"
echo "s6_ron_ohm = $&s6_ron_ohm"
echo "s6_tau_ns = $&s6_tau_ns"
.endc
.end
