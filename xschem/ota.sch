v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt ota} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=INP_S}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=INN_S}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=GPP}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=GPN}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=VCMFB}
C {devices/iopin.sym} 0 600 0 0 {name=p14 lab=TN}
C {devices/iopin.sym} 0 360 0 0 {name=p8 lab=VBPT}
C {devices/iopin.sym} 0 400 0 0 {name=p9 lab=VBNT}
C {devices/iopin.sym} 0 440 0 0 {name=p10 lab=VCP}
C {devices/iopin.sym} 0 480 0 0 {name=p11 lab=VCN}
C {devices/iopin.sym} 0 520 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 560 0 0 {name=p13 lab=VSS}
T {PMOS INPUT PAIR
There is no top tail. The pair's sources sit at VDD and VBP from the thick-oxide
replica in bias sets its current, so the CMFB on the bottom tail takes up the
difference between the two sides. VBPT stays a port and is not used here.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos_hv.sym} 220 260 0 0 {name=MP1 model=sg13_hv_pmos w=40u l=4u ng=10 as=8.16e-12 ad=6.8e-12 ps=5.208e-05 pd=4.34e-05}
C {devices/lab_pin.sym} 240 290 0 0 {name=l1 lab=DP1}
C {devices/lab_pin.sym} 200 260 0 0 {name=l2 lab=GPP}
C {devices/lab_pin.sym} 240 230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 240 260 0 1 {name=l4 lab=VDD}
T {w=40u l=4u ng=10} 320 230 0 0 0.25 0.25 {layer=13}
T {thick oxide: no gate current on a coupled gate,
1 uA, 4 um fingers like the VBP replica} 320 244 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 220 380 0 0 {name=MP2 model=sg13_hv_pmos w=40u l=4u ng=10 as=8.16e-12 ad=6.8e-12 ps=5.208e-05 pd=4.34e-05}
C {devices/lab_pin.sym} 240 410 0 0 {name=l5 lab=DP2}
C {devices/lab_pin.sym} 200 380 0 0 {name=l6 lab=GPN}
C {devices/lab_pin.sym} 240 350 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 240 380 0 1 {name=l8 lab=VDD}
T {w=40u l=4u ng=10} 320 350 0 0 0.25 0.25 {layer=13}
T {matches MP1} 320 364 0 0 0.25 0.25 {}
T {PMOS CASCODES} 1180 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1260 200 0 0 {name=MPC1 model=sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l10 lab=VCP}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l11 lab=DP1}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l12 lab=VDD}
T {w=16u l=1u ng=2} 1360 170 0 0 0.25 0.25 {layer=13}
T {wide for a low Vdsat at slow} 1360 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 1260 320 0 0 {name=MPC2 model=sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l14 lab=VCP}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l15 lab=DP2}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l16 lab=VDD}
T {w=16u l=1u ng=2} 1360 290 0 0 0.25 0.25 {layer=13}
T {matches MPC1} 1360 304 0 0 0.25 0.25 {}
T {NMOS CASCODES} 1600 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1680 200 0 0 {name=MNC1 model=sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l19 lab=DN1}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VSS}
T {w=4u l=1u ng=1} 1780 170 0 0 0.25 0.25 {layer=13}
T {VCN sits at VCM, so the input pair keeps
VGS_n less this VGS} 1780 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1680 320 0 0 {name=MNC2 model=sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l23 lab=DN2}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l24 lab=VSS}
T {w=4u l=1u ng=1} 1780 290 0 0 0.25 0.25 {layer=13}
T {matches MNC1} 1780 304 0 0 0.25 0.25 {}
T {NMOS INPUT PAIR
The gates are the summing nodes and take the output common mode through Rf.
Thin-oxide gates leak about 0.2 pA/um2, whose shot noise alone would exceed the noise
budget, so both input pairs are thick-oxide devices. The pair is wide to run deep in
weak inversion, which keeps VGS_n and so VCM low enough for the PMOS side at slow.} 1960 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos_hv.sym} 2040 300 0 0 {name=MN1 model=sg13_hv_nmos w=400u l=2.5u ng=40 as=7.14e-11 ad=6.8e-11 ps=4.3428e-04 pd=4.136e-04}
C {devices/lab_pin.sym} 2060 270 0 1 {name=l25 lab=DN1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l26 lab=INP_S}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l27 lab=TN}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l28 lab=VSS}
T {w=400u l=2.5u ng=40} 2140 270 0 0 0.25 0.25 {layer=13}
T {thick oxide, 1 uA, gm/Id near 27,
1000 um2 for flicker} 2140 284 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 2040 420 0 0 {name=MN2 model=sg13_hv_nmos w=400u l=2.5u ng=40 as=7.14e-11 ad=6.8e-11 ps=4.3428e-04 pd=4.136e-04}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l29 lab=DN2}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l30 lab=INN_S}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l31 lab=TN}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l32 lab=VSS}
T {w=400u l=2.5u ng=40} 2140 390 0 0 0.25 0.25 {layer=13}
T {matches MN1} 2140 404 0 0 0.25 0.25 {}
T {BOTTOM TAIL} 2860 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 2940 200 0 0 {name=MNT1 model=sg13_lv_nmos w=12u l=4u ng=12 as=2.38e-12 ad=2.04e-12 ps=1.876e-05 pd=1.608e-05}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l33 lab=TN}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l34 lab=VBNT}
C {devices/lab_pin.sym} 2960 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l36 lab=VSS}
T {w=12u l=4u ng=12} 3040 170 0 0 0.25 0.25 {layer=13}
T {fixed 1.2 uA, 12x the bias unit in 1 um
fingers like MR0} 3040 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2940 320 0 0 {name=MNT2 model=sg13_lv_nmos w=8u l=4u ng=8 as=1.7e-12 ad=1.36e-12 ps=1.34e-05 pd=1.072e-05}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l37 lab=TN}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l38 lab=VCMFB}
C {devices/lab_pin.sym} 2960 350 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l40 lab=VSS}
T {w=8u l=4u ng=8} 3040 290 0 0 0.25 0.25 {layer=13}
T {0.8 uA under common-mode control, range for
the top-to-bottom mismatch} 3040 304 0 0 0.25 0.25 {}
T {OUTPUT CAPACITORS
Thirty-four units a side set GBW near 1.45 MHz, which keeps R_amp below the booster's Rn.} 3400 80 0 0 0.35 0.35 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3480 220 0 0 {name=COP[33:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 3480 190 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l42 lab=VSS}
T {34 x w=8.11u l=8.11u} 3580 190 0 0 0.25 0.25 {layer=13}
T {100 fF unit} 3580 204 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4160 460 0 0 {name=CON[33:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 4160 430 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 4160 490 0 0 {name=l44 lab=VSS}
T {34 x w=8.11u l=8.11u} 4260 430 0 0 0.25 0.25 {layer=13}
T {100 fF unit} 4260 444 0 0 0.25 0.25 {}
