snesense psrr: supply rejection at 1 MHz, switches held in phi2
* Measures: psrr_db = 20 log10(8 / |Vout,diff / Vdd|) at 1 MHz: the supply ripple that reaches
* the differential output, referred to the input through the channel's gain of 8. With no
* mismatch the two halves cancel and the figure is very large; the row is judged over the
* mismatch samples. An estimate of a clocked circuit from a held-phase ac analysis.
* The held network is benches/held.inc (phase 2): the supply source carries ac 1.
* Run time: a few seconds.
.param vincm=0.8
.param phase=2
.include benches/held.inc
.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
alter vdd ac = 1
ac lin 1 1meg 1meg
let adiff = mag(v(outp)-v(outn))
let acm = mag((v(outp)+v(outn))/2)
let psrr_db = 20*log10(8/(adiff+1e-30))
let psr_cm_db = 20*log10(1/(acm+1e-30))
echo "psrr_db = $&psrr_db"
echo "psr_cm_db = $&psr_cm_db"
.endc
.end
