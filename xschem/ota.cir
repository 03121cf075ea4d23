.subckt ota INP_S INN_S GPP GPN OUTP OUTN VCMFB VBPT VBNT VCP VCN VDD VSS
* TOP TAIL
MPT TP VBPT VDD VDD sg13_lv_pmos w=20u l=2u ng=4 ; 2 uA, 20x the bias unit, common mode only
* PMOS INPUT PAIR
MP1 DP1 GPP TP VDD sg13_hv_pmos w=40u l=4u ng=4 ; thick oxide: no gate current on a coupled gate, 1 uA, gm/Id near 16
MP2 DP2 GPN TP VDD sg13_hv_pmos w=40u l=4u ng=4 ; matches MP1
* PMOS CASCODES
MPC1 OUTN VCP DP1 VDD sg13_lv_pmos w=16u l=1u ng=2 ; wide for a low Vdsat at slow
MPC2 OUTP VCP DP2 VDD sg13_lv_pmos w=16u l=1u ng=2 ; matches MPC1
* NMOS CASCODES
MNC1 OUTN VCN DN1 VSS sg13_lv_nmos w=2u l=1u ng=1 ; L 1u: gm ro near 50
MNC2 OUTP VCN DN2 VSS sg13_lv_nmos w=2u l=1u ng=1 ; matches MNC1
* NMOS INPUT PAIR
* The gates are the summing nodes and take the output common mode through Rf.
* Thin-oxide gates leak about 0.2 pA/um2, whose shot noise alone would exceed the noise
* budget, so both input pairs are thick-oxide devices.
MN1 DN1 INP_S TN VSS sg13_hv_nmos w=40u l=5u ng=4 ; thick oxide, 1 uA, gm/Id near 22, 200 um2 for flicker
MN2 DN2 INN_S TN VSS sg13_hv_nmos w=40u l=5u ng=4 ; matches MN1
* BOTTOM TAIL
MNT1 TN VBNT VSS VSS sg13_lv_nmos w=12u l=4u ng=4 ; fixed 1.2 uA, 12x the bias unit
MNT2 TN VCMFB VSS VSS sg13_lv_nmos w=8u l=4u ng=2 ; 0.8 uA under common-mode control, range for the top-to-bottom mismatch
* OUTPUT CAPACITORS
* Twenty units a side set GBW near 1.3 MHz, which keeps R_amp below the booster's Rn.
COP1 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP2 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP3 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP4 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP5 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP6 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP7 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP8 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP9 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP10 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP11 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP12 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP13 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP14 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP15 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP16 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP17 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP18 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP19 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
COP20 OUTP VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON1 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON2 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON3 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON4 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON5 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON6 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON7 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON8 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON9 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON10 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON11 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON12 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON13 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON14 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON15 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON16 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON17 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON18 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON19 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
CON20 OUTN VSS cap_cmim w=8.11u l=8.11u ; 100 fF unit
.ends
