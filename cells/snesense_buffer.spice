* snesense_buffer: two-stage Miller unity-gain test buffer (NMOS pair, PMOS common source, Rz + Cc), powered down by EN.
* Ports: VDD VSS IN OUT IBUF EN. IN 0.45..0.75 V; OUT drives a 10 pF tester load; IBUF is the bias block's 5 uA diode gate (no DC load here).
* Sized for PM >= 60 deg into 10 pF (65.6 deg, ff_hot) and 0.1 mV settling < 120 ns (91.6 ns, ss_hot, IN 0.45 V), offset sigma <= 1.0 mV
* (0.71 mV, 30 samples, tt), <= 200 uA enabled (175 uA tt from an ideal 5 uA IBUF; 193 uA tt, 216 uA ff_hot from the bias
* block, whose IBUF branch runs ~10% high): signoff sim ... buffer at the five corners, IN 0.45 / 0.60 / 0.75 V.
*
* snesense_buffer_amp is the buffer's whole amplifier with its inverting input INN as a port; snesense_buffer ties INN to OUT.
* The buffer bench cuts that wire (only there) with Middlebrook's probe to read the loop gain; nothing else uses it.
* Operating points below: tt (1.20 V, 27 C) / ss_cold (1.08 V, 0 C), IN = OUT = 0.60 V, read in benches/buffer.sp.
.subckt snesense_buffer_amp VDD VSS INP INN OUT IBUF EN

* ---- power-down: enb = not EN; every gate below has a defined level with EN = 0 (idd_off 0.44 uA at ff_hot)
XINV enb EN VDD VSS sg13g2_inv_1
* input isolation switch: with EN = 0 the channel output sees its junctions only (cin_off 13 fF <= 250 fF, F2).
* L = 0.5 um for the lower Vth (reverse short-channel): on-resistance <= 1.6 kOhm over 0.45..0.75 V at ss_cold,
* 4.1 kOhm at L = 0.13 um (hand sweep of the pair, ss_cold); no DC current flows through it.
XMTN INP EN gin VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMTP INP enb gin VDD sg13_lv_pmos w=16u l=0.5u ng=4
* EN = 0: input gate to VSS, first-stage output to VDD (M6 off); minimum size, leakage only
XMPD gin enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPU stg1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- local bias: IBUF is shared by both buffers and high-impedance (1/gm of 5 uA); M7's and the tail's drains swing
* with the signal and kick their gate line through Cgd. A local 10 uA diode (nbias) recovers twice as fast and alone:
* the 0.1 mV settling at ss_hot, vin 0.45 V, went from 103 ns (5 uA diode) to 92 ns (10 uA); 84 ns with an ideal bias.
* IBUF mirror, same W/L as the bias block's diode: 5.4 / 5.1 uA, Vds 0.68 / 0.51 V (pbias)
XMBN pbias IBUF VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* PMOS diode and 1:2 mirror, gm/ID 10 (strong enough to mirror at Vsd 0.52..0.79 V): 5.4 -> 11.0 uA tt, 5.1 -> 10.2 uA ss_cold
XMBP pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMBQ nbias pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2
* local NMOS diode, two 2u/2u units (IBUF's density, gm/ID 10): nbias 0.406 / 0.448 V, 1/gm = 9 kOhm
XMBD nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* ---- first stage
* tail: 8 units of nbias = 42.6 / 38.3 uA; Vds 0.31 / 0.26 V against Vdsat 0.19 / 0.17 V (0.11 V at IN = 0.45 V,
* ss_cold: the tail enters triode and loses 5% current; gm1 and settling stay within budget there)
XMT tail nbias VSS VSS sg13_lv_nmos w=16u l=2u ng=8
* input pair (M1 inverting, at OUT; M2 non-inverting, behind the switch): NMOS because IN reaches 0.75 V at 1.08 V,
* where a PMOS pair has no headroom (Vsg 0.50 V at gm/ID 15, ss_cold). L = 2 um: Vth 0.22 V (tt) against 0.28 V at
* L = 0.5 um, so Vgs ~0.30 V leaves the tail its Vds at IN = 0.45 V. gm/ID 19.2 / 21.4, gm1 = 410 uS at 21.3 uA.
* W*L = 100 um2: 3.9 mV um / 10 um = 0.39 mV a device, 0.55 mV for the pair (offset sigma budget 1.0 mV)
XM1 mirp INN tail VSS sg13_lv_nmos w=50u l=2u ng=10
XM2 stg1 gin tail VSS sg13_lv_nmos w=50u l=2u ng=10
* PMOS mirror load: L = 1 um keeps its pole (gmp / 2 Cgg ~ 80 MHz) clear of the 15 MHz unity-gain frequency (L = 2 um
* put it at 17 MHz: PM 43 deg, first cut); W = 56 um: W*L = 56 um2, 0.42 mV x gmp/gm1 0.85 = 0.35 mV at the input;
* and Vsg 0.42 / 0.48 V matches M6's, so the systematic offset stays within +-0.4 mV at every corner.
XM3 mirp mirp VDD VDD sg13_lv_pmos w=56u l=1u ng=14
XM4 stg1 mirp VDD VDD sg13_lv_pmos w=56u l=1u ng=14

* ---- second stage
* common-source PMOS: gm2 = 2.03 mS at 116 uA (gm/ID 17.5 tt, 18.9 ss_cold); L = 0.5 um keeps its gate (0.55 pF) small
* next to Cc, so p2 ~ gm2 / (CL (1 + C1/Cc)) ~ 25 MHz
XM6 OUT stg1 VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20
* sink: 20 units of nbias = 116 / 107 uA; 11.6 V/us into 10 pF on a falling output
XM7 OUT nbias VSS VSS sg13_lv_nmos w=40u l=2u ng=20
* Miller: Cc = 3.76 pF (cap_cmim 50 x 50 um) sets the unity-gain frequency gm1/(2 pi Cc) ~ 15 MHz tt, 10.1 MHz at ss_hot.
* Rz = rppd 1 x 7 um, 1.89 kOhm tt (1.70 bcs, 2.07 wcs) = 3.8/gm2: its left-half-plane zero 1/(Cc (Rz - 1/gm2)) ~ 30 MHz
* sits on p2 (Rz ~ (1 + (CL + C1)/Cc)/gm2). At Rz = 1.2/gm2 (rppd 1 x 2 um) the phase margin was 51 deg at ff_hot.
XRZ stg1 ccz VSS rppd w=1u l=7u
XCC ccz OUT cap_cmim w=50u l=50u
.ends snesense_buffer_amp

.subckt snesense_buffer VDD VSS IN OUT IBUF EN
* unity gain: OUT fed back to the inverting input
Xamp VDD VSS IN OUT OUT IBUF EN snesense_buffer_amp
.ends snesense_buffer
