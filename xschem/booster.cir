.subckt booster X SA SB EN EN_B SET SET_B VBNB VBNBC VBPB VBPBC VBNY VDD VSS
* X LOAD
* The load is 90% of the tail, so the servo always sources the rest and X keeps its sign of control.
MXL1 XL1 VBPB VDD VDD sg13_lv_pmos w=0.27u l=10u ng=1 ; strong inversion, 18 nA, low current noise into X
MXL2 XL2 VBPB XL1 VDD sg13_lv_pmos w=0.27u l=10u ng=1 ; series: L 20u
MXLC X VBPBC XL2 VDD sg13_lv_pmos w=0.5u l=2u ng=1 ; cascode: X conductance below 10 pS
* CROSS-COUPLED PAIR
MA X Y SA VSS sg13_lv_nmos w=2u l=2u ng=1 ; 20 nA, weak inversion, gm about 0.55 uS
MB Y X SBN VSS sg13_lv_nmos w=2u l=2u ng=1 ; matches MA
* Y LOAD
* The extra sink raises the diode's gm, so 1/gd takes less from Rn = 2/gm - 1/gd.
MYD Y Y VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ; diode, 80 nA, weak inversion
MYS Y VBNY VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 ; 60 nA extra into the diode
* TAILS
MTA1 TA1 VBNB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; strong inversion, 20 nA
MTA2 TA2 VBNB TA1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; series: L 20u
MTAC SA VBNBC TA2 VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; cascode
MTB1 TB1 VBNB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; matches MTA1
MTB2 TB2 VBNB TB1 VSS sg13_lv_nmos w=0.3u l=10u ng=1 ; matches MTA2
MTBC SBN VBNBC TB2 VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; matches MTAC
* CN SWITCH
MNE SB EN SBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; on resistance far below 1/(w Cn)
MPE SB EN_B SBN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; completes the gate
* SERVO
* At DC the servo device is a diode from VDD to X, so X settles one Vsg below VDD.
MS X G VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; thick oxide: no gate current into the filter, 2 nA at Vsg 0.45
MR1 R1 X X R1 sg13_lv_pmos w=0.15u l=10u ng=1 ; servo pseudo-resistor pair, about 1.7e12 Ohm at tt
MR2 R1 G G R1 sg13_lv_pmos w=0.15u l=10u ng=1 ; mirror of MR1
CS1 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS2 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS3 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS4 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS5 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS6 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS7 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS8 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS9 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS10 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS11 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS12 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS13 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS14 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS15 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS16 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS17 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS18 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS19 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS20 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS21 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS22 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS23 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS24 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS25 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS26 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS27 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS28 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS29 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS30 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS31 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS32 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS33 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS34 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS35 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS36 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS37 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS38 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS39 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS40 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS41 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS42 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS43 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS44 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS45 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS46 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS47 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS48 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS49 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
CS50 G VDD cap_cmim w=8.11u l=8.11u ; 100 fF unit, Cs 5 pF sets the servo corner
* ACQUIRE SWITCH
MNQ X SET G VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; thick oxide: no overlap leakage into the filter
MPQ X SET_B G VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; completes the gate near 0.75 V
.ends
