* snesense_ota
.subckt snesense_ota VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN

* tail
* 200 uA at 1 uA/um, L 1.5 um like every VBP device; Vsd,sat ~0.19 V (tt)
XMT tail VBP VDD VDD sg13_lv_pmos w=200u l=1.5u ng=20

* input pair
* 100 uA each at gm/ID ~20, gm1 2.03 mS (tt, a sizing deck not kept); W*L 48 um2 for offset
* bulk on the tail, in its own n-well: less Vsg, so the tail stays out of triode at 1.08 V
XM1 foldn INP tail tail sg13_lv_pmos w=160u l=0.3u ng=16
XM2 foldp INN tail tail sg13_lv_pmos w=160u l=0.3u ng=16

* folding sinks
* 140 uA a side in two halves, one on VBN (7:1 from the bias's 4u/2u unit), one on CMFB,
* so the cmfb device steers half the sink current; W*L 112 um2 a side, gm/ID ~10.5;
* 4 um fingers as the bias unit's, so the 7:1 holds
XMSFN foldn VBN VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSCN foldn CMFB VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSFP foldp VBN VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSCP foldp CMFB VSS VSS sg13_lv_nmos w=28u l=2u ng=7

* regulated nmos cascodes
* 40 uA at gm/ID ~14.5; Vds,sat ~0.15 V, so the output's low limit is ~0.46 V (tt)
XMCN OUTN gcn foldn VSS sg13_lv_nmos w=20u l=1u ng=4
XMCP OUTP gcp foldp VSS sg13_lv_nmos w=20u l=1u ng=4
* regulators: 5 uA; the folding node sits at their Vgs, ~0.31 V (tt)
* a plain cascode gives A0 ~57 dB by hand (tt): the lv nmos has gm*ro of only 20..35 (gmid tables)
XMAN gcn foldn VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMAP gcp foldp VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMLN gcn VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1
XMLP gcp VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1

* pmos loads
* 40 uA at 1 uA/um; W*L 60 um2 for offset
XMPN srcn VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4
XMPP srcp VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4
* 0.67 uA/um: at 20 um they sat in triode at ss_hot and A0 fell to 62.3 dB (ota bench)
XMQN OUTN VBPC srcn VDD sg13_lv_pmos w=60u l=0.5u ng=12
XMQP OUTP VBPC srcp VDD sg13_lv_pmos w=60u l=0.5u ng=12
.ends snesense_ota
