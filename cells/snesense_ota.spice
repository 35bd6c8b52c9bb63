* snesense_ota: fully differential folded-cascode OTA, PMOS input pair, NMOS folding sinks with
* regulated (gain-boosted) NMOS cascodes, PMOS cascode loads; self-compensated by its load.
* Ports: VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN
*   OUTP - OUTN = A (INP - INN); CMFB drives half of each folding sink (the CM loop).
* Budgets (architecture, row ota): <= 380 uA; gm1 >= 1.6 mS; A0 >= 64 dB over 0.45..0.75 V.
* Currents at tt (design currents; the operating point of a sizing deck, bias + OTA with an ideal
* CM loop, not kept, read 106 uA in each pair device and 42 uA in each branch): tail 200 uA, 100 uA a side in the
* pair, 40 uA a side in the cascode branch, 140 uA a side in the sinks, 5 uA a side in the
* cascode regulators: 290 uA in all.
* Why regulated cascodes: the kit's lv NMOS gives gm*ro of only 20..35 at L = 0.5..4 um
* (sizing/gmid.py tables, tt and ss_cold), so a plain NMOS cascode over sinks that carry pair
* plus branch current gives A0 ~ 57 dB at tt (doc/failures.md); a one-transistor regulator
* per side lifts the lower output resistance by its own gain (~15).
.subckt snesense_ota VDD VSS INP INN OUTP OUTN CMFB VBP VBPC VBN
* --- input stage
* tail: 200 uA at 1 uA/um (L = 1.5 um, the same density and L as every VBP device, so one VBP
* line serves the tail, the branch sources and the regulator loads); Vsd,sat ~0.19 V at tt
XMT tail VBP VDD VDD sg13_lv_pmos w=200u l=1.5u ng=20
* input pair: 100 uA each at gm/ID ~20 (0.6 uA/um at L = 0.3 um, tt; gm1 2.03 mS in the sizing deck)
* (>= 1.6 mS worst-corner target); W*L = 48 um2 >= 40 um2 for offset (F3); bulk on the tail
* (own n-well) to cut Vsg, keeping the tail out of triode at low VDD (F8)
XM1 foldn INP tail tail sg13_lv_pmos w=160u l=0.3u ng=16
XM2 foldp INN tail tail sg13_lv_pmos w=160u l=0.3u ng=16
* --- folding sinks: 140 uA a side = 100 (pair) + 40 (branch), split in half:
* fixed half on VBN (mirrored 7:1 from the 10 uA IREF diode, W = 4 um, L = 2 um in the bias) and
* CMFB half, so the CMFB device steers half of the sink current (F5).
* W*L = 2 x 56 um2 = 112 um2 >= 100 um2 a side, gm/ID ~10.5, gm_sink/gm1 ~0.7 <= 0.8 (F3);
* 4 um fingers, the finger of the bias's NMOS unit, so the 7:1 ratio holds
XMSFN foldn VBN VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSCN foldn CMFB VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSFP foldp VBN VSS VSS sg13_lv_nmos w=28u l=2u ng=7
XMSCP foldp CMFB VSS VSS sg13_lv_nmos w=28u l=2u ng=7
* --- regulated NMOS cascodes
* cascode: 40 uA at gm/ID ~14.5 (2 uA/um, L = 1 um), Vds,sat ~0.15 V: output low limit
* ~ Vfold + 0.15 V ~ 0.46 V at tt
XMCN OUTN gcn foldn VSS sg13_lv_nmos w=20u l=1u ng=4
XMCP OUTP gcp foldp VSS sg13_lv_nmos w=20u l=1u ng=4
* regulator: common-source NMOS sensing the folding node, 5 uA at 1.25 uA/um, L = 1 um:
* sets Vfold = its Vgs ~0.31 V at tt (the sinks' Vds) and multiplies the cascode's gain
XMAN gcn foldn VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMAP gcp foldp VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* regulator load: 5 uA from VBP (1 uA/um, L = 1.5 um)
XMLN gcn VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1
XMLP gcp VBP VDD VDD sg13_lv_pmos w=5u l=1.5u ng=1
* --- PMOS loads
* branch sources: 40 uA at 1 uA/um on VBP; W*L = 60 um2 for offset (F3)
XMPN srcn VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4
XMPP srcp VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4
* PMOS cascodes: 40 uA at 0.67 uA/um, L = 0.5 um. At 2 uA/um (20 um) they sat in triode at ss_hot
* (Vsd 0.18 V against vdss 0.21 V) and A0 over +-200 mV fell to 62.3 dB (ota bench)
XMQN OUTN VBPC srcn VDD sg13_lv_pmos w=60u l=0.5u ng=12
XMQP OUTP VBPC srcp VDD sg13_lv_pmos w=60u l=0.5u ng=12
.ends snesense_ota
