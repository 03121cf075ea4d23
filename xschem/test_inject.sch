v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt test_inject} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=TIN}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=INP}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=VPIN}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=INJ_P}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=INJ_N}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=HOLD_P}
C {devices/iopin.sym} 0 360 0 0 {name=p8 lab=HOLD_N}
C {devices/iopin.sym} 0 400 0 0 {name=p9 lab=BST_EN}
C {devices/iopin.sym} 0 440 0 0 {name=p10 lab=RST_N}
C {devices/iopin.sym} 0 480 0 0 {name=p11 lab=SET}
C {devices/iopin.sym} 0 520 0 0 {name=p12 lab=SET_B}
C {devices/iopin.sym} 0 560 0 0 {name=p13 lab=EN_P}
C {devices/iopin.sym} 0 600 0 0 {name=p14 lab=EN_P_B}
C {devices/iopin.sym} 0 640 0 0 {name=p15 lab=EN_N}
C {devices/iopin.sym} 0 680 0 0 {name=p16 lab=EN_N_B}
C {devices/iopin.sym} 0 720 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} 0 760 0 0 {name=p18 lab=VSS}
T {INJECTION CAPACITOR} 160 80 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=CJ[9:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l1 lab=TIN}
C {devices/lab_pin.sym} 240 230 0 0 {name=l2 lab=J}
T {10 x w=8.11u l=8.11u} 340 170 0 0 0.25 0.25 {layer=13}
T {100 fF unit, Cinj = 1 pF} 340 184 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1040 240 0 0 {name=MNJP model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l21 lab=J}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l22 lab=IP}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l23 lab=INP}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l24 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1140 210 0 0 0.25 0.25 {layer=13}
T {minimum thick-oxide size on the pin} 1140 224 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1040 360 0 0 {name=MPJP model=sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l25 lab=J}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l26 lab=IPB}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l27 lab=INP}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l28 lab=VDD}
T {w=0.3u l=0.45u ng=1} 1140 330 0 0 0.25 0.25 {layer=13}
T {matches MNJP} 1140 344 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1040 480 0 0 {name=MNJN model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l29 lab=J}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l30 lab=IN}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l31 lab=INN}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l32 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1140 450 0 0 0.25 0.25 {layer=13}
T {minimum thick-oxide size on the pin} 1140 464 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1040 600 0 0 {name=MPJN model=sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l33 lab=J}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l34 lab=INB}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l36 lab=VDD}
T {w=0.3u l=0.45u ng=1} 1140 570 0 0 0.25 0.25 {layer=13}
T {matches MNJN} 1140 584 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1040 720 0 0 {name=MNJI model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l37 lab=J}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l38 lab=ID}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l39 lab=VPIN}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l40 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1140 690 0 0 0.25 0.25 {layer=13}
T {idle plate to VPIN} 1140 704 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1040 840 0 0 {name=MPJI model=sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l41 lab=J}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l42 lab=IDB}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l43 lab=VPIN}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l44 lab=VDD}
T {w=0.3u l=0.45u ng=1} 1140 810 0 0 0.25 0.25 {layer=13}
T {matches MNJI} 1140 824 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1500 240 0 0 {name=MNHP model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l45 lab=INP}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l46 lab=HP}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l47 lab=VPIN}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l48 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1600 210 0 0 0.25 0.25 {layer=13}
T {hold and clamp of INP} 1600 224 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1500 360 0 0 {name=MPHP model=sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l50 lab=HPB}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l51 lab=VPIN}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l52 lab=VDD}
T {w=0.3u l=0.45u ng=1} 1600 330 0 0 0.25 0.25 {layer=13}
T {matches MNHP} 1600 344 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1500 480 0 0 {name=MNHN model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l53 lab=INN}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l54 lab=HN}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l55 lab=VPIN}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l56 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1600 450 0 0 0.25 0.25 {layer=13}
T {hold and clamp of INN} 1600 464 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1500 600 0 0 {name=MPHN model=sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l57 lab=INN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 lab=HNB}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l59 lab=VPIN}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l60 lab=VDD}
T {w=0.3u l=0.45u ng=1} 1600 570 0 0 0.25 0.25 {layer=13}
T {matches MNHN} 1600 584 0 0 0.25 0.25 {}
T {DRIVERS
Two inverters a control give both phases with equal delay from the same edge.} 1860 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1940 220 0 0 {name=MD1N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1960 190 0 1 {name=l61 lab=IPB}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l62 lab=INJ_P}
C {devices/lab_pin.sym} 1960 250 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1960 220 0 1 {name=l64 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2040 190 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 204 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1940 340 0 0 {name=MD1P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1960 370 0 0 {name=l65 lab=IPB}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l66 lab=INJ_P}
C {devices/lab_pin.sym} 1960 310 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1960 340 0 1 {name=l68 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2040 310 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 324 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1940 460 0 0 {name=MD2N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1960 430 0 1 {name=l69 lab=IP}
C {devices/lab_pin.sym} 1920 460 0 0 {name=l70 lab=IPB}
C {devices/lab_pin.sym} 1960 490 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1960 460 0 1 {name=l72 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2040 430 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 444 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1940 580 0 0 {name=MD2P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1960 610 0 0 {name=l73 lab=IP}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l74 lab=IPB}
C {devices/lab_pin.sym} 1960 550 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1960 580 0 1 {name=l76 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2040 550 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 564 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1940 700 0 0 {name=MD3N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1960 670 0 1 {name=l77 lab=INB}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l78 lab=INJ_N}
C {devices/lab_pin.sym} 1960 730 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1960 700 0 1 {name=l80 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2040 670 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 684 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1940 820 0 0 {name=MD3P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1960 850 0 0 {name=l81 lab=INB}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l82 lab=INJ_N}
C {devices/lab_pin.sym} 1960 790 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1960 820 0 1 {name=l84 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2040 790 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2040 804 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2320 220 0 0 {name=MD4N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 2340 190 0 1 {name=l85 lab=IN}
C {devices/lab_pin.sym} 2300 220 0 0 {name=l86 lab=INB}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2340 220 0 1 {name=l88 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2420 190 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 204 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 340 0 0 {name=MD4P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2340 370 0 0 {name=l89 lab=IN}
C {devices/lab_pin.sym} 2300 340 0 0 {name=l90 lab=INB}
C {devices/lab_pin.sym} 2340 310 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2340 340 0 1 {name=l92 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2420 310 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 324 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2320 460 0 0 {name=MD5N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 2340 430 0 1 {name=l93 lab=HPB}
C {devices/lab_pin.sym} 2300 460 0 0 {name=l94 lab=HOLD_P}
C {devices/lab_pin.sym} 2340 490 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2340 460 0 1 {name=l96 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2420 430 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 444 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 580 0 0 {name=MD5P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2340 610 0 0 {name=l97 lab=HPB}
C {devices/lab_pin.sym} 2300 580 0 0 {name=l98 lab=HOLD_P}
C {devices/lab_pin.sym} 2340 550 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2340 580 0 1 {name=l100 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2420 550 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 564 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2320 700 0 0 {name=MD6N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 2340 670 0 1 {name=l101 lab=HP}
C {devices/lab_pin.sym} 2300 700 0 0 {name=l102 lab=HPB}
C {devices/lab_pin.sym} 2340 730 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2340 700 0 1 {name=l104 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2420 670 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 684 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 820 0 0 {name=MD6P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2340 850 0 0 {name=l105 lab=HP}
C {devices/lab_pin.sym} 2300 820 0 0 {name=l106 lab=HPB}
C {devices/lab_pin.sym} 2340 790 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2340 820 0 1 {name=l108 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2420 790 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2420 804 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2700 220 0 0 {name=MD7N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l109 lab=HNB}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l110 lab=HOLD_N}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l112 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2800 190 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2800 204 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2700 340 0 0 {name=MD7P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l113 lab=HNB}
C {devices/lab_pin.sym} 2680 340 0 0 {name=l114 lab=HOLD_N}
C {devices/lab_pin.sym} 2720 310 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2720 340 0 1 {name=l116 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2800 310 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2800 324 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2700 460 0 0 {name=MD8N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l117 lab=HN}
C {devices/lab_pin.sym} 2680 460 0 0 {name=l118 lab=HNB}
C {devices/lab_pin.sym} 2720 490 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2720 460 0 1 {name=l120 lab=VSS}
T {w=0.3u l=0.13u ng=1} 2800 430 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2800 444 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2700 580 0 0 {name=MD8P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2720 610 0 0 {name=l121 lab=HN}
C {devices/lab_pin.sym} 2680 580 0 0 {name=l122 lab=HNB}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l124 lab=VDD}
T {w=0.6u l=0.13u ng=1} 2800 550 0 0 0.25 0.25 {layer=13}
T {logic inverter} 2800 564 0 0 0.25 0.25 {}
T {IDLE DECODE} 2980 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 3060 200 0 0 {name=MD9N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3080 170 0 1 {name=l125 lab=ID}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l126 lab=IP}
C {devices/lab_pin.sym} 3080 230 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3080 200 0 1 {name=l128 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3160 170 0 0 0.25 0.25 {layer=13}
T {NOR of the two injections} 3160 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3060 320 0 0 {name=MD9M model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3080 290 0 1 {name=l129 lab=ID}
C {devices/lab_pin.sym} 3040 320 0 0 {name=l130 lab=IN}
C {devices/lab_pin.sym} 3080 350 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3080 320 0 1 {name=l132 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3160 290 0 0 0.25 0.25 {layer=13}
T {second NOR input} 3160 304 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3060 440 0 0 {name=MD9P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3080 470 0 0 {name=l133 lab=ID9}
C {devices/lab_pin.sym} 3040 440 0 0 {name=l134 lab=IP}
C {devices/lab_pin.sym} 3080 410 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 3080 440 0 1 {name=l136 lab=VDD}
T {w=1.2u l=0.13u ng=1} 3160 410 0 0 0.25 0.25 {layer=13}
T {series pair, twice the inverter width} 3160 424 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3060 560 0 0 {name=MD9Q model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3080 590 0 0 {name=l137 lab=ID}
C {devices/lab_pin.sym} 3040 560 0 0 {name=l138 lab=IN}
C {devices/lab_pin.sym} 3080 530 0 1 {name=l139 lab=ID9}
C {devices/lab_pin.sym} 3080 560 0 1 {name=l140 lab=VDD}
T {w=1.2u l=0.13u ng=1} 3160 530 0 0 0.25 0.25 {layer=13}
T {series pair} 3160 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3060 680 0 0 {name=MD0N model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3080 650 0 1 {name=l141 lab=IDB}
C {devices/lab_pin.sym} 3040 680 0 0 {name=l142 lab=ID}
C {devices/lab_pin.sym} 3080 710 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3080 680 0 1 {name=l144 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3160 650 0 0 0.25 0.25 {layer=13}
T {logic inverter} 3160 664 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3060 800 0 0 {name=MD0P model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 3080 830 0 0 {name=l145 lab=IDB}
C {devices/lab_pin.sym} 3040 800 0 0 {name=l146 lab=ID}
C {devices/lab_pin.sym} 3080 770 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 3080 800 0 1 {name=l148 lab=VDD}
T {w=0.6u l=0.13u ng=1} 3160 770 0 0 0.25 0.25 {layer=13}
T {logic inverter} 3160 784 0 0 0.25 0.25 {}
T {BOOSTER ENABLE
A booster stays off while its pin is held, because near the output rails it over-cancels
that pin, which the hold switch holds through about 10 MOhm only.} 3460 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 3560 200 0 0 {name=MDAN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3580 170 0 1 {name=l149 lab=ENI}
C {devices/lab_pin.sym} 3540 200 0 0 {name=l150 lab=BST_EN}
C {devices/lab_pin.sym} 3580 230 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 3580 200 0 1 {name=l152 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3660 170 0 0 0.25 0.25 {layer=13}
T {logic inverter} 3660 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3560 320 0 0 {name=MDAP model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 3580 350 0 0 {name=l153 lab=ENI}
C {devices/lab_pin.sym} 3540 320 0 0 {name=l154 lab=BST_EN}
C {devices/lab_pin.sym} 3580 290 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 3580 320 0 1 {name=l156 lab=VDD}
T {w=0.6u l=0.13u ng=1} 3660 290 0 0 0.25 0.25 {layer=13}
T {logic inverter} 3660 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3560 440 0 0 {name=MDBN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3580 410 0 1 {name=l189 lab=EN_P}
C {devices/lab_pin.sym} 3540 440 0 0 {name=l190 lab=ENI}
C {devices/lab_pin.sym} 3580 470 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3580 440 0 1 {name=l192 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3660 410 0 0 0.25 0.25 {layer=13}
T {NOR: INP booster off while INN is injected} 3660 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3560 560 0 0 {name=MDBM model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3580 530 0 1 {name=l193 lab=EN_P}
C {devices/lab_pin.sym} 3540 560 0 0 {name=l194 lab=INJ_N}
C {devices/lab_pin.sym} 3580 590 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 3580 560 0 1 {name=l196 lab=VSS}
T {w=0.3u l=0.13u ng=1} 3660 530 0 0 0.25 0.25 {layer=13}
T {second NOR input} 3660 544 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3560 680 0 0 {name=MDBP model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3580 710 0 0 {name=l197 lab=EN_P_S}
C {devices/lab_pin.sym} 3540 680 0 0 {name=l198 lab=ENI}
C {devices/lab_pin.sym} 3580 650 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 3580 680 0 1 {name=l200 lab=VDD}
T {w=1.2u l=0.13u ng=1} 3660 650 0 0 0.25 0.25 {layer=13}
T {series pair, twice the inverter width} 3660 664 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3560 800 0 0 {name=MDBQ model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3580 830 0 0 {name=l201 lab=EN_P}
C {devices/lab_pin.sym} 3540 800 0 0 {name=l202 lab=INJ_N}
C {devices/lab_pin.sym} 3580 770 0 1 {name=l203 lab=EN_P_S}
C {devices/lab_pin.sym} 3580 800 0 1 {name=l204 lab=VDD}
T {w=1.2u l=0.13u ng=1} 3660 770 0 0 0.25 0.25 {layer=13}
T {series pair} 3660 784 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3940 200 0 0 {name=MDCN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3960 170 0 1 {name=l205 lab=EN_P_B}
C {devices/lab_pin.sym} 3920 200 0 0 {name=l206 lab=EN_P}
C {devices/lab_pin.sym} 3960 230 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 3960 200 0 1 {name=l208 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4040 170 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4040 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3940 320 0 0 {name=MDCP model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 3960 350 0 0 {name=l209 lab=EN_P_B}
C {devices/lab_pin.sym} 3920 320 0 0 {name=l210 lab=EN_P}
C {devices/lab_pin.sym} 3960 290 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 3960 320 0 1 {name=l212 lab=VDD}
T {w=0.6u l=0.13u ng=1} 4040 290 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4040 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3940 440 0 0 {name=MDFN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3960 410 0 1 {name=l213 lab=EN_N}
C {devices/lab_pin.sym} 3920 440 0 0 {name=l214 lab=ENI}
C {devices/lab_pin.sym} 3960 470 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 3960 440 0 1 {name=l216 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4040 410 0 0 0.25 0.25 {layer=13}
T {NOR: INN booster off while INP is injected} 4040 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3940 560 0 0 {name=MDFM model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 3960 530 0 1 {name=l217 lab=EN_N}
C {devices/lab_pin.sym} 3920 560 0 0 {name=l218 lab=INJ_P}
C {devices/lab_pin.sym} 3960 590 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3960 560 0 1 {name=l220 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4040 530 0 0 0.25 0.25 {layer=13}
T {second NOR input} 4040 544 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3940 680 0 0 {name=MDFP model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3960 710 0 0 {name=l221 lab=EN_N_S}
C {devices/lab_pin.sym} 3920 680 0 0 {name=l222 lab=ENI}
C {devices/lab_pin.sym} 3960 650 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 3960 680 0 1 {name=l224 lab=VDD}
T {w=1.2u l=0.13u ng=1} 4040 650 0 0 0.25 0.25 {layer=13}
T {series pair, twice the inverter width} 4040 664 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3940 800 0 0 {name=MDFQ model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {devices/lab_pin.sym} 3960 830 0 0 {name=l225 lab=EN_N}
C {devices/lab_pin.sym} 3920 800 0 0 {name=l226 lab=INJ_P}
C {devices/lab_pin.sym} 3960 770 0 1 {name=l227 lab=EN_N_S}
C {devices/lab_pin.sym} 3960 800 0 1 {name=l228 lab=VDD}
T {w=1.2u l=0.13u ng=1} 4040 770 0 0 0.25 0.25 {layer=13}
T {series pair} 4040 784 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4320 200 0 0 {name=MDGN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4340 170 0 1 {name=l229 lab=EN_N_B}
C {devices/lab_pin.sym} 4300 200 0 0 {name=l230 lab=EN_N}
C {devices/lab_pin.sym} 4340 230 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 4340 200 0 1 {name=l232 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4420 170 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4420 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4320 320 0 0 {name=MDGP model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 4340 350 0 0 {name=l233 lab=EN_N_B}
C {devices/lab_pin.sym} 4300 320 0 0 {name=l234 lab=EN_N}
C {devices/lab_pin.sym} 4340 290 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 4340 320 0 1 {name=l236 lab=VDD}
T {w=0.6u l=0.13u ng=1} 4420 290 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4420 304 0 0 0.25 0.25 {}
T {SETTLE COMMAND} 4600 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 4680 200 0 0 {name=MDDN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4700 170 0 1 {name=l173 lab=SET}
C {devices/lab_pin.sym} 4660 200 0 0 {name=l174 lab=RST_N}
C {devices/lab_pin.sym} 4700 230 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4700 200 0 1 {name=l176 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4780 170 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4780 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4680 320 0 0 {name=MDDP model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 4700 350 0 0 {name=l177 lab=SET}
C {devices/lab_pin.sym} 4660 320 0 0 {name=l178 lab=RST_N}
C {devices/lab_pin.sym} 4700 290 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 4700 320 0 1 {name=l180 lab=VDD}
T {w=0.6u l=0.13u ng=1} 4780 290 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4780 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4680 440 0 0 {name=MDEN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 4700 410 0 1 {name=l181 lab=SET_B}
C {devices/lab_pin.sym} 4660 440 0 0 {name=l182 lab=SET}
C {devices/lab_pin.sym} 4700 470 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 4700 440 0 1 {name=l184 lab=VSS}
T {w=0.3u l=0.13u ng=1} 4780 410 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4780 424 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4680 560 0 0 {name=MDEP model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 4700 590 0 0 {name=l185 lab=SET_B}
C {devices/lab_pin.sym} 4660 560 0 0 {name=l186 lab=SET}
C {devices/lab_pin.sym} 4700 530 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 4700 560 0 1 {name=l188 lab=VDD}
T {w=0.6u l=0.13u ng=1} 4780 530 0 0 0.25 0.25 {layer=13}
T {logic inverter} 4780 544 0 0 0.25 0.25 {}
