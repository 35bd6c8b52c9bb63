snesense model_loop: crossover of the differential loop, switches held in phi2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param rdc=1e7
.param rcm=1e7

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

* phi2 held, normal mode: high lines on vdd, low ones on VLOW
VLOW low 0 0
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf low snesense_bias
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref low vdd low vdd low low vdd low vdd low vdd
+ bp bn cfp cfn snesense_scnet
XCORE vdd 0 xn xp oap oan outp outn cmfb vbp vbpc vbn vcmref vbref low vdd vdd low snesense_core
XBUFP vdd 0 outp toutp ibuf low snesense_buffer
XBUFN vdd 0 outn toutn ibuf low snesense_buffer
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p

* injection at the ota outputs
VZP outp oap dc 0 ac 0
VZN outn oan dc 0 ac 0
IZP 0 outp dc 0 ac 0
IZN 0 outn dc 0 ac 0

* dc of the nodes phi1 sets, as in the loop bench
RDXP xp vcmi {rdc}
RDXN xn vcmi {rdc}
RDBP bp vin_s {rdc}
RDBN bn vin_s {rdc}
RSCP outp cms {rcm}
RSCN outn cms {rcm}
VSH cms cmdc dc 0.2
RDCM cmdc cmfb {rcm}

.control
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
op

* differential loop: voltage injection, then current injection
alter vzp ac = 1
alter vzn ac = -1
ac dec 20 100k 1g
let tvd = -(v(oap)-v(oan))/(v(outp)-v(outn))
set p_dv = $curplot
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = -1
ac dec 20 100k 1g
let iad = (i(vzp)-i(vzn))/2
let tid = iad/(1-iad)
let tvd = {$p_dv}.tvd
let td = (tvd*tid - 1)/(tvd + tid + 2)
let td_mag = mag(td)
let td_ph = cph(td)*180/pi
let ugf_d = 0
meas ac ugf_d when td_mag=1 fall=1
if ugf_d = 0
  echo "model_loop: the loop gain does not cross unity"
  quit 1
end
meas ac ph_d find td_ph at=ugf_d
let ugf_diff_mhz = ugf_d/1e6
let pm_diff_deg = 180 + ph_d
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "pm_diff_deg = $&pm_diff_deg"
.endc
.end
