v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt bias} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=VBPT}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=VPIN}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=VCN}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=VCP}
C {devices/iopin.sym} 0 360 0 0 {name=p8 lab=VBNB}
C {devices/iopin.sym} 0 400 0 0 {name=p9 lab=VBNBC}
C {devices/iopin.sym} 0 440 0 0 {name=p10 lab=VBPB}
C {devices/iopin.sym} 0 480 0 0 {name=p11 lab=VBPBC}
C {devices/iopin.sym} 0 520 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 560 0 0 {name=p13 lab=VSS}
T {REFERENCE
The IREF pin is the NMOS gate bias of every block.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 220 220 0 0 {name=MR0 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 190 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 200 220 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 240 250 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 240 220 0 1 {name=l4 lab=VSS}
T {w=1u l=4u ng=1} 320 190 0 0 0.25 0.25 {layer=13}
T {NMOS unit: 100 nA at IREF} 320 204 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 340 0 0 {name=MR1 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 310 0 1 {name=l5 lab=VBPT}
C {devices/lab_pin.sym} 200 340 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 240 370 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 240 340 0 1 {name=l8 lab=VSS}
T {w=1u l=4u ng=1} 320 310 0 0 0.25 0.25 {layer=13}
T {100 nA into the PMOS unit} 320 324 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 220 460 0 0 {name=MR2 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 490 0 0 {name=l9 lab=VBPT}
C {devices/lab_pin.sym} 200 460 0 0 {name=l10 lab=VBPT}
C {devices/lab_pin.sym} 240 430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 240 460 0 1 {name=l12 lab=VDD}
T {w=1u l=2u ng=1} 320 430 0 0 0.25 0.25 {layer=13}
T {PMOS unit: 100 nA} 320 444 0 0 0.25 0.25 {}
T {VCM
The diode replicates the OTA's NMOS input at its current density. The tail's drop
is a triode resistor rather than a diode, because a weak-inversion diode drops most
when cold, where the thick-oxide VGS leaves the PMOS side of the stack the least room.} 680 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 760 260 0 0 {name=MC1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 780 290 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 740 260 0 0 {name=l14 lab=VBPT}
C {devices/lab_pin.sym} 780 230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 780 260 0 1 {name=l16 lab=VDD}
T {w=1u l=2u ng=1} 860 230 0 0 0.25 0.25 {layer=13}
T {100 nA} 860 244 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 760 380 0 0 {name=MC2 model=sg13_hv_nmos w=4u l=5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 780 350 0 1 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 740 380 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 780 410 0 0 {name=l19 lab=VCL}
C {devices/lab_pin.sym} 780 380 0 1 {name=l20 lab=VSS}
T {w=4u l=5u ng=1} 860 350 0 0 0.25 0.25 {layer=13}
T {input replica, 1/10 of MN1} 860 364 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 500 0 0 {name=MC3 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 470 0 1 {name=l21 lab=VCL}
C {devices/lab_pin.sym} 740 500 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 780 530 0 0 {name=l23 lab=VC4}
C {devices/lab_pin.sym} 780 500 0 1 {name=l24 lab=VSS}
T {w=0.15u l=10u ng=1} 860 470 0 0 0.25 0.25 {layer=13}
T {triode, tail drop 65 to 110 mV from slow to fast} 860 484 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 620 0 0 {name=MC4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 590 0 1 {name=l25 lab=VC4}
C {devices/lab_pin.sym} 740 620 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 780 650 0 0 {name=l27 lab=VC5}
C {devices/lab_pin.sym} 780 620 0 1 {name=l28 lab=VSS}
T {w=0.15u l=10u ng=1} 860 590 0 0 0.25 0.25 {layer=13}
T {series} 860 604 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 740 0 0 {name=MC5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 710 0 1 {name=l29 lab=VC5}
C {devices/lab_pin.sym} 740 740 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 780 770 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 780 740 0 1 {name=l32 lab=VSS}
T {w=0.15u l=10u ng=1} 860 710 0 0 0.25 0.25 {layer=13}
T {series: L 30u} 860 724 0 0 0.25 0.25 {}
T {VPIN} 1580 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1660 200 0 0 {name=MI1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l33 lab=VPIN}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l34 lab=VBPT}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l36 lab=VDD}
T {w=1u l=2u ng=1} 1760 170 0 0 0.25 0.25 {layer=13}
T {100 nA, own branch so injection leaves VCM quiet} 1760 184 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1660 320 0 0 {name=MI2 model=sg13_hv_nmos w=4u l=5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l37 lab=VPIN}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l38 lab=VPIN}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l39 lab=VPL}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l40 lab=VSS}
T {w=4u l=5u ng=1} 1760 290 0 0 0.25 0.25 {layer=13}
T {matches MC2} 1760 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 440 0 0 {name=MI3 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 410 0 1 {name=l41 lab=VPL}
C {devices/lab_pin.sym} 1640 440 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l43 lab=VI4}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l44 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 410 0 0 0.25 0.25 {layer=13}
T {matches MC3} 1760 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 560 0 0 {name=MI4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l45 lab=VI4}
C {devices/lab_pin.sym} 1640 560 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l47 lab=VI5}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l48 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 530 0 0 0.25 0.25 {layer=13}
T {matches MC4} 1760 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 680 0 0 {name=MI5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 650 0 1 {name=l49 lab=VI5}
C {devices/lab_pin.sym} 1640 680 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1680 710 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1680 680 0 1 {name=l52 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 650 0 0 0.25 0.25 {layer=13}
T {matches MC5} 1760 664 0 0 0.25 0.25 {}
T {VBP} 2120 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 2200 200 0 0 {name=MP1 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l54 lab=IREF}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l56 lab=VSS}
T {w=1u l=4u ng=1} 2300 170 0 0 0.25 0.25 {layer=13}
T {100 nA} 2300 184 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 2200 320 0 0 {name=MP2 model=sg13_hv_pmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l57 lab=VBP}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l59 lab=VPH}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l60 lab=VDD}
T {w=4u l=4u ng=1} 2300 290 0 0 0.25 0.25 {layer=13}
T {input replica, 1/10 of MP1 in the OTA} 2300 304 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2200 440 0 0 {name=MP3 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l61 lab=VPH}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l63 lab=VPM}
C {devices/lab_pin.sym} 2220 440 0 1 {name=l64 lab=VDD}
T {w=0.15u l=10u ng=1} 2300 410 0 0 0.25 0.25 {layer=13}
T {triode, top tail drop about 0.1 V so MP1 stays
saturated at slow} 2300 424 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2200 560 0 0 {name=MP4 model=sg13_lv_pmos w=0.15u l=4u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2220 590 0 0 {name=l65 lab=VPM}
C {devices/lab_pin.sym} 2180 560 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2220 560 0 1 {name=l68 lab=VDD}
T {w=0.15u l=4u ng=1} 2300 530 0 0 0.25 0.25 {layer=13}
T {series: L 14u} 2300 544 0 0 0.25 0.25 {}
T {NMOS CASCODE GATE} 2640 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 2720 200 0 0 {name=MN1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2740 230 0 0 {name=l69 lab=VCN}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l70 lab=VBPT}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l72 lab=VDD}
T {w=1u l=2u ng=1} 2820 170 0 0 0.25 0.25 {layer=13}
T {100 nA} 2820 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 320 0 0 {name=MN2 model=sg13_lv_nmos w=0.2u l=1u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 2740 290 0 1 {name=l73 lab=VCN}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l74 lab=VCN}
C {devices/lab_pin.sym} 2740 350 0 0 {name=l75 lab=N1}
C {devices/lab_pin.sym} 2740 320 0 1 {name=l76 lab=VSS}
T {w=0.2u l=1u ng=1} 2820 290 0 0 0.25 0.25 {layer=13}
T {cascode replica, 1/10 of MNC1} 2820 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 440 0 0 {name=MN3 model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 2740 410 0 1 {name=l77 lab=N1}
C {devices/lab_pin.sym} 2700 440 0 0 {name=l78 lab=N1}
C {devices/lab_pin.sym} 2740 470 0 0 {name=l79 lab=N2}
C {devices/lab_pin.sym} 2740 440 0 1 {name=l80 lab=VSS}
T {w=0.5u l=2u ng=1} 2820 410 0 0 0.25 0.25 {layer=13}
T {input pair Vds, 0.36 V at slow, 0.16 V at fast} 2820 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 560 0 0 {name=MN4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l81 lab=N2}
C {devices/lab_pin.sym} 2700 560 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2740 590 0 0 {name=l83 lab=N4}
C {devices/lab_pin.sym} 2740 560 0 1 {name=l84 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 530 0 0 0.25 0.25 {layer=13}
T {matches MC3, the tail's drop} 2820 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 680 0 0 {name=MN5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 650 0 1 {name=l85 lab=N4}
C {devices/lab_pin.sym} 2700 680 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2740 710 0 0 {name=l87 lab=N5}
C {devices/lab_pin.sym} 2740 680 0 1 {name=l88 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 650 0 0 0.25 0.25 {layer=13}
T {matches MC4} 2820 664 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 800 0 0 {name=MN6 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 770 0 1 {name=l89 lab=N5}
C {devices/lab_pin.sym} 2700 800 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2740 830 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2740 800 0 1 {name=l92 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 770 0 0 0.25 0.25 {layer=13}
T {matches MC5} 2820 784 0 0 0.25 0.25 {}
T {PMOS CASCODE GATE
At slow the PMOS side of the stack has about 0.35 V for three devices, so the
drop that sets the cascode gate is trimmed by L to split it between MP1 and MPC1.} 3160 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 3240 240 0 0 {name=MQ1 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3260 210 0 1 {name=l93 lab=VCP}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l94 lab=IREF}
C {devices/lab_pin.sym} 3260 270 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3260 240 0 1 {name=l96 lab=VSS}
T {w=1u l=4u ng=1} 3340 210 0 0 0.25 0.25 {layer=13}
T {100 nA} 3340 224 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 360 0 0 {name=MQ2 model=sg13_lv_pmos w=1.6u l=1u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06}
C {devices/lab_pin.sym} 3260 390 0 0 {name=l97 lab=VCP}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l98 lab=VCP}
C {devices/lab_pin.sym} 3260 330 0 1 {name=l99 lab=P1}
C {devices/lab_pin.sym} 3260 360 0 1 {name=l100 lab=VDD}
T {w=1.6u l=1u ng=1} 3340 330 0 0 0.25 0.25 {layer=13}
T {cascode replica, 1/10 of MPC1} 3340 344 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 480 0 0 {name=MQ3 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 510 0 0 {name=l101 lab=P1}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 3260 450 0 1 {name=l103 lab=P2}
C {devices/lab_pin.sym} 3260 480 0 1 {name=l104 lab=VDD}
T {w=0.15u l=10u ng=1} 3340 450 0 0 0.25 0.25 {layer=13}
T {triode, tail and input drops, about 0.24 V} 3340 464 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 600 0 0 {name=MQ4 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 630 0 0 {name=l105 lab=P2}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 3260 570 0 1 {name=l107 lab=P3}
C {devices/lab_pin.sym} 3260 600 0 1 {name=l108 lab=VDD}
T {w=0.15u l=10u ng=1} 3340 570 0 0 0.25 0.25 {layer=13}
T {series} 3340 584 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 720 0 0 {name=MQ5 model=sg13_lv_pmos w=0.15u l=4u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 750 0 0 {name=l109 lab=P3}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 3260 690 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 3260 720 0 1 {name=l112 lab=VDD}
T {w=0.15u l=4u ng=1} 3340 690 0 0 0.25 0.25 {layer=13}
T {series: L 24u} 3340 704 0 0 0.25 0.25 {}
T {BOOSTER TAIL GATES} 4020 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 4100 200 0 0 {name=MB1 model=sg13_lv_pmos w=0.2u l=2u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 4120 230 0 0 {name=l113 lab=VBNBC}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l114 lab=VBPT}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l116 lab=VDD}
T {w=0.2u l=2u ng=1} 4200 170 0 0 0.25 0.25 {layer=13}
T {20 nA, 1/5 of the PMOS unit} 4200 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 320 0 0 {name=MB2 model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 4120 290 0 1 {name=l117 lab=VBNBC}
C {devices/lab_pin.sym} 4080 320 0 0 {name=l118 lab=VBNBC}
C {devices/lab_pin.sym} 4120 350 0 0 {name=l119 lab=VBNB}
C {devices/lab_pin.sym} 4120 320 0 1 {name=l120 lab=VSS}
T {w=0.5u l=2u ng=1} 4200 290 0 0 0.25 0.25 {layer=13}
T {cascode replica} 4200 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 440 0 0 {name=MB3 model=sg13_lv_nmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4120 410 0 1 {name=l121 lab=VBNB}
C {devices/lab_pin.sym} 4080 440 0 0 {name=l122 lab=VBNB}
C {devices/lab_pin.sym} 4120 470 0 0 {name=l123 lab=B1}
C {devices/lab_pin.sym} 4120 440 0 1 {name=l124 lab=VSS}
T {w=0.3u l=10u ng=1} 4200 410 0 0 0.25 0.25 {layer=13}
T {tail replica, upper half} 4200 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 560 0 0 {name=MB4 model=sg13_lv_nmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4120 530 0 1 {name=l125 lab=B1}
C {devices/lab_pin.sym} 4080 560 0 0 {name=l126 lab=VBNB}
C {devices/lab_pin.sym} 4120 590 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4120 560 0 1 {name=l128 lab=VSS}
T {w=0.3u l=10u ng=1} 4200 530 0 0 0.25 0.25 {layer=13}
T {tail replica, lower half} 4200 544 0 0 0.25 0.25 {}
T {BOOSTER LOAD GATES} 4440 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 4520 200 0 0 {name=MB5 model=sg13_lv_nmos w=0.2u l=4u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 4540 170 0 1 {name=l129 lab=VBPBC}
C {devices/lab_pin.sym} 4500 200 0 0 {name=l130 lab=IREF}
C {devices/lab_pin.sym} 4540 230 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 4540 200 0 1 {name=l132 lab=VSS}
T {w=0.2u l=4u ng=1} 4620 170 0 0 0.25 0.25 {layer=13}
T {20 nA, 1/5 of the NMOS unit} 4620 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4520 320 0 0 {name=MB6 model=sg13_lv_pmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {devices/lab_pin.sym} 4540 350 0 0 {name=l133 lab=VBPBC}
C {devices/lab_pin.sym} 4500 320 0 0 {name=l134 lab=VBPBC}
C {devices/lab_pin.sym} 4540 290 0 1 {name=l135 lab=VBPB}
C {devices/lab_pin.sym} 4540 320 0 1 {name=l136 lab=VDD}
T {w=2u l=2u ng=1} 4620 290 0 0 0.25 0.25 {layer=13}
T {cascode replica, wide so MB5 keeps 0.12 V at
slow} 4620 304 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4520 440 0 0 {name=MB7 model=sg13_lv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4540 470 0 0 {name=l137 lab=VBPB}
C {devices/lab_pin.sym} 4500 440 0 0 {name=l138 lab=VBPB}
C {devices/lab_pin.sym} 4540 410 0 1 {name=l139 lab=B2}
C {devices/lab_pin.sym} 4540 440 0 1 {name=l140 lab=VDD}
T {w=0.3u l=10u ng=1} 4620 410 0 0 0.25 0.25 {layer=13}
T {load replica, lower half} 4620 424 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4520 560 0 0 {name=MB8 model=sg13_lv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4540 590 0 0 {name=l141 lab=B2}
C {devices/lab_pin.sym} 4500 560 0 0 {name=l142 lab=VBPB}
C {devices/lab_pin.sym} 4540 530 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 4540 560 0 1 {name=l144 lab=VDD}
T {w=0.3u l=10u ng=1} 4620 530 0 0 0.25 0.25 {layer=13}
T {load replica, upper half} 4620 544 0 0 0.25 0.25 {}
