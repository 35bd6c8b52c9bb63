snesense model_ota: the OTA's gain over the swing, the capacitors at X and the output, slew current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param rdc=1e7
.param rcm=1e7
.param rsense=1e9

* supply, references, input common mode
VDD vdd 0 {vdd}
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
VCMR vcmref_s 0 0.6
RCMR vcmref_s vcmref 50
VIN vin_s 0 {vincm}
RINP vin_s inp 50
RINN vin_s inn 50

* the amplification phase held, normal mode: phase lines at phi2 levels
VLOW low 0 0
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf low snesense_bias
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref low vdd low vdd low low vdd low vdd low vdd
+ bp bn cfp cfn snesense_scnet
XCORE vdd 0 xnc xpc outp outn outp outn cmfb vbp vbpc vbn vcmref vbref low vdd vdd low
+ snesense_core
VMP xp xpc 0
VMN xn xnc 0
XBUFP vdd 0 outp toutp ibuf low snesense_buffer
XBUFN vdd 0 outn toutn ibuf low snesense_buffer
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p

* dc of the nodes phi1 sets, as in the ota bench
VXTP xdcp vcmi dc 0
VXTN xdcn vcmi dc 0
RDXP xp xdcp {rdc}
RDXN xn xdcn {rdc}
RDBP bp vin_s {rdc}
RDBN bn vin_s {rdc}
RSCP outp cms {rsense}
RSCN outn cms {rsense}
VSH cms cmdc dc 0.2
RDCM cmdc cmfb {rcm}

* output holds for the slew current, open until the deck closes them
VHOLD hold 0 0.6
RHOP outp hold 1e12
RHON outn hold 1e12

* ac probes, 10 Ohm and 1 F, open at dc
VAXP axp 0 dc 0 ac 0
RAXP axp axpr 10
CAXP axpr xp 1
VAXN axn 0 dc 0 ac 0
RAXN axn axnr 10
CAXN axnr xn 1
VABP abp 0 dc 0 ac 0
RABP abp abpr 10
CABP abpr bp 1
VABN abn 0 dc 0 ac 0
RABN abn abnr 10
CABN abnr bn 1
VAOP aop 0 dc 0 ac 0
RAOP aop aopr 10
CAOP aopr outp 1
VAON aon 0 dc 0 ac 0
RAON aon aonr 10
CAON aonr outn 1

.nodeset v(outp)=0.6 v(outn)=0.6 v(cms)=0.6

.control
option itl1=500 itl2=200

* sc cmfb steady state, as in the ota bench
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
op
let igate = (v(cmdc) - v(cmfb))/1e7
let vshift = 0.6 - v(vbref) - igate*(1e7 + 0.5e9)
alter vsh dc = vshift
op
set p_op = $curplot
let op_vbp = v(vbp)
let op_vbpc = v(vbpc)
let op_vbn = v(vbn)
let op_vbref = v(vbref)
let op_vcmi = v(vcmi)
let op_cmfb = v(cmfb)
let op_outp = v(outp)
let op_outn = v(outn)

* capacitances at 1 MHz: X driven, then the bottom plates, then the outputs
alter vaxp ac = 1
alter vaxn ac = -1
ac lin 1 1meg 1meg
let cx = imag((v(axp) - v(axpr))/10/v(xp))/(2*pi*1e6)
set p_x = $curplot
alter vaxp ac = 0
alter vaxn ac = 0
alter vabp ac = 1
alter vabn ac = -1
ac lin 1 1meg 1meg
let cs = -imag((v(axp) - v(axpr))/10/(v(bp) - v(xp)))/(2*pi*1e6)
set p_s = $curplot
alter vabp ac = 0
alter vabn ac = 0
alter vaop ac = 1
alter vaon ac = -1
ac lin 1 1meg 1meg
let cf = -imag((v(axp) - v(axpr))/10/(v(outp) - v(xp)))/(2*pi*1e6)
let cout = imag((v(aop) - v(aopr))/10/v(outp))/(2*pi*1e6)
let cs_ff = real({$p_s}.cs)*1e15
let cf_ff = real(cf)*1e15
let cp_ff = real({$p_x}.cx - {$p_s}.cs - cf)*1e15
let cout_ff = real(cout)*1e15 - cf_ff
set p_c = $curplot
alter vaop ac = 0
alter vaon ac = 0

* open-loop dc transfer, both halves from the crossing, as in the ota bench
alter vxtp dc = 2u
op
let vod_a = v(outp) - v(outn)
set p_a = $curplot
alter vxtp dc = -2u
op
let vod_b = v(outp) - v(outn)
let vod_a = {$p_a}.vod_a
let slope = (vod_a - vod_b)/4u
if slope > -100
  echo "model_ota: no open-loop gain at the operating point"
  quit 1
end
let x0 = -(vod_a + vod_b)/2/slope
let span = -0.35/slope
let xstep = span/600
let xa = x0 - span/50
let xb = x0 + span
set p_b = $curplot
dc vxtp $&xa $&xb $&xstep
let vod = v(outp) - v(outn)
let vid = v(xnc) - v(xpc)
let gain = deriv(vod)/deriv(vid)
let vid0 = 1
let vidm1 = 1
let vidm2 = 1
let a0 = 0
meas dc vid0 find vid when vod=0
meas dc vidm1 find vid when vod=-0.1
meas dc vidm2 find vid when vod=-0.2
meas dc a0 find gain when vod=0
if vid0 = 1 | vidm1 = 1 | vidm2 = 1 | a0 = 0
  echo "model_ota: the differential output did not reach -200 mV within the sweep"
  quit 1
end
let a0_m100 = -0.1/(vidm1 - vid0)
let a0_m200 = -0.2/(vidm2 - vid0)
let vos_uv = vid0*1e6
set p_m = $curplot
let xa = {$p_b}.x0
let xb = {$p_b}.x0 - {$p_b}.span
let xstep = -{$p_b}.xstep
dc vxtp $&xa $&xb $&xstep
let vod = v(outp) - v(outn)
let vid = v(xnc) - v(xpc)
let vid0 = {$p_m}.vid0
let vidp1 = 1
let vidp2 = 1
meas dc vidp1 find vid when vod=0.1
meas dc vidp2 find vid when vod=0.2
if vidp1 = 1 | vidp2 = 1
  echo "model_ota: the differential output did not reach +200 mV within the sweep"
  quit 1
end
let a0_p100 = 0.1/(vidp1 - vid0)
let a0_p200 = 0.2/(vidp2 - vid0)
set p_p = $curplot

* slew current: X overdriven by 150 mV either way, the outputs held at 0.6 V through 1 Ohm
alter rhop = 1
alter rhon = 1
alter vxtp dc = 0.15
op
let iop_a = v(outp) - v(hold)
let ion_a = v(outn) - v(hold)
set p_sa = $curplot
alter vxtp dc = -0.15
op
let iop_b = v(outp) - v(hold)
let ion_b = v(outn) - v(hold)
let islew_ua = (abs({$p_sa}.iop_a - {$p_sa}.ion_a) + abs(iop_b - ion_b))/4*1e6

let a0_db = 20*log10({$p_m}.a0)
let a0_m100_db = 20*log10({$p_m}.a0_m100)
let a0_m200_db = 20*log10({$p_m}.a0_m200)
let a0_p100_db = 20*log10({$p_p}.a0_p100)
let a0_p200_db = 20*log10({$p_p}.a0_p200)
let vos_uv = {$p_m}.vos_uv
let cs_ff = {$p_c}.cs_ff
let cf_ff = {$p_c}.cf_ff
let cp_ff = {$p_c}.cp_ff
let cout_ff = {$p_c}.cout_ff
echo "a0_db = $&a0_db"
echo "a0_p100_db = $&a0_p100_db"
echo "a0_m100_db = $&a0_m100_db"
echo "a0_p200_db = $&a0_p200_db"
echo "a0_m200_db = $&a0_m200_db"
echo "vos_uv = $&vos_uv"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "cp_ff = $&cp_ff"
echo "cout_ff = $&cout_ff"
echo "islew_ua = $&islew_ua"
let op_vbp = {$p_op}.op_vbp
echo "op_vbp = $&op_vbp"
let op_vbpc = {$p_op}.op_vbpc
echo "op_vbpc = $&op_vbpc"
let op_vbn = {$p_op}.op_vbn
echo "op_vbn = $&op_vbn"
let op_vbref = {$p_op}.op_vbref
echo "op_vbref = $&op_vbref"
let op_vcmi = {$p_op}.op_vcmi
echo "op_vcmi = $&op_vcmi"
let op_cmfb = {$p_op}.op_cmfb
echo "op_cmfb = $&op_cmfb"
let op_outp = {$p_op}.op_outp
echo "op_outp = $&op_outp"
let op_outn = {$p_op}.op_outn
echo "op_outn = $&op_outn"
.endc
.end
