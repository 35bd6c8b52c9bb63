snesense offset_factor: the channel's input-referred offset per unit of the OTA's own offset (F1)
* Measures: offset_factor = (channel offset, input-referred) / (OTA input offset), for a known skew
* of the OTA: the threshold of the INP-side input device (XM1, bulk on its source, so its Vsg
* and the OTA's input offset move by exactly the skew) is moved by +2 mV, then by -2 mV (PSP's
* delvto), and the normal-mode output is read each time with the inputs shorted; the difference
* removes the channel's systematic offset. With Cf reset apart from the OTA's output current (S4
* with S6 open, F1) the factor is (Cs + Cf + Cp)/Cs ~ 1.22; with the plan's first reset it was ~1.66.
* The whole channel as transistors, normal mode, 6 cycles from power-up (as benches/channel.sp),
* read at the end of phi2 of cycle 5, twice.
* Run time (one ngspice thread, tt): 2 x 1.3 min alone.
.param vincm=0.8
.param tper=500n
.param skew=2m
VDD vdd 0 PWL(0 0 10n {vdd})
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VCLK clk_s 0 PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
RCLK clk_s clk 100
* --- inputs shorted at the bench: both at vincm through 50 Ohm
VIN in_s 0 {vincm}
RINP in_s inp 50
RINN in_s inn 50
VTMO tm_ofs 0 0
VTMI tm_inj 0 0
VBEN buf_en 0 0
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
.include cells/snesense.spice
XDUT vdd 0 inp inn outp outn toutp toutn clk iref vcmref tm_ofs tm_inj buf_en snesense
.control
set num_threads=1
save v(outp) v(outn)
alter @n.xdut.xcore.xota.xm1.nsg13_lv_pmos[delvto] = 2m
tran 0.2n 3.01u 0 1n uic
let out_d = v(outp)-v(outn)
let rd_p = -1
meas tran rd_p find out_d at=2.999u
set p_plus = $curplot
alter @n.xdut.xcore.xota.xm1.nsg13_lv_pmos[delvto] = -2m
tran 0.2n 3.01u 0 1n uic
let out_d = v(outp)-v(outn)
let rd_m = -1
meas tran rd_m find out_d at=2.999u
let rd_p = {$p_plus}.rd_p
if ( rd_p = -1 | rd_m = -1 )
  echo "offset_factor: a reading failed"
  quit 1
end
let chan_mv = (rd_p - rd_m)/8*1e3
let offset_factor = abs(chan_mv)/4
echo "chan_offset_per_4mv_mv = $&chan_mv"
echo "offset_factor = $&offset_factor"
.endc
.end
