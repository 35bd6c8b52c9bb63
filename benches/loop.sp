snesense loop: phase margins of the differential and common-mode loops, switches held in phi2
* Measures: pm_diff_deg, pm_cm_deg, each loop's unity-gain frequency (ugf_diff_mhz, ugf_cm_mhz) and
* gain at 100 kHz (t100k_diff_db, t100k_cm_db), and the SC CMFB's systematic output CM error vocm_sys_mv
* (F5) with the CMFB node's distance from VBREF (vcmfb_mv).
* The amplification phase as transistors: bias, switched-capacitor network (S2 and S6 on, S1, S3,
* S4, S5 off), the OTA, the SC CMFB in phi2 (Cr across Cc) and the powered-down buffers, with
* the 2 pF ADC and 10 pF tester loads. Phase lines are held at phi2 levels by the bench.
* Both loops are broken at the OTA's outputs, where they carry their DC, by Middlebrook's double
* injection (series voltage, then shunt current; T = (Tv Ti - 1)/(Tv + Ti + 2)), differential
* (+1/-1) for the differential loop and common (+1/+1) for the CM loop. No ideal amplifier
* closes either loop.
* The held network and the DC of the nodes that phi1 sets are in benches/held.inc.
* Run time: a few seconds.
.param vincm=0.8
.param phase=2
.include benches/held.inc
.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
* the SC CMFB's steady state: its systematic output CM error (F5)
op
let vocm_sys_mv = ((v(outp)+v(outn))/2 - 0.6)*1e3
let vcmfb_mv = (v(cmfb) - v(vbref))*1e3
set p_op = $curplot
* differential: voltage injection, then current injection
alter vzp ac = 1
alter vzn ac = -1
ac dec 20 1k 10g
let tvd = -(v(oap)-v(oan))/(v(outp)-v(outn))
set p_dv = $curplot
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = -1
ac dec 20 1k 10g
let iad = (i(vzp)-i(vzn))/2
let tid = iad/(1-iad)
let tvd = {$p_dv}.tvd
set p_di = $curplot
let td = (tvd*tid - 1)/(tvd + tid + 2)
let td_mag = mag(td)
let td_ph = cph(td)*180/pi
meas ac ugf_d when td_mag=1 fall=1
meas ac ph_d find td_ph at=ugf_d
meas ac a0_d find td_mag at=100k
let pm_diff_deg = 180 + ph_d
let ugf_diff_mhz = ugf_d/1e6
let t100k_diff_db = db(a0_d)
* common mode: voltage injection, then current injection
alter izp ac = 0
alter izn ac = 0
alter vzp ac = 1
alter vzn ac = 1
ac dec 20 1k 10g
let tvc = -(v(oap)+v(oan))/(v(outp)+v(outn))
set p_cv = $curplot
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = 1
ac dec 20 1k 10g
let iac = (i(vzp)+i(vzn))/2
let tic = iac/(1-iac)
let tvc = {$p_cv}.tvc
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tc_mag = mag(tc)
let tc_ph = cph(tc)*180/pi
meas ac ugf_c when tc_mag=1 fall=1
meas ac ph_c find tc_ph at=ugf_c
meas ac a0_c find tc_mag at=100k
let pm_cm_deg = 180 + ph_c
let ugf_cm_mhz = ugf_c/1e6
let t100k_cm_db = db(a0_c)
let vocm_sys_mv = {$p_op}.vocm_sys_mv
let vcmfb_mv = {$p_op}.vcmfb_mv
let pm_diff_deg = {$p_di}.pm_diff_deg
let ugf_diff_mhz = {$p_di}.ugf_diff_mhz
let t100k_diff_db = {$p_di}.t100k_diff_db
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "t100k_diff_db = $&t100k_diff_db"
echo "t100k_cm_db = $&t100k_cm_db"
echo "vocm_sys_mv = $&vocm_sys_mv"
echo "vcmfb_mv = $&vcmfb_mv"
.endc
.end
