* snesense_buffer
* the inverting input stays a port of the amplifier, so that the buffer bench can open the loop
.subckt snesense_buffer_amp VDD VSS INP INN OUT IBUF EN

* power-down
XINV enb EN VDD VSS sg13g2_inv_1
* input switch: <= 1.6 kOhm over 0.45..0.75 V at ss_cold; L = 0.5 um for its lower Vth (4.1 kOhm
* at 0.13 um); cin_off 13 fF (buffer, tt)
XMTN INP EN gin VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMTP INP enb gin VDD sg13_lv_pmos w=16u l=0.5u ng=4
* with EN = 0 the pair's gate goes to VSS and M6's gate to VDD; leakage size
XMPD gin enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPU stg1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* local bias
* own nbias from a local diode, so neither buffer kicks the shared IBUF gate line
* copy of the IBUF diode at its 2u/8u: Vgs 0.51..0.56 V sits near pbias (0.52..0.84 V), so the
* copy is 0.99 x IBUF at ss_cold and 1.03 at ff_cold (1.12 at 2u/2u); 16 um2 for matching
XMBN pbias IBUF VSS VSS sg13_lv_nmos w=2u l=8u ng=1
* 1:2 PMOS mirror, 16 um2 a unit: nbias 10.4 uA tt, 9.3 ss_cold, 11.4 ff_cold
XMBP pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMBQ nbias pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* two 2u/2u units; 1/gm 9.5 kOhm, nbias 0.40 V tt
XMBD nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* first stage
* tail: 8 units, 40.3 uA tt, 35.0 ss_cold, 45.1 ff_cold; at IN = 0.45 V, ss_cold, its Vds is 0.14 V
* against Vdsat 0.17 V and it loses 8%, within the settling budget there (86 ns)
XMT tail nbias VSS VSS sg13_lv_nmos w=16u l=2u ng=8
* NMOS pair, as IN reaches 0.75 V at 1.08 V; L = 2 um for Vth 0.22 V (tt), leaving the tail its
* Vds; gm/ID 19.5, gm1 394 uS at 20.2 uA (tt); W*L 100 um2 for offset
XM1 mirp INN tail VSS sg13_lv_nmos w=50u l=2u ng=10
XM2 stg1 gin tail VSS sg13_lv_nmos w=50u l=2u ng=10
* mirror: W*L 45 um2, offset sigma 0.57 mV with the pair (buffer, 30 samples at tt); L = 0.7 um puts
* its pole near 100 MHz (gm3 388 uS, 0.6 pF); 56u/0.5u read 15% more offset, 56u/1u 3 deg less
* margin at ff_hot
XM3 mirp mirp VDD VDD sg13_lv_pmos w=64u l=0.7u ng=16
XM4 stg1 mirp VDD VDD sg13_lv_pmos w=64u l=0.7u ng=16

* second stage
* gm2 2.30 mS at 110 uA (tt), 1.79 mS at ss_hot; L = 0.25 um keeps its gate at 0.35 pF; W sets
* its Vsg to the mirror's, vos -0.44..+0.34 mV over the corners
XM6 OUT stg1 VDD VDD sg13_lv_pmos w=200u l=0.25u ng=20
* sink: 20 units, 110 uA tt, 98 ss_cold (9.8 V/us falling into 10 pF), 122 ff_cold
XM7 OUT nbias VSS VSS sg13_lv_nmos w=40u l=2u ng=20

* miller compensation
* Cc 56 x 56 um (4.7 pF): ugf 11.6 MHz tt, 7.9 ss_hot, 15.2 ff_cold; pm 63.2 deg at ff_hot,
* settling 105 ns at ss_hot, IN 0.45 V (buffer)
XCC ccz OUT cap_cmim w=56u l=56u
* Rz 488 Ohm tt (rppd 1 x 1.9 um): rz_gm2 0.91 (ff_hot) to 1.22 (ss_cold) over 0.45..0.75 V, and
* 0.78 to 1.46 at the crossings, where 2.2 um reached 1.69 at ff_cold_wcs (buffer)
XRZ stg1 ccz VSS rppd w=1u l=1.9u
.ends snesense_buffer_amp

.subckt snesense_buffer VDD VSS IN OUT IBUF EN
Xamp VDD VSS IN OUT OUT IBUF EN snesense_buffer_amp
.ends snesense_buffer
