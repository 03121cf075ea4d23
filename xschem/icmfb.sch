v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt icmfb} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=TN}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=A}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=M}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=VCM}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=VCP}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=VBNT}
C {devices/iopin.sym} 0 360 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 400 0 0 {name=p9 lab=VSS}
T {TAIL} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 220 200 0 0 {name=MT model=sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {devices/lab_pin.sym} 240 170 0 1 {name=l1 lab=TI}
C {devices/lab_pin.sym} 200 200 0 0 {name=l2 lab=VBNT}
C {devices/lab_pin.sym} 240 230 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 240 200 0 1 {name=l4 lab=VSS}
T {w=2u l=4u ng=1} 320 170 0 0 0.25 0.25 {layer=13}
T {200 nA, twice the bias unit} 320 184 0 0 0.25 0.25 {}
T {INPUT PAIR
Both devices match the OTA's NMOS input at its current density, so the pair
shares the OTA's headroom at VCM.} 840 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos_hv.sym} 920 240 0 0 {name=M1 model=sg13_hv_nmos w=4u l=5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 940 210 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 900 240 0 0 {name=l6 lab=VCM}
C {devices/lab_pin.sym} 940 270 0 0 {name=l7 lab=TI}
C {devices/lab_pin.sym} 940 240 0 1 {name=l8 lab=VSS}
T {w=4u l=5u ng=1} 1020 210 0 0 0.25 0.25 {layer=13}
T {reference side, 100 nA} 1020 224 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 920 360 0 0 {name=M2 model=sg13_hv_nmos w=4u l=5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 940 330 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} 900 360 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 940 390 0 0 {name=l11 lab=TI}
C {devices/lab_pin.sym} 940 360 0 1 {name=l12 lab=VSS}
T {w=4u l=5u ng=1} 1020 330 0 0 0.25 0.25 {layer=13}
T {thick oxide: A is a teraohm node} 1020 344 0 0 0.25 0.25 {}
T {NMOS CASCODES} 1540 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1620 200 0 0 {name=MC1 model=sg13_lv_nmos w=0.2u l=1u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l13 lab=D1}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l14 lab=VCN}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l15 lab=N1}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l16 lab=VSS}
T {w=0.2u l=1u ng=1} 1720 170 0 0 0.25 0.25 {layer=13}
T {1/10 of the OTA cascode, gate VCN} 1720 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1620 320 0 0 {name=MC2 model=sg13_lv_nmos w=0.2u l=1u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 1640 290 0 1 {name=l17 lab=M}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 1640 350 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 1640 320 0 1 {name=l20 lab=VSS}
T {w=0.2u l=1u ng=1} 1720 290 0 0 0.25 0.25 {layer=13}
T {matches MC1} 1720 304 0 0 0.25 0.25 {}
T {PMOS CASCODE MIRROR} 2240 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 2320 200 0 0 {name=ML1 model=sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2340 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l22 lab=D1}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l23 lab=P1}
C {devices/lab_pin.sym} 2340 200 0 1 {name=l24 lab=VDD}
T {w=1u l=4u ng=1} 2420 170 0 0 0.25 0.25 {layer=13}
T {mirror, long for matching} 2420 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 320 0 0 {name=ML2 model=sg13_lv_pmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2340 290 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2300 320 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 2340 350 0 0 {name=l27 lab=P2}
C {devices/lab_pin.sym} 2340 320 0 1 {name=l28 lab=VDD}
T {w=1u l=4u ng=1} 2420 290 0 0 0.25 0.25 {layer=13}
T {matches ML1} 2420 304 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 440 0 0 {name=MQ1 model=sg13_lv_pmos w=1.6u l=1u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06}
C {devices/lab_pin.sym} 2340 410 0 1 {name=l29 lab=P1}
C {devices/lab_pin.sym} 2300 440 0 0 {name=l30 lab=VCP}
C {devices/lab_pin.sym} 2340 470 0 0 {name=l31 lab=D1}
C {devices/lab_pin.sym} 2340 440 0 1 {name=l32 lab=VDD}
T {w=1.6u l=1u ng=1} 2420 410 0 0 0.25 0.25 {layer=13}
T {1/10 of the OTA cascode, gate VCP} 2420 424 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2320 560 0 0 {name=MQ2 model=sg13_lv_pmos w=1.6u l=1u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06}
C {devices/lab_pin.sym} 2340 530 0 1 {name=l33 lab=P2}
C {devices/lab_pin.sym} 2300 560 0 0 {name=l34 lab=VCP}
C {devices/lab_pin.sym} 2340 590 0 0 {name=l35 lab=M}
C {devices/lab_pin.sym} 2340 560 0 1 {name=l36 lab=VDD}
T {w=1.6u l=1u ng=1} 2420 530 0 0 0.25 0.25 {layer=13}
T {matches MQ1} 2420 544 0 0 0.25 0.25 {}
T {SENSE CAPACITOR} 2940 80 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3020 200 0 0 {name=CS[39:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l38 lab=TN}
T {40 x 100 fF} 3120 170 0 0 0.25 0.25 {layer=13}
T {Cs 4 pF, bottom plate on the tail node} 3120 184 0 0 0.25 0.25 {}
T {FEEDBACK CAPACITOR} 3640 80 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3720 200 0 0 {name=CFB model=cap_cmim w=1.6e-06 l=1.6e-06 m=1}
C {devices/lab_pin.sym} 3720 170 0 0 {name=l39 lab=A}
C {devices/lab_pin.sym} 3720 230 0 0 {name=l40 lab=M}
T {1 x 1.6u x 1.6u} 3820 170 0 0 0.25 0.25 {layer=13}
T {about 4 fF, Cs/Cfb near 1000 sets the gain below 200 Hz} 3820 184 0 0 0.25 0.25 {}
