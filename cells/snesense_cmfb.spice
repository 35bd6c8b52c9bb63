* snesense_cmfb: switched-capacitor common-mode feedback. Sense caps Cc from each output to the
* CMFB node hold Vout,cm - Vcmfb; refresh caps Cr are charged to VCMREF - VBREF in phi1 and put
* across Cc in phi2, so in steady state Vout,cm = VCMREF + (Vcmfb - VBREF). No static current.
* Ports: VDD VSS OUTP OUTN CMFB VCMREF VBREF PH1 PH1B PH2 PH2B
* Budgets: <= 0.3 pF on each output (Cc + Cr = 0.25 pF); output CM 0.6 V +- 30 mV; CM loop PM >= 55 deg.
.subckt snesense_cmfb VDD VSS OUTP OUTN CMFB VCMREF VBREF PH1 PH1B PH2 PH2B
* sense caps: 50 fF cap_cmim (5.72 um square: 1.5 fF/um2 area + 40 aF/um edge), the MIM's
* lower plate (MINUS) on the low-impedance output, upper plate on the CMFB node
XCCP CMFB OUTP cap_cmim w=5.72u l=5.72u
XCCN CMFB OUTN cap_cmim w=5.72u l=5.72u
* refresh caps: 200 fF (11.5 um square) = 4 Cc, so a CM error falls 5x each clock cycle: from
* power-up (outputs at the rail, CMFB node near 0.25 V: 0.75 V off) to ~1 mV in 4 cycles;
* Cc + Cr = 250 fF on each output in phi2 (<= 0.3 pF). With the four CMFB sink gates (~1 pF)
* the CM path in phi2 divides by ~0.33 (by hand)
XCRP crp_b crp_a cap_cmim w=11.5u l=11.5u
XCRN crn_b crn_a cap_cmim w=11.5u l=11.5u
* switches: transmission gates at 0.45..0.75 V, minimum size (Ron ~10 kOhm by hand x 200 fF = 2 ns at
* tt, against a 250 ns phase); small to keep charge injection on the CMFB node low
* phi1: Cr from VCMREF (output side) to VBREF (CMFB side)
XSAP1 crp_a PH1 VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSAP2 crp_a PH1B VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP1 crp_b PH1 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSBP2 crp_b PH1B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAN1 crn_a PH1 VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSAN2 crn_a PH1B VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN1 crn_b PH1 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSBN2 crn_b PH1B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
* phi2: Cr across Cc (output side to the output, CMFB side to the CMFB node)
XSCP1 crp_a PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSCP2 crp_a PH2B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSDP1 crp_b PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSDP2 crp_b PH2B CMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSCN1 crn_a PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSCN2 crn_a PH2B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSDN1 crn_b PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSDN2 crn_b PH2B CMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends snesense_cmfb
