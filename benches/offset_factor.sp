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

* a second channel held in phi2 for the capacitances at X, as model_ota.sp measures them for
* the model; its sources go to 0 before the transients, so it rests at 0 V while they run
VDDH h_vdd 0 {vdd}
VREFSUPH h_vrefsup 0 {vdd}
IREFH h_vrefsup h_iref 10u
RIREFH h_vrefsup h_iref 10Meg
VCMRH h_vcmref_s 0 0.6
RCMRH h_vcmref_s h_vcmref 50
VINH h_in_s 0 {vincm}
RINPH h_in_s h_inp 50
RINNH h_in_s h_inn 50
VLOWH h_low 0 0
XBIASH h_vdd 0 h_iref h_vbp h_vbpc h_vbn h_vbref h_vcmi h_ibuf h_low snesense_bias
XNETH h_vdd 0 h_inp h_inn h_outp h_outn h_xp h_xn h_vcmi h_vcmref h_low h_vdd h_low h_vdd h_low
+ h_low h_vdd h_low h_vdd h_low h_vdd h_bp h_bn h_cfp h_cfn snesense_scnet
XCOREH h_vdd 0 h_xn h_xp h_outp h_outn h_outp h_outn h_cmfb h_vbp h_vbpc h_vbn h_vcmref h_vbref
+ h_low h_vdd h_vdd h_low snesense_core
XBUFPH h_vdd 0 h_outp h_toutp h_ibuf h_low snesense_buffer
XBUFNH h_vdd 0 h_outn h_toutn h_ibuf h_low snesense_buffer
XCADPH h_outp 0 cap_cmim w=36.46u l=36.46u
XCADNH h_outn 0 cap_cmim w=36.46u l=36.46u
CTSTPH h_toutp 0 10p
CTSTNH h_toutn 0 10p

* dc of the held channel's floating nodes and its cmfb node, as in model_ota.sp
RDXPH h_xp h_vcmi 1e7
RDXNH h_xn h_vcmi 1e7
RDBPH h_bp h_in_s 1e7
RDBNH h_bn h_in_s 1e7
RSCPH h_outp h_cms 1e9
RSCNH h_outn h_cms 1e9
VSHH h_cms h_cmdc dc 0.2
RDCMH h_cmdc h_cmfb 1e7

* ac probes of the held channel, 10 Ohm and 1 F, open at dc
VAXP h_axp 0 dc 0 ac 0
RAXP h_axp h_axpr 10
CAXP h_axpr h_xp 1
VAXN h_axn 0 dc 0 ac 0
RAXN h_axn h_axnr 10
CAXN h_axnr h_xn 1
VABP h_abp 0 dc 0 ac 0
RABP h_abp h_abpr 10
CABP h_abpr h_bp 1
VABN h_abn 0 dc 0 ac 0
RABN h_abn h_abnr 10
CABN h_abnr h_bn 1
VAOP h_aop 0 dc 0 ac 0
RAOP h_aop h_aopr 10
CAOP h_aopr h_outp 1
VAON h_aon 0 dc 0 ac 0
RAON h_aon h_aonr 10
CAON h_aonr h_outn 1

.nodeset v(h_outp)=0.6 v(h_outn)=0.6 v(h_cms)=0.6

.control
set num_threads=1
option itl1=500 itl2=200

* the held channel's cmfb at its sc steady state, as in model_ota.sp
op
let vshift = 0.6 - v(h_vbref)
alter vshh dc = vshift
op
let igate = (v(h_cmdc) - v(h_cmfb))/1e7
let vshift = 0.6 - v(h_vbref) - igate*(1e7 + 0.5e9)
alter vshh dc = vshift

* capacitances at X and of Cs at 1 MHz, X and then the bottom plates driven
alter vaxp ac = 1
alter vaxn ac = -1
ac lin 1 1meg 1meg
let ctot = imag((v(h_axp) - v(h_axpr))/10/v(h_xp))/(2*pi*1e6)
set p_x = $curplot
alter vaxp ac = 0
alter vaxn ac = 0
alter vabp ac = 1
alter vabn ac = -1
ac lin 1 1meg 1meg
let cs = -imag((v(h_axp) - v(h_axpr))/10/(v(h_bp) - v(h_xp)))/(2*pi*1e6)
let ctot_ff = real({$p_x}.ctot)*1e15
let cs_ff = real(cs)*1e15
set p_c = $curplot
alter vabp ac = 0
alter vabn ac = 0

* the held channel off; its probes down to 1 fF, as 1 F stops the transient at its first steps
alter vddh dc = 0
alter vrefsuph dc = 0
alter irefh dc = 0
alter vcmrh dc = 0
alter vinh dc = 0
alter vshh dc = 0
alter caxp = 1f
alter caxn = 1f
alter cabp = 1f
alter cabn = 1f
alter caop = 1f
alter caon = 1f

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

* the model's vos_ota, V(xn) - V(xp) at zero output, is the OTA's own plus skew here. Charge at
* X, Xp minus Xn, phi1 to phi2: -Cs vin = Ctot (Xp - Xn) - Cf vout with Xp - Xn = -vos_ota - vout/A,
* so the channel's offset, vout/8 at zero input, is -vos_ota Ctot/Cs: the model's factor is
* -Ctot/Cs, and the channel's is chan_mv over the 4 mV step of vos_ota
let chan_mv = (rd_p - rd_m)/8*1e3
let offset_factor = abs(chan_mv)/4
let offset_factor_signed = chan_mv/4
let cs_ff = {$p_c}.cs_ff
let ctot_ff = {$p_c}.ctot_ff
let offset_factor_model = -ctot_ff/cs_ff
let offset_factor_vs_model = offset_factor_signed/offset_factor_model
echo "chan_offset_per_4mv_mv = $&chan_mv"
echo "offset_factor = $&offset_factor"
echo "offset_factor_signed = $&offset_factor_signed"
echo "cs_ff = $&cs_ff"
echo "ctot_ff = $&ctot_ff"
echo "offset_factor_model = $&offset_factor_model"
echo "offset_factor_vs_model = $&offset_factor_vs_model"
.endc
.end
