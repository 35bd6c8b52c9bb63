snesense channel: the whole channel at 2 MS/s, normal mode, input staircase
* Measures (post: measure/channel.py on channel.dat): fs_error_pct, gain, settle_ns, vocm, idd_ua.
* The whole channel as transistors (phase generator, bias, OTA+CMFB, switched-capacitor network,
* powered-down test buffers), clocked at 2 MHz from the bench for 12 cycles. The differential
* input is a staircase that changes in the middle of each phi2, so that each phi1 samples a
* settled level; the first cycles are the CMFB's start and are not judged (measure/channel.py).
* Run time (one ngspice thread, tt, 12 cycles): 2.5 min alone (signoff sim, two runs side by side
* on 8 cores); about 5 min with eight runs side by side (signoff run, 8 cores).
.param vincm=0.8
.param tper=500n
* --- supply: the core rail, switched on at t = 0 with a 10 ns edge (the run starts from all
* nodes at 0 V: a power-up, no operating point); the figures take i(vdd)
VDD vdd 0 PWL(0 0 10n {vdd})
* --- reference current: 10 uA from a reference block on its own rail, 10 MOhm output resistance
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
* --- common-mode reference 0.6 V through 50 Ohm
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
* --- clock: 2 MHz, 50% duty, 1 ns edges, through 100 Ohm; high (phi1) from t = 0
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100
* --- input: the shunt drop, vincm +- vd/2, a staircase with 5 ns edges in mid-phi2 through
* 50 Ohm per side (the shunt's sense lines). mV a cycle: 0 0 0 0 0 -25 -15 -5 5 15 25 -10
* (cycle 0 has no rising edge and cycles 1..4 are the CMFB's start: measure/channel.py
* judges cycles 5..11)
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
* --- mode bits (logic levels from the bench until the sequencer drives them): normal mode
VTMO tm_ofs 0 0
VTMI tm_inj 0 0
VBEN buf_en 0 0
* --- loads: ADC sampling caps 2 pF of cap_cmim per output (36.46 um square); the tester's
* 10 pF per test output (off-chip probe and pad: a plain capacitor)
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
* --- the channel
.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense
* --- no operating point: the transient starts with every node at 0 V and the supply rising
* (tran ... uic). The bias is up within the first cycle, and the SC CMFB, whose node has no DC
* path, brings the CM within ~1 mV in 4 cycles, the cycles measure/channel.py does not judge.
* (An operating point with the outputs and the CMFB node forced by .ic failed on 3 of 30
* mismatch samples, and one without failed at tt, vincm 1.0; doc/failures.md.)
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
