v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=INP_S}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=INN_S}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=GPP}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=GPN}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=M}
C {sg13g2_pr/cap_cmim.sym} 220 200 0 0 {name=CIP[99:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 lab=INP_S}
T {100 x 100 fF} 320 170 0 0 0.25 0.25 {layer=13}
T {Cin 10 pF of INP, bottom plate on the summing node} 320 184 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 360 0 0 {name=CIN[99:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 220 390 0 0 {name=l4 lab=INN_S}
T {100 x 100 fF} 320 330 0 0 0.25 0.25 {layer=13}
T {Cin 10 pF of INN, bottom plate on the summing node} 320 344 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 520 0 0 {name=CFP model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 490 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 220 550 0 0 {name=l6 lab=INP_S}
T {1 x 100 fF} 320 490 0 0 0.25 0.25 {layer=13}
T {Cf 100 fF, sets the gain of 100 with Cin} 320 504 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 680 0 0 {name=CFN model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 650 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 220 710 0 0 {name=l8 lab=INN_S}
T {1 x 100 fF} 320 650 0 0 0.25 0.25 {layer=13}
T {Cf 100 fF, sets the gain of 100 with Cin} 320 664 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 840 0 0 {name=CCP[49:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l9 lab=GPP}
C {devices/lab_pin.sym} 220 870 0 0 {name=l10 lab=INP_S}
T {50 x 100 fF} 320 810 0 0 0.25 0.25 {layer=13}
T {Cc 5 pF to the PMOS gate, 20x its gate capacitance} 320 824 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 1000 0 0 {name=CCN[49:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 970 0 0 {name=l11 lab=GPN}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l12 lab=INN_S}
T {50 x 100 fF} 320 970 0 0 0.25 0.25 {layer=13}
T {Cc 5 pF to the PMOS gate, 20x its gate capacitance} 320 984 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 1160 0 0 {name=CMP[9:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l13 lab=INP_S}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l14 lab=M}
T {10 x 100 fF} 320 1130 0 0 0.25 0.25 {layer=13}
T {Ccm 1 pF of the input common-mode loop, bottom plate on M} 320 1144 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 1320 0 0 {name=CMN[9:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l15 lab=INN_S}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l16 lab=M}
T {10 x 100 fF} 320 1290 0 0 0.25 0.25 {layer=13}
T {Ccm 1 pF of the input common-mode loop, bottom plate on M} 320 1304 0 0 0.25 0.25 {}
