snesense offset: normal-mode offset and the test-mode reading through the buffers, one mismatch sample
* Measures: offset_mv (normal-mode output offset / 8), tm_error_mv (test-mode reading through the
* buffers minus the normal-mode offset, / 8), tm_gain_mv (GAIN reading minus OFFSET reading at
* TOUTP - TOUTN: the injected step, +150 mV by design), and the readings themselves.
* The whole channel as transistors, 7 clock cycles of 500 ns, CLK high (phi1) from t = 0 as in
* the channel bench; the mode bits are retimed on each phi1 rise, the first at 500 ns:
*   cycle 0     start, normal mode (the retiming flops hold their power-up state): not read
*   cycles 1-2  OFFSET: TM_OFS, BUF_EN; +25 mV differential at the input (a live shunt drop, which
*               TM_OFS must reject: a dead TM_OFS reads +200 mV here)
*   cycles 3-4  GAIN:   TM_OFS, TM_INJ, BUF_EN; the same +25 mV
*   cycles 5-6  NORMAL: all low, the inputs shorted at the bench (both at vincm)
* The tester discards the first cycle after a change and reads at the end of phi2 (1 ns before
* CLK rises) of cycles 2 (OFFSET), 4 (GAIN) and 6 (NORMAL); the normal-mode offset is read at
* OUTP - OUTN (the ADC's view), the test-mode readings at TOUTP - TOUTN.
* Run time (one ngspice thread, tt, 7 cycles): 2.6 min alone (signoff sim); 5 to 6 min with
* eight runs side by side (signoff run, 8 cores).
.param vincm=0.8
.param tper=500n
* --- supply switched on at t = 0 with a 10 ns edge: the run starts from all nodes at 0 V (a
* power-up, no operating point; see benches/channel.sp)
VDD vdd 0 PWL(0 0 10n {vdd})
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
* --- clock: 2 MHz, 50% duty, 1 ns edges, through 100 Ohm; high (phi1) from t = 0
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100
* --- input: +25 mV differential until mid-phi2 of cycle 4, then 0 (shorted), through 50 Ohm
VDIF vdif 0 PWL(0 25m {4*tper+400n} 25m {4*tper+405n} 0)
BINP inp_s 0 V = {vincm} + 0.5*v(vdif)
BINN inn_s 0 V = {vincm} - 0.5*v(vdif)
RINP inp_s inp 50
RINN inn_s inn 50
* --- mode bits as logic levels (until the sequencer drives them), changed in mid-phi2 with 1 ns
* edges: TM_OFS and BUF_EN high for cycles 1-4, TM_INJ for cycles 3-4. All low at t = 0, so the
* operating point is the normal mode's (with the buffers on there, 3 of 30 mismatch samples
* found no operating point; doc/failures.md)
VTMO tm_ofs 0 PWL(0 0 {400n} 0 {401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
VTMI tm_inj 0 PWL(0 0 {2*tper+400n} 0 {2*tper+401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
VBEN buf_en 0 PWL(0 0 {400n} 0 {401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
* --- loads: 2 pF cap_cmim ADC caps, 10 pF tester loads (off-chip: plain capacitors)
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense
.control
set num_threads=1
save v(outp) v(outn) v(toutp) v(toutn)
tran 0.2n 3.51u 0 1n uic
* readings at the end of phi2 (1 ns before CLK rises) of cycles 2, 4 and 6
let tout_d = v(toutp)-v(toutn)
let out_d = v(outp)-v(outn)
meas tran rd_ofs find tout_d at=1.499u
meas tran rd_gain find tout_d at=2.499u
meas tran rd_norm find out_d at=3.499u
if ( rd_ofs = 0 | rd_gain = 0 | rd_norm = 0 )
  echo "offset bench: a reading failed"
  quit 1
end
let offset_mv = rd_norm/8*1e3
let tm_reading_mv = rd_ofs/8*1e3
let tm_error_mv = (rd_ofs - rd_norm)/8*1e3
let tm_gain_mv = (rd_gain - rd_ofs)*1e3
echo "offset_mv = $&offset_mv"
echo "tm_reading_mv = $&tm_reading_mv"
echo "tm_error_mv = $&tm_error_mv"
echo "tm_gain_mv = $&tm_gain_mv"
.endc
.end
