snesense psrr: supply rejection at 1 MHz, switches held in phi2
* supply ripple at 1 MHz to the differential output, referred to the input by 8, phi2 held;
* without mismatch the halves cancel, so the row is judged over the mismatch samples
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
