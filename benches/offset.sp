snesense offset: normal-mode offset and the test-mode readings through the buffers, one mismatch sample
.param vincm=0.8
.param tper=500n

* supply on at t = 0 in 10 ns, every node from 0 V
VDD vdd 0 PWL(0 0 10n {vdd})
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50

* clock: 2 MHz, CLK high (phi1) from t = 0, 1 ns edges, 100 Ohm
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100

* tester: reset released at 100 ns, test request in mid-phi2 of cycle 0; 1 ns edges, 100 Ohm
* RST_N falls at 1 ns: the Icarus shim starts its inputs at 0 with no event, and a reset low
* from t = 0 would not reach the flops
VRST rst_n_s 0 PWL(0 {vdd} 1n {vdd} 2n 0 100n 0 101n {vdd})
RRST rst_n_s rst_n 100
VREQ test_req_s 0 PWL(0 0 400n 0 401n {vdd})
RREQ test_req_s test_req 100

* input: +25 mV until mid-phi2 of cycle 4, then shorted; 50 Ohm a side
VDIF vdif 0 PWL(0 25m {4*tper+400n} 25m {4*tper+405n} 0)
BINP inp_s 0 V = {vincm} + 0.5*v(vdif)
BINN inn_s 0 V = {vincm} - 0.5*v(vdif)
RINP inp_s inp 50
RINN inn_s inn 50

* sequencer (rtl/sequencer.sv) in Icarus, its ports in the module's order; CYCLES tied to 2:
* cycle 0 idle, OFFSET 1-2, GAIN 3-4, NORMAL from 5
* mode bits 0.3 ns after CLK (about a kit flop's clock to output), 1 ns edges, each through a kit buffer
AIN [clk rst_n test_req] [clk_d rst_n_d test_req_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ALO lo_d tie_lo
.model tie_lo d_pulldown
AHI hi_d tie_hi
.model tie_hi d_pullup
ASEQ [clk_d rst_n_d test_req_d lo_d lo_d hi_d lo_d] [tm_ofs_d tm_inj_d buf_en_d ready_d step1_d step0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=0.3n
AOUT [tm_ofs_d tm_inj_d buf_en_d ready_d step1_d step0_d] [tm_ofs_s tm_inj_s buf_en_s ready step1 step0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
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

* compile rtl/sequencer.sv into the run folder, so that each run simulates the current rtl;
* d_cosim loads the file as the transient starts and hangs on a missing one, so the run stops
* here unless the compile wrote it
let seq_compiled = 0
shell 'rm -f sequencer.vvp sequencer_compiled && touch sequencer_compiled && iverilog -g2012 -Wall -o sequencer.vvp $ROOT/rtl/sequencer.sv && echo \*ng_script > sequencer_compiled && echo let seq_compiled = 1 >> sequencer_compiled'
source sequencer_compiled
if seq_compiled = 0
  echo "offset bench: rtl/sequencer.sv did not compile (iverilog's messages are above)"
  quit 1
end

* the A devices would cut trtol to 1; keep the default of the channel's other benches
set xtrtol=7
save v(outp) v(outn) v(toutp) v(toutn) v(ready) v(step1) v(step0)
tran 0.2n 3.01u 0 1n uic

* the sequencer's STEP and READY at the readings
let seq_step = 2*(v(step1) gt 0.6) + (v(step0) gt 0.6)
let seq_ready = v(ready) gt 0.6
let step_ofs = 0
let step_gain = 0
let step_norm = 0
let ready_ofs = 0
let ready_gain = 0
meas tran step_ofs find seq_step at=1.499u
meas tran ready_ofs find seq_ready at=1.499u
meas tran step_gain find seq_step at=2.499u
meas tran ready_gain find seq_ready at=2.499u
meas tran step_norm find seq_step at=2.999u
if ( step_ofs <> 1 | ready_ofs <> 1 | step_gain <> 2 | ready_gain <> 1 | step_norm <> 3 )
  echo "offset bench: the sequencer is not in the step that a reading expects"
  quit 1
end

* readings 1 ns before CLK rises; NORMAL in cycle 5, the first after the change: within 1.2 uV
* of the next cycle's on six mismatch samples at tt, 0.47 uV at ss_cold, 0.18 uV at ss_hot and
* 0.02 uV at ff_hot (this bench with a seventh cycle)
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
