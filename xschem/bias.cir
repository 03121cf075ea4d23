.subckt bias IREF VBPT VCM VPIN VBP VCN VCP VBNB VBNBC VBPB VBPBC VDD VSS
* REFERENCE
* The IREF pin is the NMOS gate bias of every block.
MR0 IREF IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; NMOS unit: 100 nA at IREF
MR1 VBPT IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA into the PMOS unit
MR2 VBPT VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; PMOS unit: 100 nA
* VCM
* The upper diode replicates the OTA's NMOS input at its current density, and the
* lower one sets the tail's drop.
MC1 VCM VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA
MC2 VCM VCM VCL VSS sg13_hv_nmos w=4u l=5u ng=1 ; input replica, 1/10 of MN1
MC3 VCL VCL VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ; about 0.18 V, the tail's drop, still 0.1 V at fast
* VPIN
MI1 VPIN VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA, own branch so injection leaves VCM quiet
MI2 VPIN VPIN VPL VSS sg13_hv_nmos w=4u l=5u ng=1 ; matches MC2
MI3 VPL VPL VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ; matches MC3
* VBP
MP1 VBP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA
MP2 VBP VBP VPH VDD sg13_hv_pmos w=4u l=4u ng=1 ; input replica, 1/10 of MP1 in the OTA
MP3 VPH VSS VPM VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; triode, about 0.15 V with MP4, the top tail's drop
MP4 VPM VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; series: L 20u
* NMOS CASCODE GATE
MN1 VCN VBPT VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; 100 nA
MN2 VCN VCN N1 VSS sg13_lv_nmos w=0.2u l=1u ng=1 ; cascode replica, 1/10 of MNC1
MN3 N1 N1 N2 VSS sg13_lv_nmos w=1u l=1u ng=1 ; about 0.25 V, the input pair's Vds, still 0.1 V at fast
MN4 N2 N2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ; matches MC3, the tail's drop
* PMOS CASCODE GATE
MQ1 VCP IREF VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA
MQ2 VCP VCP P1 VDD sg13_lv_pmos w=0.4u l=1u ng=1 ; cascode replica, 1/10 of MPC1
MQ4 P1 P1 VDD VDD sg13_lv_pmos w=4u l=4u ng=1 ; about 0.33 V, the tail and input drops
* BOOSTER TAIL GATES
MB1 VBNBC VBPT VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 ; 20 nA, 1/5 of the PMOS unit
MB2 VBNBC VBNBC VBNB VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; cascode replica
MB3 VBNB VBNB B1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; tail replica, upper half
MB4 B1 VBNB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; tail replica, lower half
* BOOSTER LOAD GATES
MB5 VBPBC IREF VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1 ; 20 nA, 1/5 of the NMOS unit
MB6 VBPBC VBPBC VBPB VDD sg13_lv_pmos w=0.5u l=2u ng=1 ; cascode replica
MB7 VBPB VBPB B2 VDD sg13_lv_pmos w=0.3u l=10u ng=1 ; load replica, lower half
MB8 B2 VBPB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 ; load replica, upper half
.ends
