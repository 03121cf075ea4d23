v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt cmfb} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=VCMFB}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=VBNC}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=VSS}
T {SENSE PAIRS
Both pairs steer their output-side halves into D1, so D1 carries the sum and
the differential swing cancels there. Each device is a stack of eight long fingers
in strong inversion, so a pair stays linear to about 0.3 V from VCM and still leaves
its tail in saturation when one output is low. The fingers are 0.25 um wide, the
narrowest at which the generator's gate contact clears the strip's Metal1.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 220 300 0 0 {name=MA1[7:0] model=sg13_lv_nmos w=0.25u l=10u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} 240 270 0 1 {name=l1 lab=D1,MA1_1,MA1_2,MA1_3,MA1_4,MA1_5,MA1_6,MA1_7}
C {devices/lab_pin.sym} 200 300 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 240 330 0 0 {name=l3 lab=MA1_1,MA1_2,MA1_3,MA1_4,MA1_5,MA1_6,MA1_7,SA}
C {devices/lab_pin.sym} 240 300 0 1 {name=l4 lab=VSS}
T {w=0.25u l=10u, eight in series} 320 270 0 0 0.25 0.25 {layer=13}
T {50 nA in strong inversion over 80 um of L} 320 284 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 440 0 0 {name=MA2[7:0] model=sg13_lv_nmos w=0.25u l=10u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} 240 410 0 1 {name=l5 lab=D2,MA2_1,MA2_2,MA2_3,MA2_4,MA2_5,MA2_6,MA2_7}
C {devices/lab_pin.sym} 200 440 0 0 {name=l6 lab=VCM}
C {devices/lab_pin.sym} 240 470 0 0 {name=l7 lab=MA2_1,MA2_2,MA2_3,MA2_4,MA2_5,MA2_6,MA2_7,SA}
C {devices/lab_pin.sym} 240 440 0 1 {name=l8 lab=VSS}
T {w=0.25u l=10u, eight in series} 320 410 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 580 0 0 {name=MB1[7:0] model=sg13_lv_nmos w=0.25u l=10u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} 240 550 0 1 {name=l9 lab=D1,MB1_1,MB1_2,MB1_3,MB1_4,MB1_5,MB1_6,MB1_7}
C {devices/lab_pin.sym} 200 580 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 240 610 0 0 {name=l11 lab=MB1_1,MB1_2,MB1_3,MB1_4,MB1_5,MB1_6,MB1_7,SB}
C {devices/lab_pin.sym} 240 580 0 1 {name=l12 lab=VSS}
T {w=0.25u l=10u, eight in series} 320 550 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 564 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 720 0 0 {name=MB2[7:0] model=sg13_lv_nmos w=0.25u l=10u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06}
C {devices/lab_pin.sym} 240 690 0 1 {name=l13 lab=D2,MB2_1,MB2_2,MB2_3,MB2_4,MB2_5,MB2_6,MB2_7}
C {devices/lab_pin.sym} 200 720 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 240 750 0 0 {name=l15 lab=MB2_1,MB2_2,MB2_3,MB2_4,MB2_5,MB2_6,MB2_7,SB}
C {devices/lab_pin.sym} 240 720 0 1 {name=l16 lab=VSS}
T {w=0.25u l=10u, eight in series} 320 690 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 704 0 0 0.25 0.25 {}
T {TAILS
Three stacks of three bias units each. SA rises with OUTP, and the long stack keeps
the tail current from following it, which would show as a common-mode shift at
large differential output.} 940 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1020 300 0 0 {name=MTA[8:0] model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l17 lab=SA,MTA_11,MTA_12,SA,MTA_21,MTA_22,SA,MTA_31,MTA_32}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l18 lab=VBNC}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l19 lab=MTA_11,MTA_12,VSS,MTA_21,MTA_22,VSS,MTA_31,MTA_32,VSS}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l20 lab=VSS}
T {w=1u l=4u, nine units} 1120 270 0 0 0.25 0.25 {layer=13}
T {100 nA, three stacks of three bias units} 1120 284 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1020 440 0 0 {name=MTB[8:0] model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l21 lab=SB,MTB_11,MTB_12,SB,MTB_21,MTB_22,SB,MTB_31,MTB_32}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l23 lab=MTB_11,MTB_12,VSS,MTB_21,MTB_22,VSS,MTB_31,MTB_32,VSS}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l24 lab=VSS}
T {w=1u l=4u, nine units} 1120 410 0 0 0.25 0.25 {layer=13}
T {matches MTA} 1120 424 0 0 0.25 0.25 {}
T {LOADS} 1640 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1700 300 0 0 {name=ML1 model=sg13_lv_pmos w=5u l=2u ng=5 as=1.02e-12 ad=1.02e-12 ps=8.04e-06 pd=8.04e-06}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l28 lab=VDD}
T {w=5u l=2u ng=5} 1800 270 0 0 0.25 0.25 {layer=13}
T {diode, five unit fingers so that MM2 can copy 3/5} 1800 284 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1700 440 0 0 {name=ML2 model=sg13_lv_pmos w=5u l=2u ng=5 as=1.02e-12 ad=1.02e-12 ps=8.04e-06 pd=8.04e-06}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l30 lab=D2}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l32 lab=VDD}
T {w=5u l=2u ng=5} 1800 410 0 0 0.25 0.25 {layer=13}
T {matches ML1} 1800 424 0 0 0.25 0.25 {}
T {OUTPUT MIRROR
VCMFB takes D1 less 3/5 of D2. At balance MD gets 0.4 of a tail while the signal
is 1.6 times the sense current, so MD swings four times as far as a plain copy of D1
would, which sets the gain near -4.3 dB with the long sense devices.} 2300 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 2380 300 0 0 {name=MM model=sg13_lv_pmos w=5u l=2u ng=5 as=1.02e-12 ad=1.02e-12 ps=8.04e-06 pd=8.04e-06}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l33 lab=VCMFB}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2400 300 0 1 {name=l36 lab=VDD}
T {w=5u l=2u ng=5} 2480 270 0 0 0.25 0.25 {layer=13}
T {copies D1 one to one} 2480 284 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2380 440 0 0 {name=MM2 model=sg13_lv_pmos w=3u l=2u ng=3 as=6.8e-13 ad=6.8e-13 ps=5.36e-06 pd=5.36e-06}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l37 lab=N3}
C {devices/lab_pin.sym} 2360 440 0 0 {name=l38 lab=D2}
C {devices/lab_pin.sym} 2400 410 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2400 440 0 1 {name=l40 lab=VDD}
T {w=3u l=2u ng=3} 2480 410 0 0 0.25 0.25 {layer=13}
T {copies 3/5 of D2} 2480 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2380 580 0 0 {name=MN3 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2400 550 0 1 {name=l41 lab=N3}
C {devices/lab_pin.sym} 2360 580 0 0 {name=l42 lab=N3}
C {devices/lab_pin.sym} 2400 610 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2400 580 0 1 {name=l44 lab=VSS}
T {w=1u l=4u ng=1} 2480 550 0 0 0.25 0.25 {layer=13}
T {bias unit, diode for the D2 copy} 2480 564 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2380 720 0 0 {name=MN4 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2400 690 0 1 {name=l45 lab=VCMFB}
C {devices/lab_pin.sym} 2360 720 0 0 {name=l46 lab=N3}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2400 720 0 1 {name=l48 lab=VSS}
T {w=1u l=4u ng=1} 2480 690 0 0 0.25 0.25 {layer=13}
T {takes the D2 copy from VCMFB} 2480 704 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2380 860 0 0 {name=MD[3:0] model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l49 lab=VCMFB,MD_1,MD_2,MD_3}
C {devices/lab_pin.sym} 2360 860 0 0 {name=l50 lab=VCMFB}
C {devices/lab_pin.sym} 2400 890 0 0 {name=l51 lab=MD_1,MD_2,MD_3,VSS}
C {devices/lab_pin.sym} 2400 860 0 1 {name=l52 lab=VSS}
T {w=1u l=4u, four in series} 2480 830 0 0 0.25 0.25 {layer=13}
T {diode at about 38 nA, puts VCMFB where MNT2 in the OTA needs it} 2480 844 0 0 0.25 0.25 {}
T {FEEDFORWARD
The diode MD works at about 1 uS into the gate of MNT2, a pole near 0.6 MHz that
would take about 25 deg of the loop's margin. Three units from each output to D2 carry
the output common mode past the sense pairs and, through MM2 and MN4, put a zero on
that pole. The differential output cancels on D2.} 3100 80 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3180 320 0 0 {name=CFP[2:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 3180 290 0 0 {name=l53 lab=D2}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l54 lab=OUTP}
T {3 x w=8.11u l=8.11u} 3280 290 0 0 0.25 0.25 {layer=13}
T {100 fF unit, top plate on D2} 3280 304 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3180 480 0 0 {name=CFN[2:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 3180 450 0 0 {name=l55 lab=D2}
C {devices/lab_pin.sym} 3180 510 0 0 {name=l56 lab=OUTN}
T {3 x w=8.11u l=8.11u} 3280 450 0 0 0.25 0.25 {layer=13}
T {matches CFP} 3280 464 0 0 0.25 0.25 {}
