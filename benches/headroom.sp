snesense headroom: Vsd margins of the OTA's tail and input pair and of the VCMI source, in phi1
* phi1 held; each margin is |Vds| minus the model's vdss, so the bench needs --schematic
.param vincm=0.8
.param phase=1
.include benches/held.inc
.control
set num_threads=1
op
let vshift = 0.6 - v(vbref)
alter vsh dc = vshift
op
let tail_vsd_v = v(vdd) - v(xcore.xota.tail)
let tail_margin_v = tail_vsd_v - abs(@n.xcore.xota.xmt.nsg13_lv_pmos[vdss])
let pair_vsd_v = v(xcore.xota.tail) - v(xcore.xota.foldn)
let pair_margin_v = pair_vsd_v - abs(@n.xcore.xota.xm1.nsg13_lv_pmos[vdss])
let pair_vsd2 = v(xcore.xota.tail) - v(xcore.xota.foldp)
let pair_margin2 = pair_vsd2 - abs(@n.xcore.xota.xm2.nsg13_lv_pmos[vdss])
if pair_margin2 < pair_margin_v
  let pair_margin_v = pair_margin2
end
let vcmi_v = v(vcmi)
let vcmi_ref_mv = (v(vcmi) - v(xbias.vcmr))*1e3
let vcmi_sink_margin_v = v(vcmi) - @n.xbias.xmn8.nsg13_lv_nmos[vdss]
let vcmi_sink_ua = @n.xbias.xmn8.nsg13_lv_nmos[ids]*1e6

* the VCMI source's other devices: reference sink, follower, its current sources and shunt
let ref_sink_margin_v = v(xbias.vcmr) - @n.xbias.xmn5.nsg13_lv_nmos[vdss]
let m1_margin_v = v(xbias.vcma) - v(vcmi) - @n.xbias.xm1.nsg13_lv_nmos[vdss]
let mpb_margin_v = v(vdd) - v(xbias.vcma) - abs(@n.xbias.xmpb.nsg13_lv_pmos[vdss])
let mpd_margin_v = v(vdd) - v(xbias.vcmg) - abs(@n.xbias.xmpd.nsg13_lv_pmos[vdss])
let m2_margin_v = v(vdd) - v(vcmi) - abs(@n.xbias.xm2.nsg13_lv_pmos[vdss])
let vcmi_src_margin_v = ref_sink_margin_v
foreach m m1_margin_v mpb_margin_v mpd_margin_v m2_margin_v
  if $m < vcmi_src_margin_v
    let vcmi_src_margin_v = $m
  end
end
let tail_ua = abs(@n.xcore.xota.xmt.nsg13_lv_pmos[ids])*1e6
echo "vcmi_v = $&vcmi_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_margin_v = $&tail_margin_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "pair_margin_v = $&pair_margin_v"
echo "vcmi_ref_mv = $&vcmi_ref_mv"
echo "vcmi_sink_margin_v = $&vcmi_sink_margin_v"
echo "vcmi_sink_ua = $&vcmi_sink_ua"
echo "ref_sink_margin_v = $&ref_sink_margin_v"
echo "m1_margin_v = $&m1_margin_v"
echo "mpb_margin_v = $&mpb_margin_v"
echo "mpd_margin_v = $&mpd_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "vcmi_src_margin_v = $&vcmi_src_margin_v"
echo "tail_ua = $&tail_ua"
.endc
.end
