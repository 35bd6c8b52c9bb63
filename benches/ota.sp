snesense ota: open-loop gain of the OTA with its CMFB over the output swing, and beta's terms
.param vincm=0.8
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

* the amplification phase held as transistors, normal mode: phase lines at phi2 levels
* (high on vdd, low on VLOW); the differential loop through Cf is open at DC
VLOW low 0 0

* the leaves beside the core, named here too for the core's own configuration, which lists only
* the core
.include cells/snesense.spice
.include cells/snesense_bias.spice
.include cells/snesense_scnet.spice
.include cells/snesense_buffer.spice
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf low snesense_bias
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref low vdd low vdd low low vdd low vdd low vdd
+ bp bn cfp cfn snesense_scnet
XCORE vdd 0 xnc xpc outp outn outp outn cmfb vbp vbpc vbn vcmref vbref low vdd vdd low
+ snesense_core
* current into the core's input ports
VMP xp xpc 0
VMN xn xnc 0
XBUFP vdd 0 outp toutp ibuf low snesense_buffer
XBUFN vdd 0 outn toutn ibuf low snesense_buffer
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p

* DC of the nodes phi1 sets: X to VCMI (VXTP is the swept differential input), bottom plates
* to vincm, the CMFB node to the output CM shifted by VSH (the charge phi1 leaves on Cc)
VXTP xdcp vcmi dc 0
VXTN xdcn vcmi dc 0
RDXP xp xdcp {rdc}
RDXN xn xdcn {rdc}
RDBP bp vin_s {rdc}
RDBN bn vin_s {rdc}
* the CM sense resistors are 1 GOhm, so they do not load the OTA's output resistance (a few MOhm)
RSCP outp cms {rsense}
RSCN outn cms {rsense}
VSH cms cmdc dc 0.2
RDCM cmdc cmfb {rcm}

* ac probes for the capacitances at X: 10 Ohm and 1 F to each node, open at DC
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

* starting guess at the held operating point: without it the first operating point failed at
* ss_cold (the CM path closes through 1 GOhm)
.nodeset v(outp)=0.6 v(outn)=0.6 v(cms)=0.6

.control
set num_threads=1
* 500 Newton iterations for each starting point and 200 for each point of a sweep: with the
* defaults (100, 50) sweeps stopped at ff_hot and ss_cold
option itl1=500 itl2=200

* SC CMFB steady state: CMFB node = output CM - (VCMREF - VBREF), less the gate-current drop
* across the DC path, which the SC CMFB does not have
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
op
let igate = (v(cmdc) - v(cmfb))/1e7
let vshift = 0.6 - v(vbref) - igate*(1e7 + 0.5e9)
alter vsh dc = vshift
op
let vocm_mv = ((v(outp) + v(outn))/2 - 0.6)*1e3
set p_op = $curplot

* capacitances at X at 1 MHz: X driven, then the bottom plates, then the outputs
alter vaxp ac = 1
alter vaxn ac = -1
ac lin 1 1meg 1meg
let cx = imag((v(axp) - v(axpr))/10/v(xp))/(2*pi*1e6)
let cgg = imag(i(vmp)/v(xpc))/(2*pi*1e6)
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
let cx = {$p_x}.cx
let cgg = {$p_x}.cgg
let cs = {$p_s}.cs
let cs_ff = real(cs)*1e15
let cf_ff = real(cf)*1e15
let cp_ff = real(cx - cs - cf)*1e15
let cgg_ff = real(cgg)*1e15
let beta = cf_ff/(cf_ff + cs_ff + cp_ff)
set p_c = $curplot

* open-loop DC transfer: VXTP moves Xp (the OTA's INN). Two ops either side of zero place the
* crossing; each half of the sweep then starts there and runs out to 0.35 V/A0 of input, so no
* sweep starts from an output at its rail (that failed to converge)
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
  echo "ota: no open-loop gain at the operating point"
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
  echo "ota: the differential output did not reach -200 mV within the sweep"
  quit 1
end
let a0_db = db(a0)
let a0_m100_db = db(-0.1/(vidm1 - vid0))
let a0_m200_db = db(-0.2/(vidm2 - vid0))
let vos_uv = vid0*1e6
set p_m = $curplot
* the second half starts at the crossing itself and takes its zero from the first half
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
  echo "ota: the differential output did not reach +200 mV within the sweep"
  quit 1
end
let a0_p100_db = db(0.1/(vidp1 - vid0))
let a0_p200_db = db(0.2/(vidp2 - vid0))
let a0_db = {$p_m}.a0_db
let a0_m100_db = {$p_m}.a0_m100_db
let a0_m200_db = {$p_m}.a0_m200_db
let vos_uv = {$p_m}.vos_uv
let a0_min_db = a0_db
if a0_p100_db < a0_min_db
  let a0_min_db = a0_p100_db
end
if a0_m100_db < a0_min_db
  let a0_min_db = a0_m100_db
end
if a0_p200_db < a0_min_db
  let a0_min_db = a0_p200_db
end
if a0_m200_db < a0_min_db
  let a0_min_db = a0_m200_db
end

let cs_ff = {$p_c}.cs_ff
let cf_ff = {$p_c}.cf_ff
let cp_ff = {$p_c}.cp_ff
let cgg_ff = {$p_c}.cgg_ff
let beta = {$p_c}.beta
let vocm_mv = {$p_op}.vocm_mv
echo "a0_db = $&a0_db"
echo "a0_p100_db = $&a0_p100_db"
echo "a0_m100_db = $&a0_m100_db"
echo "a0_p200_db = $&a0_p200_db"
echo "a0_m200_db = $&a0_m200_db"
echo "a0_min_db = $&a0_min_db"
echo "vos_uv = $&vos_uv"
echo "vocm_mv = $&vocm_mv"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "cp_ff = $&cp_ff"
echo "cgg_ff = $&cgg_ff"
echo "beta = $&beta"
.endc
.end
