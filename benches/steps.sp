snesense steps: the first sample after an input common-mode step and after a supply step
* figures from measure/steps.py on steps.dat
.param vincm=0.8
.param tper=500n

* steps: the input common mode moves 100 mV toward mid-range and back, then VDD moves 50 mV
* inside 1.08..1.32 V and back; each pair lands first in mid-phi2, then 100 ns before S3 opens.
* Clock period n runs from n x tper, phi1 first. A step's first sampling reading and two more
* come before the next step reaches any; a step in mid-phi2 also reaches the reading of the phi2
* it lands in, so it comes four periods after the step before it, a step in phi1 three
.param dcm={vincm < 0.8 ? 0.1 : -0.1}
.param dvdd={vdd + 0.05 <= 1.32 ? 0.05 : -0.05}
.param tedge=5n
.param tmid={tper*3/4}
.param tlate={tper/2-100n}

* supply, on at t = 0 in 10 ns; steps in periods 19, 23 (mid-phi2) and 27, 30 (late phi1)
VDD vdd 0 PWL(0 0 10n {vdd}
+ {19*tper+tmid} {vdd} {19*tper+tmid+tedge} {vdd+dvdd}
+ {23*tper+tmid} {vdd+dvdd} {23*tper+tmid+tedge} {vdd}
+ {27*tper+tlate} {vdd} {27*tper+tlate+tedge} {vdd+dvdd}
+ {30*tper+tlate} {vdd+dvdd} {30*tper+tlate+tedge} {vdd})

* reference current, 10 MOhm, from its own rail
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg

* common-mode reference
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50

* clock, 2 MHz, 1 ns edges, high (phi1) from t = 0, from its own rail
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100

* input: +25 mV held; common-mode steps in periods 5, 9 (mid-phi2) and 13, 16 (late phi1)
VCM vcm 0 PWL(0 {vincm}
+ {5*tper+tmid} {vincm} {5*tper+tmid+tedge} {vincm+dcm}
+ {9*tper+tmid} {vincm+dcm} {9*tper+tmid+tedge} {vincm}
+ {13*tper+tlate} {vincm} {13*tper+tlate+tedge} {vincm+dcm}
+ {16*tper+tlate} {vincm+dcm} {16*tper+tlate+tedge} {vincm})
BINP inp_s 0 V = v(vcm) + 12.5m
BINN inn_s 0 V = v(vcm) - 12.5m
RINP inp_s inp 50
RINN inn_s inn 50

* normal mode
VTMO tm_ofs 0 0
VTMI tm_inj 0 0
VBEN buf_en 0 0

* loads: 2 pF adc sampling caps, 10 pF tester probes
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p

.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense

* a power-up from 0 V (uic), as the channel bench
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
tran 0.2n 16.51u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata steps.dat v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)
.endc
.end
