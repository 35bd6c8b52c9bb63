* snesense steps: the test circuit of the steps_cm and steps_vdd benches around the deck's own VDD
* and v(vcm) sources and the channel: references, clock, input, modes and loads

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

* input: +25 mV held about the common mode v(vcm) of the deck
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
