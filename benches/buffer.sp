snesense buffer: one test buffer into 10 pF, on the bias block's IBUF
.param vin = 0.6
.param vlo = {min(max(vin - 0.05, 0.45), 0.65)}
.param vhi = {vlo + 0.1}

* supplies
Vdd   vdd  0 {vdd}
Vdd2  vdd2 0 {vdd}
Vddl  vddl 0 {vdd}

* enable through a standard-cell buffer, off until 2 us
Vensrc ensrc 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})
Xendrv en ensrc vddl 0 sg13g2_buf_1

* bias block from the bench's 10 uA
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
XBIAS vddl 0 iref vbp vbpc vbn vbref vcmi ibuf en snesense_bias

* input: the channel output through 1 kOhm with 2 pF
Vin   vsrc 0 dc {vin} ac 0 pwl(0 {vin} 5u {vin} 5.001u {vlo} 6u {vlo} 6.001u {vhi} 7u {vhi} 7.001u {vlo})
Rsrc  vsrc inb 1k
XCSRC inb 0 cap_cmim w=36.5u l=36.5u
Vsense inb in 0

* tester load
Cload out 0 10p

* buffer under test
.include cells/snesense_buffer.spice
Xdut vdd 0 in out ibuf en snesense_buffer

* second buffer on the same IBUF, with the loop probe
* Its feedback wire is cut by Middlebrook's probe (Vinj, Iinj), the one place where the loop carries
* its DC. The probe is 0 V in DC and transient, so this is the other buffer of the pair.
Rsrc2  vsrc inb2 1k
XCSRC2 inb2 0 cap_cmim w=36.5u l=36.5u
Cload2 outl 0 10p
Vinj   fbg outl dc 0 ac 0
Iinj   0 fbg dc 0 ac 0
Vload  fbg fbl 0
Xloop  vdd2 0 inb2 fbl outl ibuf en snesense_buffer_amp

.control
set num_threads=1
save v(out) v(in) i(vdd) v(outl) v(fbg) i(vinj) i(vload) i(vsense)

* rz times gm2 at the enabled operating point
op
let gm2 = @n.xdut.xamp.xm6.nsg13_lv_pmos[gm]
let rz = @n.xdut.xamp.xrz.nr1[r_ac]
let rz_gm2 = rz*gm2
print rz_gm2

* transient: off to 2 us, settled 4.5..5 us, steps at 6 and 7 us
* Each meas result starts at a value it cannot take, so a failed meas prints nothing.
tran 0.2n 8u 0 1n
let idd = -i(vdd)
let vos = v(out) - v(in)
let idd_off = -1
meas tran idd_off avg idd from=1.5u to=2u > /dev/null
let idd_on = -1
meas tran idd_on avg idd from=4.5u to=5u > /dev/null
let vos_avg = -1
meas tran vos_avg avg vos from=4.5u to=5u > /dev/null
let vout_on = -1
meas tran vout_on avg v(out) from=4.5u to=5u > /dev/null
let vfin_up = -1
meas tran vfin_up avg v(out) from=6.95u to=7u > /dev/null
let vfin_dn = -1
meas tran vfin_dn avg v(out) from=7.95u to=8u > /dev/null

* last exit from +-0.1 mV of the settled value
let tl_on = -1
let tl_up = -1
let tl_dn = -1
if vout_on > 0
  let err_on = abs(v(out) - vout_on)
  meas tran tl_on when err_on=0.1m cross=last from=2u to=4.5u > /dev/null
end
if vfin_up > 0
  let err_up = abs(v(out) - vfin_up)
  meas tran tl_up when err_up=0.1m cross=last from=6u to=6.95u > /dev/null
end
if vfin_dn > 0
  let err_dn = abs(v(out) - vfin_dn)
  meas tran tl_dn when err_dn=0.1m cross=last from=7u to=7.95u > /dev/null
end

if idd_off > -1
  let idd_off_ua = idd_off*1e6
  print idd_off_ua
end
if idd_on > -1
  let idd_ua = idd_on*1e6
  print idd_ua
end
if vos_avg > -1
  let vos_mv = vos_avg*1e3
  print vos_mv
end
if tl_on > 2u
  let wake_ns = (tl_on - 2u)*1e9
  print wake_ns
end
if tl_up > 6u
  let settle_up_ns = (tl_up - 6u)*1e9
  print settle_up_ns
end
if tl_dn > 7u
  let settle_dn_ns = (tl_dn - 7u)*1e9
  print settle_dn_ns
end
if tl_up > 6u
  if tl_dn > 7u
    let settle_ns = settle_up_ns
    if settle_dn_ns > settle_up_ns
      let settle_ns = settle_dn_ns
    end
    print settle_ns
  end
end

* loop gain, voltage then current injection
alter @vinj[acmag] = 1
ac dec 50 10 1g
set p_acv = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 1g
let tv = -{$p_acv}.v(outl)/{$p_acv}.v(fbg)
let ti = i(vinj)/i(vload)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let a0_db = tdb[0]
print a0_db
let ugf = -1
meas ac ugf when tdb=0 fall=1 > /dev/null
let ph_ugf = -1000
if ugf > 0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
  meas ac ph_ugf find tph when tdb=0 fall=1 > /dev/null
end
if ph_ugf > -1000
  let pm_deg = 180 + ph_ugf
  print pm_deg
end

* input capacitance at 1 MHz, enabled
alter @iinj[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
let cin_on_ff = real(imag(i(vsense)/v(in))/(2*pi*frequency))*1e15
print cin_on_ff

* input capacitance with EN = 0
alter @vensrc[dc] = 0
ac lin 1 1meg 1meg
let cin_off_ff = real(imag(i(vsense)/v(in))/(2*pi*frequency))*1e15
print cin_off_ff
.endc
.end
