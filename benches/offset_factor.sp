snesense offset_factor: the channel's input-referred offset per unit of offset at the OTA's input
* a bench source in series with the ota's inverting input stands for an input offset: +2 mV,
* then -2 mV, inputs shorted; the difference removes the channel's own offset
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

* inputs shorted at the bench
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

* the channel, with the skew source at the core's INN
.include cells/snesense.spice
XPH vdd 0 clk tm_ofs tm_inj buf_en ph1 ph1b ph1e ph1eb ph2 ph2b s1nn s1nnb s1nt s1ntb inj injb
+ bufen snesense_phases
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf bufen snesense_bias
XCORE vdd 0 xn xpo outp outn outp outn cmfb vbp vbpc vbn vcmref vbref ph1 ph1b ph2 ph2b snesense_core
VSKEW xpo xp dc {skew}
XBUFP vdd 0 outp toutp ibuf bufen snesense_buffer
XBUFN vdd 0 outn toutn ibuf bufen snesense_buffer
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref ph1 ph1b ph1e ph2 ph2b s1nn s1nnb s1nt s1ntb
+ inj injb bp bn cfp cfn snesense_scnet

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2n 3.01u 0 1n uic
let out_d = v(outp)-v(outn)
let rd_p = -1
meas tran rd_p find out_d at=2.999u
set p_plus = $curplot
alter vskew dc = -2m
tran 0.2n 3.01u 0 1n uic
let out_d = v(outp)-v(outn)
let rd_m = -1
meas tran rd_m find out_d at=2.999u
let rd_p = {$p_plus}.rd_p
if ( rd_p = -1 | rd_m = -1 )
  echo "offset_factor: a reading failed"
  quit 1
end

* V(INP) - V(INN) of the OTA = V(xn) - V(xp) - skew: the OTA's input offset is -skew
let chan_mv = (rd_p - rd_m)/8*1e3
let offset_factor = abs(chan_mv)/4
echo "chan_offset_per_4mv_mv = $&chan_mv"
echo "offset_factor = $&offset_factor"
.endc
.end
