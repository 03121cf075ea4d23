v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=XP}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=SAP}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=SBP}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=SAN}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=SBN}
C {sg13g2_pr/cap_cmim.sym} 220 200 0 0 {name=CBP[197:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=XP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 lab=INP}
T {198 x 100 fF} 320 170 0 0 0.25 0.25 {layer=13}
T {Cb 19.8 pF, bottom plate on the pin, 1.8 times Cneg (the plan asks twice); its last units trim C_net in steps of 0.03 pF} 320 184 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 360 0 0 {name=CBN[197:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l3 lab=XN}
C {devices/lab_pin.sym} 220 390 0 0 {name=l4 lab=INN}
T {198 x 100 fF} 320 330 0 0 0.25 0.25 {layer=13}
T {Cb 19.8 pF, bottom plate on the pin, 1.8 times Cneg (the plan asks twice); its last units trim C_net in steps of 0.03 pF} 320 344 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 520 0 0 {name=CNP[70:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 490 0 0 {name=l5 lab=SAP}
C {devices/lab_pin.sym} 220 550 0 0 {name=l6 lab=SBP}
T {71 x 100 fF} 320 490 0 0 0.25 0.25 {layer=13}
T {Cn 7.1 pF, Cneg = Cb Cn/(Cb - Cn), centred on the extracted C_net of the three drives at the three corners and their supply and temperature crossings, pads and ESD included} 320 504 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 220 680 0 0 {name=CNN[70:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 220 650 0 0 {name=l7 lab=SAN}
C {devices/lab_pin.sym} 220 710 0 0 {name=l8 lab=SBN}
T {71 x 100 fF} 320 650 0 0 0.25 0.25 {layer=13}
T {Cn 7.1 pF, Cneg = Cb Cn/(Cb - Cn), centred on the extracted C_net of the three drives at the three corners and their supply and temperature crossings, pads and ESD included} 320 664 0 0 0.25 0.25 {}
