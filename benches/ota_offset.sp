snesense ota_offset: the OTA's own input offset, from its DC transfer in the held amplification phase
* Measures: vos_ota_mv, the differential DC voltage at the OTA's inputs that brings its
* differential output to zero, with the sign of an offset at INP - INN of the OTA (F3: the OTA's
* own offset sigma, printed beside the channel's offset row over the same mismatch run).
* The held network is benches/held.inc (phase 2: the differential loop through Cf is open at
* DC, the CM loop closed through its DC path). A DC sweep of VXTP (the bench source in series
* with Xp's 10 MOhm DC path; Xp is the OTA's INN) from -8 to +8 mV in 10 uV steps; the
* output crosses zero where VXTP cancels the offset. The OTA's open-loop gain (~77 dB) puts the
* whole transition within about 0.1 mV.
* Run time: a few seconds.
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
