snesense noise: input-referred noise, an estimate from .noise of each phase
* Measures: vn_in_uv (stated as an estimate: ngspice has no periodic noise analysis and its
* devices are silent in transient), and its parts vn_phi1_cs_uv, vn_phi1_cf_uv, vn_phi2_uv.
* phi1 (sampling), held: the noise across the sampling capacitors, v(bp)-v(xp)-(v(bn)-v(xn)),
*   integrated from 1 Hz to 10 GHz, is the sampled kT/C-type noise (switches S1, S3, the input
*   source, VCMI) that phi2 transfers as an input-referred voltage; the noise across Cf,
*   v(cfp)-v(xp)-(v(cfn)-v(xn)), reset by S4, reaches the output 1:1, so the input as 1/8.
* phi2 (amplification), held: the OTA's and switches' output noise v(outp,outn), integrated
*   from 1 kHz to 10 GHz, which the ADC samples; referred to the input by 1/8. Below 1 kHz the
*   OTA's 1/f noise is offset drift, which the test-mode offset reading follows.
* The three add in power. Probes EVCS/EVCF are bench voltmeters (noiseless, no load).
* The held network is benches/held.inc.
* Run time: a few seconds.
.param vincm=0.8
.param phase=2
.include benches/held.inc
EVCS1 vcs1 0 bp xp 1
EVCS vcs vcs1 xn bn 1
EVCF1 vcf1 0 cfp xp 1
EVCF vcf vcf1 xn cfn 1
.control
set num_threads=1
* --- phi2: output noise
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
* the noise analysis needs an input source with an ac value (its input-referred density is
* not used: the channel's input is differential)
alter vin ac = 1
noise v(outp,outn) vin dec 20 1k 10g
let vn2 = onoise_total
set p_n2 = $curplot
* --- phi1: sampled noise across Cs and across Cf
alterparam phase=1
reset
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
alter vin ac = 1
noise v(vcs) vin dec 20 1 10g
let vcs1 = onoise_total
set p_n4 = $curplot
noise v(vcf) vin dec 20 1 10g
let vcf1 = onoise_total
set p_n6 = $curplot
let vn_phi2_uv = {$p_n2}.vn2/8*1e6
let vn_phi1_cs_uv = {$p_n4}.vcs1*1e6
let vn_phi1_cf_uv = {$p_n6}.vcf1/8*1e6
let vn_in_uv = sqrt(vn_phi2_uv^2 + vn_phi1_cs_uv^2 + vn_phi1_cf_uv^2)
echo "vn_in_uv = $&vn_in_uv"
echo "vn_phi2_uv = $&vn_phi2_uv"
echo "vn_phi1_cs_uv = $&vn_phi1_cs_uv"
echo "vn_phi1_cf_uv = $&vn_phi1_cf_uv"
.endc
.end
