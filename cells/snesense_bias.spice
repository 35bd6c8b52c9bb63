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

* vcmi reference: I*R below VDD, then a replica of one pair device at its 0.625 uA/um and L 0.3 um
* the tail's Vsd is then I*R at any VDD, and VCMI follows VDD (0.24 V ss_cold to 0.65 V ff_hot,
* headroom bench)
* rppd, 35 kOhm: rhigh's bcs corners left the tail 39 mV above its vdss; rppd >= 98 mV at every
* corner and crossing (headroom bench, eleven corners)
XRCM VDD vcmi_s VSS rppd w=1u l=134u
XMP5 vcmr vcmr vcmi_s vcmi_s sg13_lv_pmos w=16u l=0.3u ng=2
* 12.5 uA: the replica's 10 uA and the level diode's 2.5 uA
XMN5 vcmr IREF VSS VSS sg13_lv_nmos w=5u l=2u ng=1

* follower gate: the reference plus one Vgs of the level diode
* diode and follower at one density (2.5 and 10 uA from VBP, 2.5 um fingers), the same L and body,
* so VCMI sits within 6 mV of the reference (headroom bench, eleven corners)
XMPD vcmg VBP VDD VDD sg13_lv_pmos w=2.5u l=1.5u ng=1
XMD vcmg vcmg vcmr VSS sg13_lv_nmos w=2u l=1u ng=1
XCG vcmg VSS cap_cmim w=10u l=10u

* flipped voltage follower
* M1 carries XMPB's 10 uA and M2 the rest of the sink; gm1/gds1 is only ~28 at L 1 um, which sets
* |Z| at dc: 221 Ohm ss_cold .. 319 Ohm ff_hot (vcmi bench)
XMPB vcma VBP VDD VDD sg13_lv_pmos w=10u l=1.5u ng=4
XM1 vcma vcmg VCMI VSS sg13_lv_nmos w=8u l=1u ng=4
* shunt, 12 uA at rest (tt); sources the top plates' charge in class AB, Vsg up to VDD - VCMI
XM2 VCMI vcma VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2
* sink, 23 uA (tt); its gate follows vcma through XCK, so a rising VCMI turns it harder on: as a
* plain class-A sink it left X 56 mV off 40 ns after a 100 mV step into 2 x 12 pF, 13 mV with the
* coupling (lumped phi1 load, ss_hot)
XMN8 VCMI vcmk VSS VSS sg13_lv_nmos w=9u l=2u ng=2
* dc from IREF through 590 kOhm: 0.44 us against the 0.24 us phi1
XRK vcmk IREF VSS rhigh w=0.5u l=200u
XCK vcma vcmk cap_cmim w=20u l=20u
* compensation at vcma: 41.6 kOhm and 216 fF; phase margin >= 75 deg in phi1, >= 85 deg in phi2
* (Middlebrook copy, five corners); 21 kOhm and 96 fF kept 68 deg in phi1 and lost 6 deg to 50 fF
* more at vcma
XRA vcma vcma_c VSS rppd w=1u l=160u
XCA VDD vcma_c cap_cmim w=12u l=12u

* ibuf: 5 uA while BUF_EN, pulled to VSS otherwise
XINV BUF_ENB BUF_EN VDD VSS sg13g2_inv_1
* 4.5 um, not 5: the VBP branch runs 2.5% (ss_cold) to 15% (ff_cold) above IREF; IBUF 5.06 uA
* tt, 4.68 ss_cold, 5.42 ff_cold (buffer bench)
XMP6 ibuf_s VBP VDD VDD sg13_lv_pmos w=4.5u l=1.5u ng=1
XMP7 IBUF BUF_ENB ibuf_s VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Vgs 0.51..0.56 V (buffer bench), near the drains of the buffers' copies; 16 um2 for matching
XMN6 IBUF IBUF VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XMN7 IBUF BUF_ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* decoupling, 0.5 pF
XCVBP VDD VBP cap_cmim w=18u l=18u
XCVBN VBN VSS cap_cmim w=18u l=18u
XCVBR VBREF VSS cap_cmim w=18u l=18u
XCVPC VDD VBPC cap_cmim w=18u l=18u
* 2.4 pF on VCMI through 2.1 kOhm, so VCMI's load is resistive at the loop's crossover: the plain
* 0.94 pF kept 34 deg of phase margin in phi2 (ss_hot); 0.94 pF through 3.1 kOhm lost 15 deg to
* 0.3 pF of wiring on VCMI, this one 8..13 deg (Middlebrook copy)
XRD VCMI vcmi_d VSS rppd w=1u l=8u
XCVCM vcmi_d VSS cap_cmim w=40u l=40u
.ends snesense_bias
