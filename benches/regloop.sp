snesense regloop: step responses of the regulated-cascode loops, two in the OTA and two in the bias
* The amplification phase held as transistors (benches/held.inc, phase 2) with each output held at
* 0.6 V through 100 Ohm, so the differential and common-mode loops do not act within the window.
* OTA: a 2 mV step on the CMFB port steps the sink current into both folding nodes; each
* regulator's output (gcn, gcp) then follows -(1/gm_cascode) T/(1+T) of its own loop.
* Bias: a 100 nA step into each replica regulator's output (vbn_g, vbr_g, inner nets of the
* schematic bias block); the regulated node (vbn_d, vbr_d) follows (1/gm_regulator) T/(1+T).
.param vincm=0.8
.param phase=2
.include benches/held.inc

* --- output hold
VHOLD vhold 0 0.6
RHOP outp vhold 100
RHON outn vhold 100

* --- steps at 5 ns: CMFB port through 100 pF (the CMFB node's 10 MOhm DC path stays in place)
VSTC stc_s 0 pulse(0 2m 5n 20p 20p 1 2)
RSTC stc_s stc 50
CSTC stc cmfb 100p
ISTN 0 xbias.vbn_g pulse(0 100n 5n 20p 20p 1 2)
RSTN xbias.vbn_g 0 1G
ISTR 0 xbias.vbr_g pulse(0 100n 5n 20p 20p 1 2)
RSTR xbias.vbr_g 0 1G

.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
save v(xcore.xota.gcn) v(xcore.xota.gcp) v(xbias.vbn_d) v(xbias.vbr_d) v(xcore.xota.foldn) v(xbias.vbn_g) v(cmfb)
tran 10p 45n

* overshoot of each response beyond its value at 40 ns, in % of the step
foreach node xcore.xota.gcn xcore.xota.gcp xbias.vbn_d xbias.vbr_d
  let y0 = 0
  let yf = 0
  let yhi = 0
  let ylo = 0
  meas tran y0 find v($node) at=4.9n
  meas tran yf find v($node) at=40n
  meas tran yhi max v($node) from=5n to=40n
  meas tran ylo min v($node) from=5n to=40n
  let step = yf - y0
  if abs(step) < 1e-4
    echo "regloop: no step at $node"
    quit 1
  end
  if step > 0
    let os = (yhi - yf)/step*100
  else
    let os = (ylo - yf)/step*100
  end
  echo "os $node = $&os"
end
.endc
.end
