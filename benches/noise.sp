snesense noise: input-referred noise, an estimate from .noise of each held phase
* an estimate: each phase held, its .noise integrated (no periodic noise analysis here)
* phi1 probe: the charge S3 leaves on X, (Cs v_cs + Cf v_cf - Cp v_x)/Cs, differential
* phi2: X's dc path opened above a few Hz, or its 10 MOhm lifts the noise gain at low frequency
.param vincm=0.8
.param phase=2
.include benches/held.inc

* capacitance probe at X, 0 A unless the deck drives it
IAXP 0 xp dc 0 ac 0
IAXN 0 xn dc 0 ac 0

* noiseless probe of the sampled charge: vq = v_cs + (Cf/Cs) v_cf - (Cp/Cs) v_x, differential;
* the deck sets the two weights from the ac run
EQS q1 0 bp xp 1
EQSN q2 q1 xn bn 1
EQF q3 q2 cfp xp 0.125
EQFN q4 q3 xn cfn 0.125
EQP q5 q4 xp 0 -0.1
EQPN vq q5 xn 0 0.1

.control
set num_threads=1

* phi2: output noise, 1 kHz to 10 GHz (below 1 kHz the OTA's 1/f noise is offset drift, which
* the test-mode offset reading follows)
alterparam ldc=1e6
reset
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
* .noise needs an input source with an ac value; its input-referred density is not used
alter vin ac = 1
noise v(outp,outn) vin dec 20 1k 10g
let vn2 = onoise_total
set p_n2 = $curplot

* phi1: capacitances at X at 1 MHz, X driven by +-1 A ac; S3's conductance is the real part
alterparam phase=1
reset
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
alter iaxp ac = 1
alter iaxn ac = -1
ac lin 1 1meg 1meg
* the bottom plates' current reaches the input source through RINP (50 Ohm)
let ctot = imag(1/v(xp))/(2*pi*1e6)
let cs = imag(((v(inp) - v(vin_s))/50)/(v(xp) - v(bp)))/(2*pi*1e6)
set p_c = $curplot
alter iaxp ac = 0
alter iaxn ac = 0

* phi1: the sampled charge over Cs, 1 Hz to 10 GHz
* Cf from Cs: 2 of the same 250 fF units against 16
let cs_f = real({$p_c}.cs)
let cf_f = cs_f*2/16
let cp_f = real({$p_c}.ctot) - cs_f - cf_f
let wcf = cf_f/cs_f
let wcp = cp_f/cs_f
alter eqf gain = wcf
alter eqfn gain = wcf
alter eqp gain = -wcp
alter eqpn gain = wcp
alter vin ac = 1
noise v(vq) vin dec 20 1 10g
let vq1 = onoise_total
set p_nq = $curplot

let cs_ff = {$p_c}.cs_f*1e15
let cf_ff = {$p_c}.cf_f*1e15
let cp_ff = {$p_c}.cp_f*1e15
let vn_phi2_uv = {$p_n2}.vn2/8*1e6
let vn_phi1_q_uv = {$p_nq}.vq1*1e6
let vn_in_uv = sqrt(vn_phi2_uv^2 + vn_phi1_q_uv^2)
echo "vn_in_uv = $&vn_in_uv"
echo "vn_phi2_uv = $&vn_phi2_uv"
echo "vn_phi1_q_uv = $&vn_phi1_q_uv"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "cp_ff = $&cp_ff"
.endc
.end
