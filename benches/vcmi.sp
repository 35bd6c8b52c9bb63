snesense vcmi: step response and impedance of the VCMI follower, in phi2 and in phi1
* Run two copies of the channel, the steps into A only, and read A - B: the change from phi2 to
* phi1 (a bootstrapped S1 charges only in phi2) then drops out. phi2 from t = 0, phi1 held from 264 ns.
* The step is 100 nA into the follower's loop node (xa.xbias.vcma, an inner net of the schematic
* bias block), not into the VCMI port: a port step reads |Z|'s shape (a spike through the
* decoupling's resistor over a dc value 30x smaller), not the loop's damping. os is the excursion
* beyond the response's value 200 ns after the step, in % of that value.
* vcmi_idd_ua comes from device operating points of the bias block, a schematic: once the block is
* drawn, run with --schematic.
.param vincm=0.8
.param rdc=1e7
.param t1=50n
.param tph=260n
.param t2=400n

* supply, reference rail, inputs and VCMREF through their source resistances
VDD vdd 0 dc {vdd}
VREFSUP vrefsup 0 {vdd}
VCMR vcmref_s 0 0.6
VIN vin_s 0 {vincm}

* phases: phi2 until tph, 3 ns dead time, then phi1 with its early phase; high lines follow VDD
VC2 c2 0 pwl(0 1 {tph-1n} 1 {tph} 0)
VC1 c1 0 pwl(0 0 {tph+3n} 0 {tph+4n} 1)
BPH1 ph1 0 V = v(vdd)*v(c1)
BPH1B ph1b 0 V = v(vdd)*(1 - v(c1))
BPH2 ph2 0 V = v(vdd)*v(c2)
BPH2B ph2b 0 V = v(vdd)*(1 - v(c2))
VS1NT s1nt 0 0
EHI hi 0 vdd 0 1
VBEN bufen 0 0

* cmfb node's dc, set to the sc cmfb's steady state after the first operating point
VSH cms cmdc dc 0.2

.include cells/snesense.spice
.subckt vcmi_copy vdd vrefsup vcmref_s vin_s ph1 ph1b ph2 ph2b s1nt hi bufen cms cmdc vcmi vbref
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
RCMR vcmref_s vcmref 50
RINP vin_s inp 50
RINN vin_s inn 50
XBIAS vdd 0 iref vbp vbpc vbn vbref vcmi ibuf bufen snesense_bias
XNET vdd 0 inp inn outp outn xp xn vcmi vcmref ph1 ph1b ph1 ph2 ph2b ph1 ph1b s1nt hi 0 hi bp bn
+ cfp cfn snesense_scnet
XCORE vdd 0 xn xp outp outn outp outn cmfb vbp vbpc vbn vcmref vbref ph1 ph1b ph2 ph2b snesense_core
XBUFP vdd 0 outp toutp ibuf bufen snesense_buffer
XBUFN vdd 0 outn toutn ibuf bufen snesense_buffer
XCADP outp 0 cap_cmim w=36.46u l=36.46u
XCADN outn 0 cap_cmim w=36.46u l=36.46u
CTSTP toutp 0 10p
CTSTN toutn 0 10p
* dc of the nodes the other phase sets (10 MOhm, as the held benches)
RDXP xp vcmi {rdc}
RDXN xn vcmi {rdc}
RDBP bp vin_s {rdc}
RDBN bn vin_s {rdc}
RSCP outp cms {rdc}
RSCN outn cms {rdc}
RDCM cmdc cmfb {rdc}
.ends vcmi_copy
XA vdd vrefsup vcmref_s vin_s ph1 ph1b ph2 ph2b s1nt hi bufen cms cmdc vcmia vbrefa vcmi_copy
XB vdd vrefsup vcmref_s vin_s ph1 ph1b ph2 ph2b s1nt hi bufen cms cmdc vcmib vbrefb vcmi_copy

* steps into copy A's loop node, and the impedance probe on its VCMI
ISTEP 0 xa.xbias.vcma pwl(0 0 {t1} 0 {t1+0.1n} 100n {t2} 100n {t2+0.1n} 200n)
IZ 0 vcmia dc 0 ac 0

.control
set num_threads=1
op
let vshift = 0.6 - v(vbrefa)
alter vsh dc = vshift
op
let vcmi_v = v(vcmia)
let vcmi_idd_ua = (abs(@n.xa.xbias.xmp5.nsg13_lv_pmos[ids]) + abs(@n.xa.xbias.xmpd.nsg13_lv_pmos[ids]) + abs(@n.xa.xbias.xmpb.nsg13_lv_pmos[ids]) + abs(@n.xa.xbias.xm2.nsg13_lv_pmos[ids]))*1e6
echo "vcmi_v = $&vcmi_v"
echo "vcmi_idd_ua = $&vcmi_idd_ua"

* impedance into VCMI, dc to 4.5 MHz, phi2 held: the source alone with S3 open
alter @iz[acmag] = 1
ac dec 20 1k 4.5meg
let zmag = mag(v(vcmia))
let vcmi_z_ohm = vecmax(zmag)
echo "vcmi_z_ohm = $&vcmi_z_ohm"
alter @iz[acmag] = 0

* steps: phi2 at t1 = 50 ns, phi1 at t2 = 400 ns
save v(vcmia) v(vcmib)
tran 0.05n 620n
let d = v(vcmia) - v(vcmib)
let osv = vector(2)
let k = 0
foreach ts 50e-9 400e-9
  let ta = $ts - 0.1n
  let tb = $ts + 200n
  let y0 = 1
  let yf = 1
  let yhi = 1
  let ylo = 1
  meas tran y0 find d at=$&ta
  meas tran yf find d at=$&tb
  meas tran yhi max d from=$ts to=$&tb
  meas tran ylo min d from=$ts to=$&tb
  if abs(y0) > 0.1 | abs(yf) > 0.1
    echo "vcmi: no response after the step at $ts s"
    quit 1
  end
  let step = yf - y0
  if abs(step) < 1e-4
    echo "vcmi: no response after the step at $ts s"
    quit 1
  end
  if step > 0
    let osv[k] = (yhi - yf)/step*100
  else
    let osv[k] = (ylo - yf)/step*100
  end
  let k = k + 1
end
let os_phi2_pct = osv[0]
let os_phi1_pct = osv[1]
let vcmi_os_pct = vecmax(osv)
echo "os_phi2_pct = $&os_phi2_pct"
echo "os_phi1_pct = $&os_phi1_pct"
echo "vcmi_os_pct = $&vcmi_os_pct"
.endc
.end
