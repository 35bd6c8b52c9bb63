snesense startup: bias start on a supply ramp, with IREF before and after VDD
* copy A gets IREF before the supply, copy B 1 us after the ramp; start_us is printed only when
* every final value lies in its window, so a bias that never starts prints none
.param vincm=0.8
.param tr0=0.5u
.param trise=5u
.param tiref_b=6.5u
* supply ramps (the same source waveform for both supplies of both copies)
VRAMP ramp 0 PWL(0 0 {tr0} 0 {tr0+trise} {vdd})
EDDBA vddba 0 ramp 0 1
EDDCA vddca 0 ramp 0 1
EDDBB vddbb 0 ramp 0 1
EDDCB vddcb 0 ramp 0 1
VSBA vddba vddba_i 0
VSCA vddca vddca_i 0
VSBB vddbb vddbb_i 0
VSCB vddcb vddcb_i 0
* reference currents: 10 uA with 10 MOhm from the reference's own rail;
* A: rail up from t = 0; B: the reference current rises at tiref_b in 100 ns (no resistor)
VREFSUP vrefsup 0 1.2
IREFA vrefsup irefa 10u
RIREFA vrefsup irefa 10Meg
IREFB vrefsup irefb PWL(0 0 {tiref_b} 0 {tiref_b+100n} 10u)
VCMR vcmref 0 0.6
VIN vin 0 {vincm}
* phase lines held at phi1 (relative to each copy's ramping supply), normal mode
.include cells/snesense.spice
* the core sits at the top level, so that its inner nets can be probed in its extraction
.subckt startup_copy VDDB VDDC IREF VCMREF VIN xn xp outp outn cmfb vbp vbpc vbn vbref vcmi
XBIAS VDDB 0 IREF vbp vbpc vbn vbref vcmi ibuf bufen snesense_bias
XNET VDDC 0 VIN VIN outp outn xp xn vcmi VCMREF VDDC 0 VDDC 0 VDDC VDDC 0 0 VDDC 0 VDDC bp bn
+ cfp cfn snesense_scnet
XBUFP VDDC 0 outp toutp ibuf bufen snesense_buffer
XBUFN VDDC 0 outn toutn ibuf bufen snesense_buffer
VBEN bufen 0 0
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
.ends startup_copy
XA vddba_i vddca_i irefa vcmref vin xna xpa outpa outna cmfba vbpa vbpca vbna vbrefa vcmia startup_copy
XCOREA vddca_i 0 xna xpa outpa outna outpa outna cmfba vbpa vbpca vbna vcmref vbrefa vddca_i 0 0
+ vddca_i snesense_core
XB vddbb_i vddcb_i irefb vcmref vin xnb xpb outpb outnb cmfbb vbpb vbpcb vbnb vbrefb vcmib startup_copy
XCOREB vddcb_i 0 xnb xpb outpb outnb outpb outnb cmfbb vbpb vbpcb vbnb vcmref vbrefb vddcb_i 0 0
+ vddcb_i snesense_core
.control
set num_threads=1
save v(ramp) i(vsba) i(vsca) i(vsbb) i(vscb) v(vbpa) v(vbna) v(vbrefa) v(vbpca) v(vcmia)
+ v(vbpb) v(vbnb) v(vbrefb) v(vbpcb) v(vcmib) v(xcorea.xota.tail) v(xcoreb.xota.tail)
+ v(xcorea.xota.foldn) v(xcoreb.xota.foldn) v(xcorea.xota.foldp) v(xcoreb.xota.foldp) v(cmfba)
tran 5n 31u 0 20n uic
let t108 = -1
meas tran t108 when v(ramp)=1.08 rise=1
if t108 < 0
  echo "startup: the supply never reached 1.08 V"
  quit 1
end

* last exit of each waveform from +-5% of its final value
let tlast = 0
foreach sig i(vsba) i(vsca) i(vsbb) i(vscb) v(vbpa) v(vbna) v(vbrefa) v(vbpca) v(vcmia) v(vbpb) v(vbnb) v(vbrefb) v(vbpcb) v(vcmib)
  let w = $sig
  let wf = w[length(w)-1]
  let dev = abs(w - wf) - 0.05*abs(wf)
  let n = length(w) - 1
  let k = n
  while k > 0
    if dev[k] > 0
      break
    end
    let k = k - 1
  end
  if time[k] > tlast
    let tlast = time[k]
  end
end

* final values of both copies
let n = length(time) - 1
let vdd_end = v(ramp)[n]
let ibias_a = i(vsba)[n]*1e6
let ibias_b = i(vsbb)[n]*1e6
let icore_a = i(vsca)[n]*1e6
let icore_b = i(vscb)[n]*1e6
let vcmi_a = v(vcmia)[n]
let vcmi_b = v(vcmib)[n]
let tail_vsd_a = vdd_end - v(xcorea.xota.tail)[n]
let tail_vsd_b = vdd_end - v(xcoreb.xota.tail)[n]
let pair_vsd_a = v(xcorea.xota.tail)[n] - v(xcorea.xota.foldn)[n]
if v(xcorea.xota.tail)[n] - v(xcorea.xota.foldp)[n] < pair_vsd_a
  let pair_vsd_a = v(xcorea.xota.tail)[n] - v(xcorea.xota.foldp)[n]
end
let pair_vsd_b = v(xcoreb.xota.tail)[n] - v(xcoreb.xota.foldn)[n]
if v(xcoreb.xota.tail)[n] - v(xcoreb.xota.foldp)[n] < pair_vsd_b
  let pair_vsd_b = v(xcoreb.xota.tail)[n] - v(xcoreb.xota.foldp)[n]
end

* design windows
* bias supply 91 uA at tt, the window scaled from 48..80 uA at 64 uA before the VCMI follower
let ok = 1
let ok = ok & (ibias_a gt 68) & (ibias_a lt 113) & (ibias_b gt 68) & (ibias_b lt 113)
let ok = ok & (icore_a gt 190) & (icore_a lt 330) & (icore_b gt 190) & (icore_b lt 330)
let ok = ok & (vcmi_a gt 0.15) & (vcmi_a lt 0.75) & (vcmi_b gt 0.15) & (vcmi_b lt 0.75)
let ok = ok & (tail_vsd_a gt 0.25) & (tail_vsd_a lt 0.60) & (tail_vsd_b gt 0.25) & (tail_vsd_b lt 0.60)
let ok = ok & (pair_vsd_a gt 0.15) & (pair_vsd_b gt 0.15)

let ibias_ua = ibias_a
let icore_ua = icore_a
let vcmi_v = vcmi_a
let tail_vsd_v = tail_vsd_a
let pair_vsd_v = pair_vsd_a
echo "ibias_ua = $&ibias_ua"
echo "icore_ua = $&icore_ua"
echo "vcmi_v = $&vcmi_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "ibias_b_ua = $&ibias_b"
echo "icore_b_ua = $&icore_b"
echo "vcmi_b_v = $&vcmi_b"
echo "tail_vsd_b_v = $&tail_vsd_b"
echo "pair_vsd_b_v = $&pair_vsd_b"
echo "in_window = $&ok"
if ok > 0
  let start_us = (tlast - t108)*1e6
  echo "start_us = $&start_us"
else
  echo "startup: a final current or line lies outside its design window; no start_us"
end
.endc
.end
