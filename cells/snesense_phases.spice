* snesense_phases: non-overlapping two-phase clock generator and switch drivers, kit standard cells only.
* Ports: VDD VSS CLK TM_OFS_IN TM_INJ_IN BUF_EN_IN PH1 PH1B PH1E PH1EB PH2 PH2B S1NN S1NNB S1NT S1NTB INJ INJB BUF_EN
* Sized for S3 off >= 1 ns before S1 (F6) and dead time >= 2 ns at ff: benches/phases.sp (signoff sim, 5 corners,
* vincm 0.6 and 1.0, the channel's own switches as loads) reads lead 2.17 ns and dead time 2.40 ns at ff_cold (the
* fastest), 5.43 ns at most at ss_hot.
*
* Delay table the chains were counted from (ngspice, each cell into one inv_1 or its load, 50% points, ns):
*   cell              tt 1.20V 27C   ss 1.08V 0C   ss 1.08V 100C   ff 1.32V 0C   ff 1.32V 100C
*   dlygate4sd3_1     0.43           0.61          0.66            0.31          0.36
*   inv_8 -> 250 fF   0.20 (edge 0.24) 0.32 (0.35) 0.31 (0.37)     0.13 (0.17)   0.13 (0.19)
*   dfrbpq_1 clk->Q   0.22           0.36          0.35            0.15          0.15
* In a chain (dlygate into dlygate) a stage reads 0.36 ns tt and 0.31 ns ff_hot: the dead time of the 7- and
* 9-stage chains (2.76 -> 3.48 ns tt, 2.37 -> 2.99 ns ff_hot).
*
* phi1 = CLK high (sampling), phi2 = CLK low (amplifying). Each phase starts only after the other
* phase's last-falling output (PH1 or PH2, taken at the pin, so its driver's edge is inside the dead time)
* has run through a 9-stage dlygate4sd3 chain. PH1, PH1B and S1NN/S1NT rise 0.2 to 0.4 ns after PH1E
* (two gates more) and fall an 8-stage chain after it. The mode bits are retimed by flops on phi1's rise,
* delayed by the same 9-stage chain.
* Figures at tt (benches/phases.sp, real switch loads): lead 3.0 ns (3.1 ns at 50%), dead time 3.33 to 3.49 ns,
* retimed bits 3.3 ns after phi1 rises and 243 ns before PH1E falls. With capacitor stand-ins for the gates (first
* cut) the block drew 6.1 uA from VDD at tt, 8.2 uA at ff_hot.

.subckt snesense_phases VDD VSS CLK TM_OFS_IN TM_INJ_IN BUF_EN_IN PH1 PH1B PH1E PH1EB PH2 PH2B
+ S1NN S1NNB S1NT S1NTB INJ INJB BUF_EN

* ---- ties: flop resets held inactive; a logic 0 for the PH1 gate that mirrors the S1Nx gates
Xtiehi rstn_hi VDD VSS sg13g2_tiehi
Xtielo lo VDD VSS sg13g2_tielo

* ---- clock input: two small inverters, ~3 fF on the bench's 100 Ohm source
* clkb = not CLK, clkt = CLK; 0.1 ns a stage at tt
Xclk1 clkb CLK VDD VSS sg13g2_inv_2
Xclk2 clkt clkb VDD VSS sg13g2_inv_2

* ---- phi1 start: p1s = CLK and not ph2dly (phi2's last output fallen and delayed)
* nor2_2: drives two inv_2, one dlygate and one nor2 input (~12 fF), 0.1 ns at tt
Xp1s p1s clkb ph2dly VDD VSS sg13g2_nor2_2

* ---- early phi1 for S3: PH1E/PH1EB follow p1s, PH1E two stages after it
* inv_4 into 60 fF: 10-90% ~0.15 ns at tt, sharp so S3's turn-off instant is set by the edge, not the load (F6)
Xp1e1 p1e_b p1s VDD VSS sg13g2_inv_2
Xp1e2 PH1E p1e_b VDD VSS sg13g2_inv_4
* inv_2 into 30 fF
Xp1eb PH1EB p1s VDD VSS sg13g2_inv_2

* ---- lead of S3 over S1 (F6): p1s delayed by 8 x dlygate4sd3; with the gates after it the lead at 50% is
* 3.1 ns tt, 2.24 ns ff_cold, 4.83 ns ss_hot; at the switch thresholds 3.0 / 2.17 / 4.67 ns (either vincm).
* PH1 rises with p1s and falls with the delayed copy
Xl1 p1d1 p1s VDD VSS sg13g2_dlygate4sd3_1
Xl2 p1d2 p1d1 VDD VSS sg13g2_dlygate4sd3_1
Xl3 p1d3 p1d2 VDD VSS sg13g2_dlygate4sd3_1
Xl4 p1d4 p1d3 VDD VSS sg13g2_dlygate4sd3_1
Xl5 p1d5 p1d4 VDD VSS sg13g2_dlygate4sd3_1
Xl6 p1d6 p1d5 VDD VSS sg13g2_dlygate4sd3_1
Xl7 p1d7 p1d6 VDD VSS sg13g2_dlygate4sd3_1
Xl8 p1sdly p1d7 VDD VSS sg13g2_dlygate4sd3_1
* p1l_b = not (p1s or p1sdly): late phi1, active low; nor2_2 drives three nor2 inputs (~8 fF)
Xp1l p1l_b p1s p1sdly VDD VSS sg13g2_nor2_2

* ---- PH1/PH1B (S1p, S4, S5, CMFB phi1 switches, 250 fF each): the same nor2 stage as S1NN/S1NT so the
* three S1 drives share one timing; inv_8 into 250 fF: 0.24 ns edge at tt, 0.37 ns at ss_hot (delay table; bench edge_ns agrees)
Xph1g ph1_t p1l_b lo VDD VSS sg13g2_nor2_2
Xph1b PH1B ph1_t VDD VSS sg13g2_inv_8
Xph1p ph1_b ph1_t VDD VSS sg13g2_inv_2
Xph1 PH1 ph1_b VDD VSS sg13g2_inv_8

* ---- S1n drives, normal mode (S1NN = phi1 and not tm_ofs) and test mode (S1NT = phi1 and tm_ofs), 40 fF each
* nor2_1 into inv_2 + inv_1 (~6 fF); inv_2 into 40 fF: ~0.2 ns edge at tt
* tm_ofs complement for the test-mode gate; inv_1, one nor2 input
Xtob tmofs_b tmofs VDD VSS sg13g2_inv_1
Xs1nng s1nn_t p1l_b tmofs VDD VSS sg13g2_nor2_1
Xs1nnb S1NNB s1nn_t VDD VSS sg13g2_inv_2
Xs1nnp s1nn_b s1nn_t VDD VSS sg13g2_inv_1
Xs1nn S1NN s1nn_b VDD VSS sg13g2_inv_2
Xs1ntg s1nt_t p1l_b tmofs_b VDD VSS sg13g2_nor2_1
Xs1ntb S1NTB s1nt_t VDD VSS sg13g2_inv_2
Xs1ntp s1nt_b s1nt_t VDD VSS sg13g2_inv_1
Xs1nt S1NT s1nt_b VDD VSS sg13g2_inv_2

* ---- dead time phi1 -> phi2: PH1 (the last phi1 output to fall) through 9 x dlygate4sd3; with the
* gates and edges after it 2.40 ns ff_cold (>= 2 ns; 7 stages read 2.37 ns at ff_hot), 3.33 ns tt, 5.43 ns ss_hot (<= 10 ns)
Xd11 ph1d1 PH1 VDD VSS sg13g2_dlygate4sd3_1
Xd12 ph1d2 ph1d1 VDD VSS sg13g2_dlygate4sd3_1
Xd13 ph1d3 ph1d2 VDD VSS sg13g2_dlygate4sd3_1
Xd14 ph1d4 ph1d3 VDD VSS sg13g2_dlygate4sd3_1
Xd15 ph1d5 ph1d4 VDD VSS sg13g2_dlygate4sd3_1
Xd16 ph1d6 ph1d5 VDD VSS sg13g2_dlygate4sd3_1
Xd17 ph1d7 ph1d6 VDD VSS sg13g2_dlygate4sd3_1
Xd18 ph1d8 ph1d7 VDD VSS sg13g2_dlygate4sd3_1
Xd19 ph1dly ph1d8 VDD VSS sg13g2_dlygate4sd3_1

* ---- phi2 start: p2s = not CLK and not ph1dly
Xp2s p2s clkt ph1dly VDD VSS sg13g2_nor2_2
* PH2/PH2B (300 fF each): inv_8; slowest PH1/PH2 edge 0.24 ns tt, 0.37 ns ss_hot (bench edge_ns), <= 1 ns
Xph2b PH2B p2s VDD VSS sg13g2_inv_8
Xph2p ph2_b p2s VDD VSS sg13g2_inv_2
Xph2 PH2 ph2_b VDD VSS sg13g2_inv_8

* ---- INJ = phi2 and tm_inj (30 fF each): nand2_1 then inv_2 (INJ two stages after p2s, as PH2)
Xinjg inj_b p2s tminj VDD VSS sg13g2_nand2_1
Xinj INJ inj_b VDD VSS sg13g2_inv_2
Xinjp inj_t inj_b VDD VSS sg13g2_inv_1
Xinjb INJB inj_t VDD VSS sg13g2_inv_2

* ---- dead time phi2 -> phi1: PH2 through 9 x dlygate4sd3, as the phi1 -> phi2 chain
Xd21 ph2d1 PH2 VDD VSS sg13g2_dlygate4sd3_1
Xd22 ph2d2 ph2d1 VDD VSS sg13g2_dlygate4sd3_1
Xd23 ph2d3 ph2d2 VDD VSS sg13g2_dlygate4sd3_1
Xd24 ph2d4 ph2d3 VDD VSS sg13g2_dlygate4sd3_1
Xd25 ph2d5 ph2d4 VDD VSS sg13g2_dlygate4sd3_1
Xd26 ph2d6 ph2d5 VDD VSS sg13g2_dlygate4sd3_1
Xd27 ph2d7 ph2d6 VDD VSS sg13g2_dlygate4sd3_1
Xd28 ph2d8 ph2d7 VDD VSS sg13g2_dlygate4sd3_1
Xd29 ph2dly ph2d8 VDD VSS sg13g2_dlygate4sd3_1

* ---- mode retiming (F7): flops clocked by ph1dly, i.e. PH1's rise plus the 9-stage chain, so the bits change
* >= 2 ns after phi1 rises (2.48 ns ff_cold, 3.38 ns tt, 5.19 ns ss_hot) and >= 239 ns before PH1E falls (ss_cold).
* One flop a bit: ph1dly rises 5.2 ns (ff_cold) to 11.7 ns (ss_hot) after CLK rises, so a sequencer bit that
* changes within 0.5 ns of a CLK edge (F7) is >= 4.7 ns clear of the flop's sampling instant
Xrofs tmofs ph1dly TM_OFS_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
Xrinj tminj ph1dly TM_INJ_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
Xrbuf bufen_q ph1dly BUF_EN_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
* buf_2 into 20 fF (BUF_EN is a logic level for the output buffers)
Xbufen BUF_EN bufen_q VDD VSS sg13g2_buf_2

.ends snesense_phases
