snesense loop: phase margins of the differential and common-mode loops, switches held in phi2
* the amplification phase with its switches held at phi2 levels; both loops broken at the ota
* outputs by Middlebrook's double injection, differential and common
.param vincm=0.8
.param phase=2
.include benches/held.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
* the SC CMFB's steady state: its systematic output CM error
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
let td_db = db(td_mag)
wrdata loop_diff.dat td_db td_ph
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
let tc_db = db(tc_mag)
wrdata loop_cm.dat tc_db tc_ph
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
