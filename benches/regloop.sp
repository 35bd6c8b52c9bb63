snesense regloop: step responses of the regulated-cascode loops, two in the OTA and two in the bias
.param vincm=0.8
.param phase=2
.include benches/held.inc

* output hold
* each output held at 0.6 V through 100 Ohm, so the differential and common-mode loops do not
* act within the 40 ns window and only the regulators respond
VHOLD vhold 0 0.6
RHOP outp vhold 100
RHON outn vhold 100

* steps at 5 ns
* OTA, from its CMFB port: 2 mV through 100 pF (the node's 10 MOhm DC path stays) steps the sink
* current into both folding nodes, and each regulator's output (gcn, gcp) follows its own loop
VSTC stc_s 0 pulse(0 2m 5n 20p 20p 1 2)
RSTC stc_s stc 50
CSTC stc cmfb 100p
* bias: 100 nA into each replica regulator's output (inner nets of the schematic bias block); the
* regulated node (vbn_d, vbr_d) follows
ISTN 0 xbias.vbn_g pulse(0 100n 5n 20p 20p 1 2)
RSTN xbias.vbn_g 0 1G
ISTR 0 xbias.vbr_g pulse(0 100n 5n 20p 20p 1 2)
RSTR xbias.vbr_g 0 1G

.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
save v(xcore.xota.gcn) v(xcore.xota.gcp) v(xbias.vbn_d) v(xbias.vbr_d)
tran 10p 45n

* overshoot beyond the value at 40 ns, in % of the step
let k = 0
let osv = vector(4)
foreach node xcore.xota.gcn xcore.xota.gcp xbias.vbn_d xbias.vbr_d
  let y0 = -1
  let yf = -1
  let yhi = -1
  let ylo = -1
  meas tran y0 find v($node) at=4.9n
  meas tran yf find v($node) at=40n
  meas tran yhi max v($node) from=5n to=40n
  meas tran ylo min v($node) from=5n to=40n
  if y0 < 0 | yf < 0 | yhi < 0 | ylo < 0
    echo "regloop: no waveform at $node"
    quit 1
  end
  let step = yf - y0
  if abs(step) < 1e-4
    echo "regloop: no response at $node"
    quit 1
  end
  if step > 0
    let osv[k] = (yhi - yf)/step*100
  else
    let osv[k] = (ylo - yf)/step*100
  end
  let k = k + 1
end
let os_gcn_pct = osv[0]
let os_gcp_pct = osv[1]
let os_vbn_pct = osv[2]
let os_vbr_pct = osv[3]
let ota_os_pct = os_gcn_pct
if os_gcp_pct > ota_os_pct
  let ota_os_pct = os_gcp_pct
end
let bias_os_pct = os_vbn_pct
if os_vbr_pct > bias_os_pct
  let bias_os_pct = os_vbr_pct
end
echo "os_gcn_pct = $&os_gcn_pct"
echo "os_gcp_pct = $&os_gcp_pct"
echo "os_vbn_pct = $&os_vbn_pct"
echo "os_vbr_pct = $&os_vbr_pct"
echo "ota_os_pct = $&ota_os_pct"
echo "bias_os_pct = $&bias_os_pct"
.endc
.end
