* vilbiofront channel

.subckt vilbiofront INP INN OUTP OUTN TIN IREF RST_N INJ_P INJ_N HOLD_P HOLD_N BST_EN VDD VSS

* BIAS
xbias IREF VBPT VCM VPIN VBP VCN VCP VBNB VBNBC VBPB VBPBC VPR VDD VSS bias

* AMPLIFIER
xota INP_S INN_S GPP GPN OUTP OUTN VCMFB TN VBPT IREF VCP VCN VDD VSS ota
xcmfb OUTP OUTN VCM VCMFB IREF VDD VSS cmfb
xcap_in INP INN INP_S INN_S OUTP OUTN GPP GPN M cap_in

* INPUT COMMON-MODE LOOP
xicmfb TN A M VCM VCN VCP IREF VDD VSS icmfb
* Two pseudo-resistors in parallel: with one, the released operating point at tt
* falls back to gmin stepping.
xrm_a A M SET SET_B VPR VSS pseudo_res
xrm_b A M SET SET_B VPR VSS pseudo_res

* FEEDBACK PSEUDO-RESISTORS
xrf_p INP_S OUTN SET SET_B VPR VSS pseudo_res
xrf_n INN_S OUTP SET SET_B VPR VSS pseudo_res

* PMOS GATE BIAS
xrg_p GPP VBP SET SET_B VPR VSS pseudo_res
xrg_n GPN VBP SET SET_B VPR VSS pseudo_res

* PIN BIAS
xrp_p INP VPIN SET SET_B VPR VSS pseudo_res
xrp_n INN VPIN SET SET_B VPR VSS pseudo_res

* BOOSTERS
* Servo resistors: A on G (quiet), B on X, which supplies the cell's bias current.
xrs_p GP XP SET SET_B VPR VSS pseudo_res
xrs_n GN XN SET SET_B VPR VSS pseudo_res
xcap_booster INP INN XP XN SAP SBP SAN SBN cap_booster
xbooster_p XP SAP SBP EN_P EN_P_B GP VBNB VBNBC VBPB VBPBC IREF VPR VDD VSS booster
xbooster_n XN SAN SBN EN_N EN_N_B GN VBNB VBNBC VBPB VBPBC IREF VPR VDD VSS booster

* TEST INJECTION
xtest_inject TIN INP INN VPIN INJ_P INJ_N HOLD_P HOLD_N BST_EN RST_N SET SET_B EN_P EN_P_B EN_N EN_N_B VDD VSS test_inject

* WIRE LOADS
xwire_loads INP INN INP_S INN_S OUTP OUTN XP XN VDD VSS wire_loads

.ends
