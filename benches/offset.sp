snesense offset: normal-mode offset and the test-mode readings through the buffers, one mismatch sample
* The whole channel from power-up, 6 cycles of 500 ns with CLK high (phi1) from t = 0; the mode
* bits change in mid-phi2 and are retimed on the next phi1 rise:
*   cycle 0     start, normal mode: not read
*   cycles 1-2  OFFSET (TM_OFS, BUF_EN) with +25 mV across the input, which TM_OFS must reject
*   cycles 3-4  GAIN (TM_OFS, TM_INJ, BUF_EN), the same +25 mV
*   cycle 5     NORMAL, inputs shorted at the bench
* The tester discards the first cycle after a change, so OFFSET and GAIN are read at TOUTP - TOUTN
* at the end of phi2 of cycles 2 and 4. NORMAL is read at OUTP - OUTN in cycle 5, the first cycle
* after the change: on six mismatch samples at tt that reading was within 1.2 uV (input-referred)
* of the one a cycle later, and a seventh cycle costs a sixth of the run.
.param vincm=0.8
.param tper=500n
* supply on at t = 0 in 10 ns, every node from 0 V
VDD vdd 0 PWL(0 0 10n {vdd})
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
* clock: 2 MHz, 1 ns edges, 100 Ohm
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100
* input: +25 mV until mid-phi2 of cycle 4, then shorted; 50 Ohm a side
VDIF vdif 0 PWL(0 25m {4*tper+400n} 25m {4*tper+405n} 0)
BINP inp_s 0 V = {vincm} + 0.5*v(vdif)
BINN inn_s 0 V = {vincm} - 0.5*v(vdif)
RINP inp_s inp 50
RINN inn_s inn 50
* mode bits, 1 ns edges in mid-phi2, each through a kit buffer as from the sequencer's logic
VTMO tm_ofs_s 0 PWL(0 0 {400n} 0 {401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
VTMI tm_inj_s 0 PWL(0 0 {2*tper+400n} 0 {2*tper+401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
VBEN buf_en_s 0 PWL(0 0 {400n} 0 {401n} {vdd} {4*tper+400n} {vdd} {4*tper+401n} 0)
XTMO tm_ofs tm_ofs_s vdd 0 sg13g2_buf_1
XTMI tm_inj tm_inj_s vdd 0 sg13g2_buf_1
XBEN buf_en buf_en_s vdd 0 sg13g2_buf_1
* ADC sampling caps and tester loads
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense
.control
set num_threads=1
save v(outp) v(outn) v(toutp) v(toutn)
tran 0.2n 3.01u 0 1n uic
* readings 1 ns before CLK rises
let tout_d = v(toutp)-v(toutn)
let out_d = v(outp)-v(outn)
let rd_ofs = 0
let rd_gain = 0
let rd_norm = 0
meas tran rd_ofs find tout_d at=1.499u
meas tran rd_gain find tout_d at=2.499u
meas tran rd_norm find out_d at=2.999u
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
