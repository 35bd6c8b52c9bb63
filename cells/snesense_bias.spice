* snesense_bias
.subckt snesense_bias VDD VSS IREF VBP VBPC VBN VBREF VCMI IBUF BUF_EN

* reference diode
* no self-biased loop: every branch mirrors this diode, so there is no zero-current state
* 10 uA at 4u/2u, the unit of the nmos mirrors and of the folding sinks (7:1)
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* vbp: 10 uA at 1 uA/um, L 1.5 um, the density of the ota's VBP devices
XMN1 VBP IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1.5u ng=1

* vbn and vbref: sink units held at the folding node's voltage
* each unit's drain is held by a cascode and a replica of the ota's regulator, so VBREF is
* the gate voltage the cmfb half of the sinks runs at; own pmos mirrors keep kicks off IREF
* cascodes at the ota's 2 uA/um and L 1 um, regulators and their loads as the ota's (4u/1u, 5 uA)
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=10u l=1.5u ng=1
XMN2C VBN vbn_g vbn_d VSS sg13_lv_nmos w=5u l=1u ng=1
XMN2 vbn_d VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMA2 vbn_g vbn_d VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XML2 vbn_g VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1
XMP2 VBREF VBP VDD VDD sg13_lv_pmos w=10u l=1.5u ng=1
XMN3C VBREF vbr_g vbr_d VSS sg13_lv_nmos w=5u l=1u ng=1
XMN3 vbr_d VBREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMA3 vbr_g vbr_d VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XML3 vbr_g VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1

* vbpc: wide-swing stack
* W 2 um, not 1.5 um: the ota's sources keep less Vsd and the cascodes more at ss_hot (ota
* bench at ss_hot: A0 66.7 dB, 63.0 dB at 1.5 um)
XMP3 vbpc_s VBPC VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
* replica of the ota's pmos cascode at its 0.67 uA/um and L 0.5 um
XMP4 VBPC VBPC vbpc_s VDD sg13_lv_pmos w=15u l=0.5u ng=3
XMN4 VBPC IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* vcmi: I*R below VDD, then a replica of one pair device at its 0.625 uA/um and L 0.3 um
* the tail's Vsd is then I*R at any VDD, and VCMI follows VDD (0.25 V ss_cold to 0.66 V ff_hot,
* headroom bench)
* rppd, 35 kOhm: rhigh's bcs corners left the tail 39 mV above its vdss; rppd >= 84 mV at every
* corner and crossing (headroom bench, make crossings at cb3dc79)
XRCM VDD vcmi_s VSS rppd w=1u l=134u
XMP5 VCMI VCMI vcmi_s vcmi_s sg13_lv_pmos w=16u l=0.3u ng=2
XMN5 VCMI IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* ibuf: 5 uA while BUF_EN, pulled to VSS otherwise
XINV BUF_ENB BUF_EN VDD VSS sg13g2_inv_1
* 4.5 um, not 5: the VBP branch runs 2.5% (ss_cold) to 15% (ff_cold) above IREF; IBUF 5.06 uA
* tt, 4.68 ss_cold, 5.42 ff_cold (buffer bench)
XMP6 ibuf_s VBP VDD VDD sg13_lv_pmos w=4.5u l=1.5u ng=1
XMP7 IBUF BUF_ENB ibuf_s VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Vgs 0.51..0.56 V (buffer bench), near the drains of the buffers' copies; 16 um2 for matching
XMN6 IBUF IBUF VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMN7 IBUF BUF_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling, 0.5 pF (0.94 pF on VCMI)
XCVBP VDD VBP cap_cmim w=18u l=18u
XCVBN VBN VSS cap_cmim w=18u l=18u
XCVBR VBREF VSS cap_cmim w=18u l=18u
XCVPC VDD VBPC cap_cmim w=18u l=18u
XCVCM VCMI VSS cap_cmim w=25u l=25u
.ends snesense_bias
