* snesense_phases
.subckt snesense_phases VDD VSS CLK TM_OFS_IN TM_INJ_IN BUF_EN_IN PH1 PH1B PH1E PH1EB PH2 PH2B
+ S1NN S1NNB S1NT S1NTB INJ INJB BUF_EN

* ties
Xtiehi rstn_hi VDD VSS sg13g2_tiehi
Xtielo lo VDD VSS sg13g2_tielo

* clock input, ~3 fF
Xclk1 clkb CLK VDD VSS sg13g2_inv_2
Xclk2 clkt clkb VDD VSS sg13g2_inv_2

* phi1 start: CLK high and phi2's last output fallen and delayed
Xp1s p1s clkb ph2dly VDD VSS sg13g2_nor2_2

* early phi1 for S3
* inv_4 into 60 fF, 0.15 ns edge (tt, delay table): S3's turn-off instant is set by the edge,
* not the load
Xp1e1 p1e_b p1s VDD VSS sg13g2_inv_2
Xp1e2 PH1E p1e_b VDD VSS sg13g2_inv_4
Xp1eb PH1EB p1s VDD VSS sg13g2_inv_2

* lead of S3 over S1: 8 stages, 3.0 ns tt, 2.17 ns ff_cold at the switch thresholds (phases)
Xl1 p1d1 p1s VDD VSS sg13g2_dlygate4sd3_1
Xl2 p1d2 p1d1 VDD VSS sg13g2_dlygate4sd3_1
Xl3 p1d3 p1d2 VDD VSS sg13g2_dlygate4sd3_1
Xl4 p1d4 p1d3 VDD VSS sg13g2_dlygate4sd3_1
Xl5 p1d5 p1d4 VDD VSS sg13g2_dlygate4sd3_1
Xl6 p1d6 p1d5 VDD VSS sg13g2_dlygate4sd3_1
Xl7 p1d7 p1d6 VDD VSS sg13g2_dlygate4sd3_1
Xl8 p1sdly p1d7 VDD VSS sg13g2_dlygate4sd3_1
* late phi1, active low
Xp1l p1l_b p1s p1sdly VDD VSS sg13g2_nor2_2

* PH1, PH1B, 250 fF each
* the same nor2 stage as S1NN and S1NT, so the three S1 drives share one timing
Xph1g ph1_t p1l_b lo VDD VSS sg13g2_nor2_2
Xph1b PH1B ph1_t VDD VSS sg13g2_inv_8
Xph1p ph1_b ph1_t VDD VSS sg13g2_inv_2
Xph1 PH1 ph1_b VDD VSS sg13g2_inv_8

* S1n drives, normal and test mode, 40 fF each
Xtob tmofs_b tmofs VDD VSS sg13g2_inv_1
Xs1nng s1nn_t p1l_b tmofs VDD VSS sg13g2_nor2_1
Xs1nnb S1NNB s1nn_t VDD VSS sg13g2_inv_2
Xs1nnp s1nn_b s1nn_t VDD VSS sg13g2_inv_1
Xs1nn S1NN s1nn_b VDD VSS sg13g2_inv_2
Xs1ntg s1nt_t p1l_b tmofs_b VDD VSS sg13g2_nor2_1
Xs1ntb S1NTB s1nt_t VDD VSS sg13g2_inv_2
Xs1ntp s1nt_b s1nt_t VDD VSS sg13g2_inv_1
Xs1nt S1NT s1nt_b VDD VSS sg13g2_inv_2

* dead time phi1 to phi2: 9 stages after PH1 falls
* 2.40 ns ff_cold, 3.33 ns tt, 5.43 ns ss_hot (phases); 7 stages read 2.37 ns at ff_hot
Xd11 ph1d1 PH1 VDD VSS sg13g2_dlygate4sd3_1
Xd12 ph1d2 ph1d1 VDD VSS sg13g2_dlygate4sd3_1
Xd13 ph1d3 ph1d2 VDD VSS sg13g2_dlygate4sd3_1
Xd14 ph1d4 ph1d3 VDD VSS sg13g2_dlygate4sd3_1
Xd15 ph1d5 ph1d4 VDD VSS sg13g2_dlygate4sd3_1
Xd16 ph1d6 ph1d5 VDD VSS sg13g2_dlygate4sd3_1
Xd17 ph1d7 ph1d6 VDD VSS sg13g2_dlygate4sd3_1
Xd18 ph1d8 ph1d7 VDD VSS sg13g2_dlygate4sd3_1
Xd19 ph1dly ph1d8 VDD VSS sg13g2_dlygate4sd3_1

* phi2 start
Xp2s p2s clkt ph1dly VDD VSS sg13g2_nor2_2
* PH2, PH2B, 300 fF each; PH1 and PH2 edges 0.24 ns tt, 0.37 ns ss_hot (phases, edge_ns)
Xph2b PH2B p2s VDD VSS sg13g2_inv_8
Xph2p ph2_b p2s VDD VSS sg13g2_inv_2
Xph2 PH2 ph2_b VDD VSS sg13g2_inv_8

* INJ: phi2 and tm_inj, two stages after p2s as PH2
Xinjg inj_b p2s tminj VDD VSS sg13g2_nand2_1
Xinj INJ inj_b VDD VSS sg13g2_inv_2
Xinjp inj_t inj_b VDD VSS sg13g2_inv_1
Xinjb INJB inj_t VDD VSS sg13g2_inv_2

* dead time phi2 to phi1
Xd21 ph2d1 PH2 VDD VSS sg13g2_dlygate4sd3_1
Xd22 ph2d2 ph2d1 VDD VSS sg13g2_dlygate4sd3_1
Xd23 ph2d3 ph2d2 VDD VSS sg13g2_dlygate4sd3_1
Xd24 ph2d4 ph2d3 VDD VSS sg13g2_dlygate4sd3_1
Xd25 ph2d5 ph2d4 VDD VSS sg13g2_dlygate4sd3_1
Xd26 ph2d6 ph2d5 VDD VSS sg13g2_dlygate4sd3_1
Xd27 ph2d7 ph2d6 VDD VSS sg13g2_dlygate4sd3_1
Xd28 ph2d8 ph2d7 VDD VSS sg13g2_dlygate4sd3_1
Xd29 ph2dly ph2d8 VDD VSS sg13g2_dlygate4sd3_1

* mode retiming on phi1's rise, 9 stages late
* the bits change >= 2.45 ns after phi1 rises (ff_cold) and >= 239 ns before PH1E falls (ss_hot,
* phases);
* the flops sample 5.2 ns (ff_cold) to 11.7 ns (ss_hot) after CLK rises (phases), clear of a sequencer
* bit that changes within 0.5 ns of the edge
Xrofs tmofs ph1dly TM_OFS_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
Xrinj tminj ph1dly TM_INJ_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
Xrbuf bufen_q ph1dly BUF_EN_IN rstn_hi VDD VSS sg13g2_dfrbpq_1
Xbufen BUF_EN bufen_q VDD VSS sg13g2_buf_2

.ends snesense_phases
