snesense ota_offset: the OTA's own input offset, from its DC transfer in the held amplification phase
* phi2 held: VXTP, in series with xp's 10 MOhm dc path, is swept until the ota's differential
* output crosses zero
.param vincm=0.8
.param phase=2
.include benches/held.inc
.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
dc vxtp -8m 8m 10u
let vod = v(outp) - v(outn)
let vx = -1
meas dc vx when vod=0
if vx = -1
  echo "ota_offset: the output did not cross zero within +-8 mV"
  quit 1
end
* V(OTA INP) - V(OTA INN) = V(xn) - V(xp) = -VXTP at the crossing: the offset is +VXTP
let vos_ota_mv = vx*1e3
echo "vos_ota_mv = $&vos_ota_mv"
.endc
.end
