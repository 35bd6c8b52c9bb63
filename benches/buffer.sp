* snesense_buffer: phase margin, supply current, offset and settling of one test buffer into 10 pF
*
* What it measures and how
*   idd_off_ua  supply current of the buffer's VDD with EN = 0, averaged over 1.5..2.0 us of the
*               transient (both buffers of the pair off, IBUF pulled to VSS)
*   idd_ua      supply current with EN = VDD, averaged over 4.5..5.0 us (IN at vin, settled)
*   vos_mv      OUT - IN over the same window: the systematic offset plus the gain error at vin
*   settle_ns   a 100 mV step at the source (1 ns edge, through 1 kOhm with 2 pF) up at 6 us and
*               down at 7 us; time from the start of the edge to the last exit of OUT from a
*               +-0.1 mV band around its value at the end of the 1 us window; the worse of the two
*   ugf_mhz     unity-gain frequency of the loop gain T
*   pm_deg      180 + phase(T) at ugf_mhz
*               T by Middlebrook's double injection in the feedback wire, the one place where the
*               unity-gain loop carries its DC: a second instance, snesense_buffer_amp (the cell's
*               own amplifier: snesense_buffer is this subcircuit with INN tied to OUT), has that
*               wire cut by the probe Vinj (voltage run) and fed by Iinj (current run):
*                 Tv = -v(driver side)/v(load side),  Ti = i(into driver)/i(into load)
*                 T  = (Tv Ti - 1)/(Tv + Ti + 2)
*               The probe is a 0 V source, so the second instance is a closed-loop buffer in DC and
*               transient too: it is the other buffer on the IBUF line, as in the top. Its input
*               steps with the first one (same direction, the harder case for the shared IBUF line;
*               the top's two outputs move in opposite directions).
*   cin_on_ff, cin_off_ff  input capacitance at 1 MHz, enabled and with EN = 0 (<= 0.25 pF, F2)
*   wake_ns     from EN's source edge at 2 us to OUT's last exit from +-0.1 mV of its settled value
*   a0_db, settle_up_ns, settle_dn_ns  the loop's gain at 10 Hz; each step's settling
* Every meas is checked before a line uses it; a failed one prints no figure.
* Input range 0.45..0.75 V: vin sets the DC input; the step runs from vlo to vlo + 100 mV, kept
* inside the range.

.param vin = 0.6
.param vlo = {min(max(vin - 0.05, 0.45), 0.65)}
.param vhi = {vlo + 0.1}

* ---- supplies: VDD of the buffer under test alone; the second buffer and the logic driver on their own
Vdd   vdd  0 {vdd}
Vdd2  vdd2 0 {vdd}
Vddl  vddl 0 {vdd}

* ---- EN: a bench logic source (1 ns edges) through a standard-cell buffer, as BUF_EN comes from
*      the phases block; off until 2 us, on after (DC analyses: on)
Vensrc ensrc 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})
Xendrv en ensrc vddl 0 sg13g2_buf_1

* ---- the bias block (cells/snesense_bias.spice) on the logic supply, from the bench's 10 uA
*      reference (10 MOhm output resistance): its IBUF branch (5 uA into a 2u/2u diode) is on
*      with EN; with EN = 0 it pulls IBUF to VSS
VREFSUP vrefsup 0 {vdd}
IREF vrefsup iref 10u
RIREF vrefsup iref 10Meg
XBIAS vddl 0 iref vbp vbpc vbn vbref vcmi ibuf en snesense_bias

* ---- input: the channel output, a source through 1 kOhm with 2 pF of cap_cmim on the node;
*      Vsense (0 V) reads the current into IN for the input capacitance
Vin   vsrc 0 dc {vin} ac 0 pwl(0 {vin} 5u {vin} 5.001u {vlo} 6u {vlo} 6.001u {vhi} 7u {vhi} 7.001u {vlo})
Rsrc  vsrc inb 1k
XCSRC inb 0 cap_cmim w=36.5u l=36.5u
Vsense inb in 0

* ---- tester load: an off-chip probe and pad, so a plain 10 pF capacitor
Cload out 0 10p

* ---- the buffer under test
.include cells/snesense_buffer.spice
Xdut vdd 0 in out ibuf en snesense_buffer

* ---- the second buffer: the cell's amplifier with the loop-gain probe in its feedback wire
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

* ---- transient: off until 2 us, enabled, settled window 4.5..5 us, then the two steps.
* Each meas result starts at a value it cannot take, so a failed meas is seen and prints nothing.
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

* ---- loop gain with EN on (DC values of the sources): voltage run, then current run
alter @vinj[acmag] = 1
ac dec 50 10 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 1g
let tv = -ac1.v(outl)/ac1.v(fbg)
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

* ---- input capacitance at 1 MHz, enabled: Im(I/V)/(2 pi f) at IN
alter @iinj[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
let cin_on_ff = real(imag(i(vsense)/v(in))/(2*pi*frequency))*1e15
print cin_on_ff

* ---- the same with EN = 0 (the bias block then pulls IBUF to VSS)
alter @vensrc[dc] = 0
ac lin 1 1meg 1meg
let cin_off_ff = real(imag(i(vsense)/v(in))/(2*pi*frequency))*1e15
print cin_off_ff
.endc
.end
