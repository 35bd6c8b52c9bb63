* snesense_cmfb
.subckt snesense_cmfb VDD VSS OUTP OUTN CMFB VCMREF VBREF PH1 PH1B PH2 PH2B

* sense caps, 50 fF; the lower plate on the low-impedance output
XCCP CMFB OUTP cap_cmim w=5.72u l=5.72u
XCCN CMFB OUTN cap_cmim w=5.72u l=5.72u

* refresh caps, 200 fF = 4 Cc: a common-mode error falls 5x a cycle, from 0.75 V at power-up
* to ~1 mV in 4 cycles; Cc + Cr = 250 fF on each output
XCRP crp_b crp_a cap_cmim w=11.5u l=11.5u
XCRN crn_b crn_a cap_cmim w=11.5u l=11.5u

* phi1: Cr between VCMREF and VBREF
* minimum length, small widths for low injection on the cmfb node; ~10 kOhm x 200 fF = 2 ns against 250 ns
XSAP1 crp_a PH1 VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSAP2 crp_a PH1B VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP1 crp_b PH1 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSBP2 crp_b PH1B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSAN1 crn_a PH1 VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSAN2 crn_a PH1B VCMREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN1 crn_b PH1 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSBN2 crn_b PH1B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1

* phi2: Cr across Cc
XSCP1 crp_a PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSCP2 crp_a PH2B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSDP1 crp_b PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSDP2 crp_b PH2B CMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSCN1 crn_a PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSCN2 crn_a PH2B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSDN1 crn_b PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSDN2 crn_b PH2B CMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends snesense_cmfb
