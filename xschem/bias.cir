.subckt bias IREF VBPT VCM VPIN VBP VCN VCP VBNB VBNBC VBPB VBPBC VDD VSS
* REFERENCE
* The IREF pin is the NMOS gate bias of every block.
MR0 IREF IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; NMOS unit: 100 nA at IREF
MR1 VBPT IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA into the PMOS unit
MR2 VBPT VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; PMOS unit: 100 nA
* VCM
* The diode replicates the OTA's NMOS input at its current density. The tail's drop
* is a triode resistor rather than a diode, because a weak-inversion diode drops most
* when cold, where the thick-oxide VGS leaves the PMOS side of the stack the least room.
MC1 VCM VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA
MC2 VCM VCM VCL VSS sg13_hv_nmos w=4u l=5u ng=1 ; input replica, 1/10 of MN1
MC3 VCL VDD VC4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; triode, tail drop 65 to 110 mV from slow to fast
MC4 VC4 VDD VC5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; series
MC5 VC5 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; series: L 30u
* VPIN
MI1 VPIN VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA, own branch so injection leaves VCM quiet
MI2 VPIN VPIN VPL VSS sg13_hv_nmos w=4u l=5u ng=1 ; matches MC2
MI3 VPL VDD VI4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC3
MI4 VI4 VDD VI5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC4
MI5 VI5 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC5
* VBP
MP1 VBP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA
MP2 VBP VBP VPH VDD sg13_hv_pmos w=4u l=4u ng=1 ; input replica, 1/10 of MP1 in the OTA
MP3 VPH VSS VPM VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; triode, top tail drop about 0.1 V so MP1 stays saturated at slow
MP4 VPM VSS VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ; series: L 14u
* NMOS CASCODE GATE
MN1 VCN VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA
MN2 VCN VCN N1 VSS sg13_lv_nmos w=0.2u l=1u ng=1 ; cascode replica, 1/10 of MNC1
MN3 N1 N1 N2 VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; input pair Vds, 0.36 V at slow, 0.16 V at fast
MN4 N2 VDD N4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC3, the tail's drop
MN5 N4 VDD N5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC4
MN6 N5 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; matches MC5
* PMOS CASCODE GATE
* At slow the PMOS side of the stack has about 0.35 V for three devices, so the
* drop that sets the cascode gate is trimmed by L to split it between MP1 and MPC1.
MQ1 VCP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA
MQ2 VCP VCP P1 VDD sg13_lv_pmos w=1.6u l=1u ng=1 ; cascode replica, 1/10 of MPC1
MQ3 P1 VSS P2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; triode, tail and input drops, about 0.24 V
MQ4 P2 VSS P3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; series
MQ5 P3 VSS VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ; series: L 24u
* BOOSTER TAIL GATES
MB1 VBNBC VBPT VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 ; 20 nA, 1/5 of the PMOS unit
MB2 VBNBC VBNBC VBNB VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; cascode replica
MB3 VBNB VBNB B1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; tail replica, upper half
MB4 B1 VBNB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; tail replica, lower half
* BOOSTER LOAD GATES
MB5 VBPBC IREF VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1 ; 20 nA, 1/5 of the NMOS unit
MB6 VBPBC VBPBC VBPB VDD sg13_lv_pmos w=2u l=2u ng=1 ; cascode replica, wide so MB5 keeps 0.12 V at slow
MB7 VBPB VBPB B2 VDD sg13_lv_pmos w=0.3u l=10u ng=1 ; load replica, lower half
MB8 B2 VBPB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 ; load replica, upper half
.ends
