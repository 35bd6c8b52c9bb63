snesense startup: bias start on a supply ramp, with IREF before and after VDD
* Measures: start_us, the later of the two cases below, from VDD reaching 1.08 V on its ramp
* until every branch is within 5% of its final current and stays there; and vcmi_v, tail_vsd_v
* (the OTA tail's Vsd, the F8 margin's first term) at the end of the run.
* Two copies of the bias generator with its real loads (the OTA and its CMFB, the two powered-down
* buffers, the switched-capacitor network with its phase lines held at phi1 levels, so S3 holds X
* at VCMI and S5 shorts the outputs): copy A gets its 10 uA reference before the supply (the
* reference's own rail is up from t = 0), copy B 1 us after the ramp has ended. The supply ramps
* from 0 to vdd in 5 us from t = 0.5 us. Each copy has two supplies with the same ramp, the bias
* block's (VDDB: every bias branch) and the rest (VDDC: the OTA's tail, branch and regulator
* currents), and each supply current must settle within 5%; so must the bias's output lines
* VBP, VBN, VBREF, VBPC, VCMI (within 5% of their final value).
* A bias that never starts has no final current to settle to and prints no value.
* Run time: 4 s on one core at tt (signoff sim).
.param vincm=0.8
.param tr0=0.5u
.param trise=5u
.param tiref_b=6.5u
.param tstop=15u
* --- supply ramps (the same source waveform for both supplies of both copies)
VRAMP ramp 0 PWL(0 0 {tr0} 0 {tr0+trise} {vdd})
EDDBA vddba 0 ramp 0 1
EDDCA vddca 0 ramp 0 1
EDDBB vddbb 0 ramp 0 1
EDDCB vddcb 0 ramp 0 1
VSBA vddba vddba_i 0
VSCA vddca vddca_i 0
VSBB vddbb vddbb_i 0
VSCB vddcb vddcb_i 0
* --- reference currents: 10 uA with 10 MOhm from the reference's own rail;
* A: rail up from t = 0; B: the reference current rises at tiref_b in 100 ns (no resistor)
VREFSUP vrefsup 0 1.2
IREFA vrefsup irefa 10u
RIREFA vrefsup irefa 10Meg
IREFB vrefsup irefb PWL(0 0 {tiref_b} 0 {tiref_b+100n} 10u)
VCMR vcmref 0 0.6
VIN vin 0 {vincm}
* --- phase lines held at phi1 (relative to each copy's ramping supply), normal mode
.include cells/snesense.spice
.subckt startup_copy VDDB VDDC IREF VCMREF VIN
XBIAS VDDB 0 IREF vbp vbpc vbn vbref vcmi ibuf bufen snesense_bias
XNET VDDC 0 VIN VIN outp outn xp xn vcmi VCMREF VDDC 0 VDDC 0 VDDC VDDC 0 0 VDDC 0 VDDC bp bn
+ cfp cfn snesense_scnet
XCORE VDDC 0 xn xp outp outn outp outn cmfb vbp vbpc vbn VCMREF vbref VDDC 0 0 VDDC snesense_core
XBUFP VDDC 0 outp toutp ibuf bufen snesense_buffer
XBUFN VDDC 0 outn toutn ibuf bufen snesense_buffer
VBEN bufen 0 0
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
.ends startup_copy
XA vddba_i vddca_i irefa vcmref vin startup_copy
XB vddbb_i vddcb_i irefb vcmref vin startup_copy
.control
set num_threads=1
save v(ramp) i(vsba) i(vsca) i(vsbb) i(vscb) v(xa.vbp) v(xa.vbn) v(xa.vbref) v(xa.vbpc) v(xa.vcmi)
+ v(xb.vbp) v(xb.vbn) v(xb.vbref) v(xb.vbpc) v(xb.vcmi) v(xa.xcore.xota.tail) v(xb.xcore.xota.tail) v(xa.cmfb)
tran 5n 15u 0 20n uic
meas tran t108 when v(ramp)=1.08 rise=1
* the last instant each waveform leaves its +-5% band around its final value (at tstop)
let tlast = 0
foreach sig i(vsba) i(vsca) i(vsbb) i(vscb) v(xa.vbp) v(xa.vbn) v(xa.vbref) v(xa.vbpc) v(xa.vcmi) v(xb.vbp) v(xb.vbn) v(xb.vbref) v(xb.vbpc) v(xb.vcmi)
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
let start_us = (tlast - t108)*1e6
let vcmi_v = v(xa.vcmi)[length(time)-1]
let tail_vsd_v = v(ramp)[length(time)-1] - v(xa.xcore.xota.tail)[length(time)-1]
let ibias_ua = i(vsba)[length(time)-1]*1e6
echo "start_us = $&start_us"
echo "vcmi_v = $&vcmi_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "ibias_ua = $&ibias_ua"
.endc
.end
