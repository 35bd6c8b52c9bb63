* snesense_s1
.subckt snesense_s1 VDD VSS IN OUT EN ENB

* main switch
* 4 um: 256..264 Ohm over 0.6..1.0 V at ss_cold (switches bench); its bulk is cb, which is IN in the
* on phase, so no body effect moves Ron with the input (3.3% over the range; 25% with bulk on VSS)
XMS OUT g IN cb sg13_lv_nmos w=4u l=0.13u ng=2

* bootstrap capacitor
* 216 fF against ~30 fF on g and ct: boosted Vgs >= 0.96 V at ss_cold, 1.08 V supply (switches bench)
XCB ct cb cap_cmim w=12u l=12u

* off phase: cb to VSS, ct to VDD
XMCBD cb ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 2 um: it also holds ct near VDD at turn-on while g is still low
XMCTC ct g VDD ct sg13_lv_pmos w=2u l=0.13u ng=1

* on phase: cb to IN, ct to g
* XMCBE lifts cb from EN's edge on: a floating cb falls below VSS while Cb charges g
XMCBE cb EN IN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* small, so XMCBD wins at turn-off and little current is drawn from IN
XMCBI cb g IN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 3 um: g follows ct closely as cb falls at turn-off, so g - cb stays within VDD
XMTG g x ct ct sg13_lv_pmos w=3u l=0.13u ng=1

* x: cb in the on phase, VDD in the off phase
* minimum width: at turn-on x's charge and EN's edge, passed to cb, lift cb and ct before g rises;
* ct - g reached 1.019 VDD at 1 um, 1.007 VDD at 0.15 um (switches bench, ss_cold)
XMX1 x EN cb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* weak, so XMXU pulls x up against it at turn-off
XMX2 x g cb VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMXU x EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* gate to cb in the off phase
XMGX g x cb cb sg13_lv_nmos w=2u l=0.13u ng=1

* isolated p-well of XMS and XMGX
* their bulk is cb: g's n+ junction sees at most VDD, where a p-substrate bulk would see IN + VDD
XISO cb VDD VSS isolbox w=8u l=8u

.ends snesense_s1
