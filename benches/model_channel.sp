snesense model_channel: the whole channel's settled gain for one full-scale input step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_TOP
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

* input: -25 mV, then +25 mV from mid-phi2 of cycle 6, 5 ns edge, 50 Ohm a side
VDIF vdif 0 PWL(0 -25m {7*tper-150n} -25m {7*tper-145n} 25m)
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

XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense

* a power-up from 0 V (uic), as in the channel bench; cycles 1 to 5 are the start (cycles 1 to 9
* while VCMI came from 36 kOhm, when X's common mode kept half its power-up error a cycle);
* benches/model.py refuses a run whose cycles 5 and 6 differ by more than 0.05%
.control
save v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 0.2n 4.01u 0 1n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata model_channel.dat v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)
.endc
.end
