snesense channel: the whole channel at 2 MS/s, normal mode, input staircase
* figures from measure/channel.py on channel.dat
.param vincm=0.8
.param tper=500n

* supply, on at t = 0 in 10 ns
VDD vdd 0 PWL(0 0 10n {vdd})

* reference current, 10 MOhm
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg

* common-mode reference
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50

* clock, 2 MHz, 1 ns edges, high (phi1) from t = 0
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100

* input: the shunt drop, 5 ns edges in mid-phi2, 50 Ohm a side
* mV a cycle 0 0 0 0 0 -25 -15 -5 5 15 25 -10; cycles 1..4 are the cmfb's start, not judged
VDIF vdif 0 PWL(0 0
+ {1*tper-150n} 0m {1*tper-145n} 0m
+ {2*tper-150n} 0m {2*tper-145n} 0m
+ {3*tper-150n} 0m {3*tper-145n} 0m
+ {4*tper-150n} 0m {4*tper-145n} 0m
+ {5*tper-150n} 0m {5*tper-145n} -25m
+ {6*tper-150n} -25m {6*tper-145n} -15m
+ {7*tper-150n} -15m {7*tper-145n} -5m
+ {8*tper-150n} -5m {8*tper-145n} 5m
+ {9*tper-150n} 5m {9*tper-145n} 15m
+ {10*tper-150n} 15m {10*tper-145n} 25m
+ {11*tper-150n} 25m {11*tper-145n} -10m)
BINP inp_s 0 V = {vincm} + 0.5*v(vdif)
BINN inn_s 0 V = {vincm} - 0.5*v(vdif)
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

* no operating point: the run is a power-up from 0 V (uic); the cmfb node has no dc path, and
* operating points with or without .ic failed on some mismatch samples
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 0.2n 6.01u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata channel.dat v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
