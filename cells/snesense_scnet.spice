* snesense_scnet
.include snesense_s1.spice
.subckt snesense_scnet VDD VSS INP INN OUTP OUTN XP XN VCMI VCMREF PH1 PH1B PH1E PH2 PH2B
+ S1NN S1NNB S1NT S1NTB INJ INJB BP BN CFP CFN
* Cs, 16 units of 250 fF a side
* the same unit as Cf, so Cs/Cf stays 8 with the MIM's edge term; one instance a unit, so each
* draws its own mismatch; the lower plate on the driven bottom-plate node
XCSP1 xp bp cap_cmim w=12.86u l=12.86u
XCSP2 xp bp cap_cmim w=12.86u l=12.86u
XCSP3 xp bp cap_cmim w=12.86u l=12.86u
XCSP4 xp bp cap_cmim w=12.86u l=12.86u
XCSP5 xp bp cap_cmim w=12.86u l=12.86u
XCSP6 xp bp cap_cmim w=12.86u l=12.86u
XCSP7 xp bp cap_cmim w=12.86u l=12.86u
XCSP8 xp bp cap_cmim w=12.86u l=12.86u
XCSP9 xp bp cap_cmim w=12.86u l=12.86u
XCSP10 xp bp cap_cmim w=12.86u l=12.86u
XCSP11 xp bp cap_cmim w=12.86u l=12.86u
XCSP12 xp bp cap_cmim w=12.86u l=12.86u
XCSP13 xp bp cap_cmim w=12.86u l=12.86u
XCSP14 xp bp cap_cmim w=12.86u l=12.86u
XCSP15 xp bp cap_cmim w=12.86u l=12.86u
XCSP16 xp bp cap_cmim w=12.86u l=12.86u
XCSN1 xn bn cap_cmim w=12.86u l=12.86u
XCSN2 xn bn cap_cmim w=12.86u l=12.86u
XCSN3 xn bn cap_cmim w=12.86u l=12.86u
XCSN4 xn bn cap_cmim w=12.86u l=12.86u
XCSN5 xn bn cap_cmim w=12.86u l=12.86u
XCSN6 xn bn cap_cmim w=12.86u l=12.86u
XCSN7 xn bn cap_cmim w=12.86u l=12.86u
XCSN8 xn bn cap_cmim w=12.86u l=12.86u
XCSN9 xn bn cap_cmim w=12.86u l=12.86u
XCSN10 xn bn cap_cmim w=12.86u l=12.86u
XCSN11 xn bn cap_cmim w=12.86u l=12.86u
XCSN12 xn bn cap_cmim w=12.86u l=12.86u
XCSN13 xn bn cap_cmim w=12.86u l=12.86u
XCSN14 xn bn cap_cmim w=12.86u l=12.86u
XCSN15 xn bn cap_cmim w=12.86u l=12.86u
XCSN16 xn bn cap_cmim w=12.86u l=12.86u
* Cf, 2 units a side
XCFP1 xp cfp cap_cmim w=12.86u l=12.86u
XCFP2 xp cfp cap_cmim w=12.86u l=12.86u
XCFN1 xn cfn cap_cmim w=12.86u l=12.86u
XCFN2 xn cfn cap_cmim w=12.86u l=12.86u
* Cinj, 62.5 fF a side: 0.6 V steps give 150 mV differential at the output
XCIP xp injp cap_cmim w=6.40u l=6.40u
XCIN xn injn cap_cmim w=6.40u l=6.40u
* S1, bottom-plate sampling, bootstrapped
XS1P VDD VSS INP bp PH1 PH1B snesense_s1
* S1n, normal mode
XS1NN VDD VSS INN bn S1NN S1NNB snesense_s1
* S1n, test mode: INP onto Cs_n
XS1NT VDD VSS INP bn S1NT S1NTB snesense_s1
* S2, bottom plates shorted in phi2
* 1.29 kOhm at ss_cold, vincm 0.6 V (switches bench); half this width read 2.58 kOhm
XS2N bp PH2 bn VSS sg13_lv_nmos w=16u l=0.13u ng=4
XS2P bp PH2B bn VDD sg13_lv_pmos w=32u l=0.13u ng=8
* S3, top plates to VCMI on the early phase
* nmos only: VCMI is 0.25..0.66 V, so Vgs >= 0.66 V; small, as its charge lands on X
XS3P xp PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS3N xn PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
* S4, Cf's output plates to VCMREF in phi1
XS4PN cfp PH1 VCMREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS4PP cfp PH1B VCMREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS4NN cfn PH1 VCMREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS4NP cfn PH1B VCMREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
* S5, outputs shorted in phi1
XS5N OUTP PH1 OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS5P OUTP PH1B OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1
* S6, Cf to the outputs in phi2
* Ron*Cf 1.55 ns at ss_cold, worst over 0.45..0.75 V (switches bench); a third of this width
* read 4.65 ns
XS6PN cfp PH2 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=3
XS6PP cfp PH2B OUTP VDD sg13_lv_pmos w=24u l=0.13u ng=6
XS6NN cfn PH2 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=3
XS6NP cfn PH2B OUTN VDD sg13_lv_pmos w=24u l=0.13u ng=6
* Cinj drives: injp VCMREF to VSS on INJ, injn the opposite
XIJPHN injp INJB VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIJPHP injp INJ VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIJPL injp INJ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIJNHN injn INJ VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIJNHP injn INJB VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIJNL injn INJB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* estimated wire loads; 20 fF on the bottom plates, which run along 16 units
XWXP xp VSS cparasitic c=10f
XWXN xn VSS cparasitic c=10f
XWBP bp VSS cparasitic c=20f
XWBN bn VSS cparasitic c=20f
XWFP cfp VSS cparasitic c=5f
XWFN cfn VSS cparasitic c=5f
XWOP OUTP VSS cparasitic c=30f
XWON OUTN VSS cparasitic c=30f
.ends snesense_scnet
