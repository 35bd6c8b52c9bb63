snesense model_switches: on-resistance of S2 and S6 in phi2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param dlt=5m

* supply and references
VDD vdd 0 {vdd}
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VCMI vcmi_s 0 0.37
RCMI vcmi_s vcmi 1k

* S2 passes the input common mode, S6 the output common mode; dlt across each
VL vl 0 {vincm}
VLA vla vl {dlt}
VO vo 0 0.6
VOA voa vo {dlt}

* phi2 levels on the network, as copy C of the switches bench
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
RDXPC xpc vcmi 10Meg
RDXNC xnc vcmi 10Meg

.control
op
let s2_ron_ohm = (v(bpc) - v(bnc))/i(v2)
let s6p_ron_ohm = (v(cfpc) - v(outpc))/i(v6p)
let s6n_ron_ohm = (v(cfnc) - v(outnc))/i(v6n)
let s6_ron_ohm = (s6p_ron_ohm + s6n_ron_ohm)/2
echo "s2_ron_ohm = $&s2_ron_ohm"
echo "s6_ron_ohm = $&s6_ron_ohm"
.endc
.end
