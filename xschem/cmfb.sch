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
the differential swing cancels there.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 220 240 0 0 {name=MA1 model=sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 210 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} 200 240 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 240 270 0 0 {name=l3 lab=SA}
C {devices/lab_pin.sym} 240 240 0 1 {name=l4 lab=VSS}
T {w=1u l=2u ng=1} 320 210 0 0 0.25 0.25 {layer=13}
T {50 nA, weak inversion, linear over +/-50 mV} 320 224 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 360 0 0 {name=MA2 model=sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 330 0 1 {name=l5 lab=D2}
C {devices/lab_pin.sym} 200 360 0 0 {name=l6 lab=VCM}
C {devices/lab_pin.sym} 240 390 0 0 {name=l7 lab=SA}
C {devices/lab_pin.sym} 240 360 0 1 {name=l8 lab=VSS}
T {w=1u l=2u ng=1} 320 330 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 344 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 480 0 0 {name=MB1 model=sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 450 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 200 480 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 240 510 0 0 {name=l11 lab=SB}
C {devices/lab_pin.sym} 240 480 0 1 {name=l12 lab=VSS}
T {w=1u l=2u ng=1} 320 450 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 464 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 220 600 0 0 {name=MB2 model=sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 240 570 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 200 600 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 240 630 0 0 {name=l15 lab=SB}
C {devices/lab_pin.sym} 240 600 0 1 {name=l16 lab=VSS}
T {w=1u l=2u ng=1} 320 570 0 0 0.25 0.25 {layer=13}
T {matches MA1} 320 584 0 0 0.25 0.25 {}
T {TAILS} 940 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1020 200 0 0 {name=MTA model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l17 lab=SA}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l18 lab=VBNC}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l20 lab=VSS}
T {w=1u l=4u ng=1} 1120 170 0 0 0.25 0.25 {layer=13}
T {100 nA, bias unit} 1120 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1020 320 0 0 {name=MTB model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l21 lab=SB}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l24 lab=VSS}
T {w=1u l=4u ng=1} 1120 290 0 0 0.25 0.25 {layer=13}
T {100 nA, bias unit} 1120 304 0 0 0.25 0.25 {}
T {LOADS} 1300 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1360 200 0 0 {name=ML1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l28 lab=VDD}
T {w=1u l=2u ng=1} 1460 170 0 0 0.25 0.25 {layer=13}
T {diode, 100 nA at balance} 1460 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1360 320 0 0 {name=ML2 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l30 lab=D2}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l32 lab=VDD}
T {w=1u l=2u ng=1} 1460 290 0 0 0.25 0.25 {layer=13}
T {matches ML1} 1460 304 0 0 0.25 0.25 {}
T {OUTPUT MIRROR} 1680 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1760 200 0 0 {name=MM model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l33 lab=VCMFB}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l36 lab=VDD}
T {w=1u l=2u ng=1} 1860 170 0 0 0.25 0.25 {layer=13}
T {copies D1 one to one} 1860 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1760 320 0 0 {name=MD model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l37 lab=VCMFB}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l38 lab=VCMFB}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l40 lab=VSS}
T {w=1u l=4u ng=1} 1860 290 0 0 0.25 0.25 {layer=13}
T {diode, MNT2 in the OTA is 8x} 1860 304 0 0 0.25 0.25 {}
