snesense steps_cm: the readings after a step of the input common mode, +25 mV held
* figures from measure/steps.py on steps.dat
.param vincm=0.8
.param tper=500n

* clock period n runs from n x tper, phi1 first; steps land in mid-phi2 of periods 5 and 9, then
* 100 ns before S3 opens in periods 13 and 16. A step's first sampling reading and two more come
* before the next step reaches any; a step in mid-phi2 also reaches the reading of the phi2 it
* lands in, so it comes four periods after the step before it, a step in phi1 three
.param tedge=5n
.param tmid={tper*3/4}
.param tlate={tper/2-100n}

* the input common mode moves 100 mV toward mid-range and back, twice
.param dcm={vincm < 0.8 ? 0.1 : -0.1}

* supply, on at t = 0 in 10 ns
VDD vdd 0 PWL(0 0 10n {vdd})

* input common mode
VCM vcm 0 PWL(0 {vincm}
+ {5*tper+tmid} {vincm} {5*tper+tmid+tedge} {vincm+dcm}
+ {9*tper+tmid} {vincm+dcm} {9*tper+tmid+tedge} {vincm}
+ {13*tper+tlate} {vincm} {13*tper+tlate+tedge} {vincm+dcm}
+ {16*tper+tlate} {vincm+dcm} {16*tper+tlate+tedge} {vincm})

.include benches/steps.inc
.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense

* a power-up from 0 V (uic), as the channel bench
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
tran 0.2n 9.51u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata steps.dat v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
.endc
.end
