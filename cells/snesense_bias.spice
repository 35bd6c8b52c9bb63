* snesense_bias: bias generator from the bench's 10 uA reference (IREF sinks it into a
* diode-connected NMOS): VBP for every PMOS source, VBPC for the PMOS cascodes (self-biased
* wide-swing stack), VBN and VBREF for the folding sinks and the CMFB reference, VCMI for the
* OTA input common mode (tracks the pair: VDD - Vsg(pair replica) - I*R), IBUF for the buffers.
* Ports: VDD VSS IREF VBP VBPC VBN VBREF VCMI IBUF BUF_EN
* Budget: <= 70 uA (64 uA from VDD in normal mode at tt, 59..68 uA over the corners: startup
* bench, ibias_ua; ~5 uA more with BUF_EN).
* Start-up: every branch is forced by a mirror of the IREF diode; there is no self-biased
* loop and so no zero-current state: the branches start as soon as IREF and VDD are both up,
* in either order (benches/startup.sp).
.subckt snesense_bias VDD VSS IREF VBP VBPC VBN VBREF VCMI IBUF BUF_EN
* IREF diode: 10 uA at W/L = 4/2 um, the unit of every NMOS mirror here (L = 2 um like the
* folding sinks, so VBN and VBREF copies scale 7:1 into 70 uA sink halves)
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
* --- VBP: PMOS diode at 1 uA/um, L = 1.5 um, the density of the OTA tail and sources
XMN1 VBP IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1.5u ng=1
* --- VBN and VBREF: copies of the sink gate, each through its own PMOS mirror (keeps CMFB and
* switch kicks off the IREF node). Each NMOS unit sits at the OTA's folding-node voltage: a
* cascode (2 uA/um, L = 1 um, as in the OTA) regulated by a replica of the OTA's cascode
* regulator (W/L = 4/1 um at 5 uA) holds its drain at that regulator's Vgs, as the OTA's
* regulators hold the folding nodes; so the sinks and their bias units see the same Vds and
* VBREF is the CMFB half's true operating gate voltage (F5; it steers half the sink)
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
* --- VBPC: self-biased wide-swing stack at 10 uA
* triode device: drops the Vsd that the OTA's branch sources get; 2 um rather than 1.5 um, so the
* sources keep less of the 0.48 V above a 0.6 V output at ss_hot and the cascodes more
XMP3 vbpc_s VBPC VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
* replica of the PMOS cascode at its density (0.67 uA/um, L = 0.5 um)
XMP4 VBPC VBPC vbpc_s VDD sg13_lv_pmos w=15u l=0.5u ng=3
XMN4 VBPC IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
* --- VCMI: 10 uA through R then a replica of one input-pair device at the pair's density
* (0.625 uA/um, L = 0.3 um, bulk on its source as in the OTA), so the tail's Vsd is I*R at any VDD
* and VCMI follows VDD (0.25 V ss_cold to 0.66 V ff_hot, headroom bench)
* rppd, 35 kOhm: +-10% over the corners against +-25% for rhigh, whose bcs corners left the tail
* 39 mV above its vdss and whose wcs corner put XMN5 in triode at ss_cold; now the tail keeps
* >= 84 mV and XMN5 >= 70 mV at every corner and crossing
XRCM VDD vcmi_s VSS rppd w=1u l=134u
XMP5 VCMI VCMI vcmi_s vcmi_s sg13_lv_pmos w=16u l=0.3u ng=2
XMN5 VCMI IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1
* --- IBUF: 5 uA into the buffers' reference diode (W/L = 2/8 um) while BUF_EN; pulled to VSS
* otherwise, so the buffers draw nothing
XINV BUF_ENB BUF_EN VDD VSS sg13g2_inv_1
* W = 4.5 um, not half of XMP0's 10 um: XMN1's drain sits at VBP, which runs the VBP branch 2.5%
* (ss_cold) to 15% (ff_cold) above IREF; IBUF 5.06 uA tt, 4.68 ss_cold, 5.42 ff_cold (buffer)
XMP6 ibuf_s VBP VDD VDD sg13_lv_pmos w=4.5u l=1.5u ng=1
XMP7 IBUF BUF_ENB ibuf_s VDD sg13_lv_pmos w=1u l=0.13u ng=1
* W/L 1/4: Vgs 0.51 (ff_cold) to 0.56 V (ss_cold), near the drains of the buffers' copies;
* 16 um2 for matching
XMN6 IBUF IBUF VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMN7 IBUF BUF_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- decoupling of the bias lines against switching kicks (cap_cmim, ~0.5 pF each)
XCVBP VDD VBP cap_cmim w=18u l=18u
XCVBN VBN VSS cap_cmim w=18u l=18u
XCVBR VBREF VSS cap_cmim w=18u l=18u
XCVPC VDD VBPC cap_cmim w=18u l=18u
XCVCM VCMI VSS cap_cmim w=25u l=25u
.ends snesense_bias
