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
C {devices/iopin.sym} 0 600 0 0 {name=p14 lab=VPR}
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
The diode replicates the OTA's NMOS input at its current density and finger width.
The tail's drop is a triode resistor rather than a diode, because a weak-inversion
diode drops most when cold, where the thick-oxide VGS leaves the PMOS side of the
stack the least room. It is sized for 50 mV of margin on the tail at slow.} 680 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 760 260 0 0 {name=MC1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 780 290 0 0 {name=l201 lab=VCM}
C {devices/lab_pin.sym} 740 260 0 0 {name=l202 lab=VBPT}
C {devices/lab_pin.sym} 780 230 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 780 260 0 1 {name=l204 lab=VDD}
T {w=1u l=2u ng=1} 860 230 0 0 0.25 0.25 {layer=13}
T {100 nA} 860 244 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 760 380 0 0 {name=MC2 model=sg13_hv_nmos w=40u l=2.5u ng=4 as=1.02e-11 ad=6.8e-12 ps=6.204e-05 pd=4.136e-05}
C {devices/lab_pin.sym} 780 350 0 1 {name=l205 lab=VCM}
C {devices/lab_pin.sym} 740 380 0 0 {name=l206 lab=VCM}
C {devices/lab_pin.sym} 780 410 0 0 {name=l207 lab=VCL}
C {devices/lab_pin.sym} 780 380 0 1 {name=l208 lab=VSS}
T {w=40u l=2.5u ng=4} 860 350 0 0 0.25 0.25 {layer=13}
T {input replica, 1/10 of MN1} 860 364 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 500 0 0 {name=MC3 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 470 0 1 {name=l209 lab=VCL}
C {devices/lab_pin.sym} 740 500 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 780 530 0 0 {name=l211 lab=VC4}
C {devices/lab_pin.sym} 780 500 0 1 {name=l212 lab=VSS}
T {w=0.15u l=10u ng=1} 860 470 0 0 0.25 0.25 {layer=13}
T {triode, tail drop about 0.16 V at slow} 860 484 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 620 0 0 {name=MC4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 590 0 1 {name=l213 lab=VC4}
C {devices/lab_pin.sym} 740 620 0 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 780 650 0 0 {name=l215 lab=VC5}
C {devices/lab_pin.sym} 780 620 0 1 {name=l216 lab=VSS}
T {w=0.15u l=10u ng=1} 860 590 0 0 0.25 0.25 {layer=13}
T {series} 860 604 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 740 0 0 {name=MC5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 710 0 1 {name=l217 lab=VC5}
C {devices/lab_pin.sym} 740 740 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 780 770 0 0 {name=l219 lab=VC6}
C {devices/lab_pin.sym} 780 740 0 1 {name=l220 lab=VSS}
T {w=0.15u l=10u ng=1} 860 710 0 0 0.25 0.25 {layer=13}
T {series} 860 724 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 860 0 0 {name=MC6 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 830 0 1 {name=l221 lab=VC6}
C {devices/lab_pin.sym} 740 860 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 780 890 0 0 {name=l223 lab=VC7}
C {devices/lab_pin.sym} 780 860 0 1 {name=l224 lab=VSS}
T {w=0.15u l=10u ng=1} 860 830 0 0 0.25 0.25 {layer=13}
T {series} 860 844 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 980 0 0 {name=MC7 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 950 0 1 {name=l225 lab=VC7}
C {devices/lab_pin.sym} 740 980 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l227 lab=VC8}
C {devices/lab_pin.sym} 780 980 0 1 {name=l228 lab=VSS}
T {w=0.15u l=10u ng=1} 860 950 0 0 0.25 0.25 {layer=13}
T {series} 860 964 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 760 1100 0 0 {name=MC8 model=sg13_lv_nmos w=0.15u l=5u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l229 lab=VC8}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l232 lab=VSS}
T {w=0.15u l=5u ng=1} 860 1070 0 0 0.25 0.25 {layer=13}
T {series: L 55u} 860 1084 0 0 0.25 0.25 {}
T {VPIN} 1580 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1660 200 0 0 {name=MI1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l233 lab=VPIN}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l234 lab=VBPT}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l236 lab=VDD}
T {w=1u l=2u ng=1} 1760 170 0 0 0.25 0.25 {layer=13}
T {100 nA, own branch so injection leaves VCM quiet} 1760 184 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1660 320 0 0 {name=MI2 model=sg13_hv_nmos w=40u l=2.5u ng=4 as=1.02e-11 ad=6.8e-12 ps=6.204e-05 pd=4.136e-05}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l237 lab=VPIN}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l238 lab=VPIN}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l239 lab=VPL}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l240 lab=VSS}
T {w=40u l=2.5u ng=4} 1760 290 0 0 0.25 0.25 {layer=13}
T {matches MC2} 1760 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 440 0 0 {name=MI3 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 410 0 1 {name=l241 lab=VPL}
C {devices/lab_pin.sym} 1640 440 0 0 {name=l242 lab=VDD}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l243 lab=VI4}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l244 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 410 0 0 0.25 0.25 {layer=13}
T {triode, tail drop about 0.16 V at slow} 1760 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 560 0 0 {name=MI4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l245 lab=VI4}
C {devices/lab_pin.sym} 1640 560 0 0 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l247 lab=VI5}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l248 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 530 0 0 0.25 0.25 {layer=13}
T {series} 1760 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 680 0 0 {name=MI5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 650 0 1 {name=l249 lab=VI5}
C {devices/lab_pin.sym} 1640 680 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 1680 710 0 0 {name=l251 lab=VI6}
C {devices/lab_pin.sym} 1680 680 0 1 {name=l252 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 650 0 0 0.25 0.25 {layer=13}
T {series} 1760 664 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 800 0 0 {name=MI6 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l253 lab=VI6}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l255 lab=VI7}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l256 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 770 0 0 0.25 0.25 {layer=13}
T {series} 1760 784 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 920 0 0 {name=MI7 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 890 0 1 {name=l257 lab=VI7}
C {devices/lab_pin.sym} 1640 920 0 0 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l259 lab=VI8}
C {devices/lab_pin.sym} 1680 920 0 1 {name=l260 lab=VSS}
T {w=0.15u l=10u ng=1} 1760 890 0 0 0.25 0.25 {layer=13}
T {series} 1760 904 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1660 1040 0 0 {name=MI8 model=sg13_lv_nmos w=0.15u l=5u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 1680 1010 0 1 {name=l261 lab=VI8}
C {devices/lab_pin.sym} 1640 1040 0 0 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1680 1040 0 1 {name=l264 lab=VSS}
T {w=0.15u l=5u ng=1} 1760 1010 0 0 0.25 0.25 {layer=13}
T {series: L 55u} 1760 1024 0 0 0.25 0.25 {}
T {VBP
The replica sets the PMOS pair's current directly, since the pair has no top tail.} 2120 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 2200 200 0 0 {name=MP1 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l265 lab=VBP}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l266 lab=IREF}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l268 lab=VSS}
T {w=1u l=4u ng=1} 2300 170 0 0 0.25 0.25 {layer=13}
T {100 nA} 2300 184 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 2200 320 0 0 {name=MP2 model=sg13_hv_pmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l269 lab=VBP}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l270 lab=VBP}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l272 lab=VDD}
T {w=4u l=4u ng=1} 2300 290 0 0 0.25 0.25 {layer=13}
T {input replica, 1/10 of the OTA's MP1} 2300 304 0 0 0.25 0.25 {}
T {NMOS CASCODE GATE
A second VCM replica: the gate sits at the output common mode, so the NMOS cascode
keeps its own VGS and the input pair keeps the rest of VGS_n at every corner.} 2640 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 2720 200 0 0 {name=MN1 model=sg13_lv_pmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 2740 230 0 0 {name=l273 lab=VCN}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l274 lab=VBPT}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l276 lab=VDD}
T {w=1u l=2u ng=1} 2820 170 0 0 0.25 0.25 {layer=13}
T {100 nA} 2820 184 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 2720 320 0 0 {name=MN2 model=sg13_hv_nmos w=40u l=2.5u ng=4 as=1.02e-11 ad=6.8e-12 ps=6.204e-05 pd=4.136e-05}
C {devices/lab_pin.sym} 2740 290 0 1 {name=l277 lab=VCN}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l278 lab=VCN}
C {devices/lab_pin.sym} 2740 350 0 0 {name=l279 lab=N1}
C {devices/lab_pin.sym} 2740 320 0 1 {name=l280 lab=VSS}
T {w=40u l=2.5u ng=4} 2820 290 0 0 0.25 0.25 {layer=13}
T {matches MC2} 2820 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 440 0 0 {name=MN3 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 410 0 1 {name=l281 lab=N1}
C {devices/lab_pin.sym} 2700 440 0 0 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 2740 470 0 0 {name=l283 lab=N2}
C {devices/lab_pin.sym} 2740 440 0 1 {name=l284 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 410 0 0 0.25 0.25 {layer=13}
T {triode, tail drop about 0.16 V at slow} 2820 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 560 0 0 {name=MN4 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l285 lab=N2}
C {devices/lab_pin.sym} 2700 560 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 2740 590 0 0 {name=l287 lab=N3}
C {devices/lab_pin.sym} 2740 560 0 1 {name=l288 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 530 0 0 0.25 0.25 {layer=13}
T {series} 2820 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 680 0 0 {name=MN5 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 650 0 1 {name=l289 lab=N3}
C {devices/lab_pin.sym} 2700 680 0 0 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 2740 710 0 0 {name=l291 lab=N4}
C {devices/lab_pin.sym} 2740 680 0 1 {name=l292 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 650 0 0 0.25 0.25 {layer=13}
T {series} 2820 664 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 800 0 0 {name=MN6 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 770 0 1 {name=l293 lab=N4}
C {devices/lab_pin.sym} 2700 800 0 0 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 2740 830 0 0 {name=l295 lab=N5}
C {devices/lab_pin.sym} 2740 800 0 1 {name=l296 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 770 0 0 0.25 0.25 {layer=13}
T {series} 2820 784 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 920 0 0 {name=MN7 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 890 0 1 {name=l297 lab=N5}
C {devices/lab_pin.sym} 2700 920 0 0 {name=l298 lab=VDD}
C {devices/lab_pin.sym} 2740 950 0 0 {name=l299 lab=N6}
C {devices/lab_pin.sym} 2740 920 0 1 {name=l300 lab=VSS}
T {w=0.15u l=10u ng=1} 2820 890 0 0 0.25 0.25 {layer=13}
T {series} 2820 904 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2720 1040 0 0 {name=MN8 model=sg13_lv_nmos w=0.15u l=5u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 2740 1010 0 1 {name=l301 lab=N6}
C {devices/lab_pin.sym} 2700 1040 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 2740 1070 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2740 1040 0 1 {name=l304 lab=VSS}
T {w=0.15u l=5u ng=1} 2820 1010 0 0 0.25 0.25 {layer=13}
T {series: L 55u} 2820 1024 0 0 0.25 0.25 {}
T {PMOS CASCODE GATE
The cascode gate hangs from a VCM replica raised by a fixed drop, so the PMOS cascode
keeps that drop above the output common mode and the input pair takes whatever VDD
leaves, which grows from slow to fast. QA carries the replica's 100 nA and the
cascode replica's 100 nA.} 3160 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 3240 240 0 0 {name=MQ1 model=sg13_lv_pmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {devices/lab_pin.sym} 3260 270 0 0 {name=l305 lab=QA}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l306 lab=VBPT}
C {devices/lab_pin.sym} 3260 210 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 3260 240 0 1 {name=l308 lab=VDD}
T {w=2u l=2u ng=1} 3340 210 0 0 0.25 0.25 {layer=13}
T {200 nA} 3340 224 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 360 0 0 {name=MQ2 model=sg13_lv_pmos w=1.6u l=1u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06}
C {devices/lab_pin.sym} 3260 390 0 0 {name=l309 lab=VCP}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l310 lab=VCP}
C {devices/lab_pin.sym} 3260 330 0 1 {name=l311 lab=QA}
C {devices/lab_pin.sym} 3260 360 0 1 {name=l312 lab=VDD}
T {w=1.6u l=1u ng=1} 3340 330 0 0 0.25 0.25 {layer=13}
T {cascode replica, 1/10 of MPC1} 3340 344 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 480 0 0 {name=MQ3 model=sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3260 450 0 1 {name=l313 lab=VCP}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l314 lab=IREF}
C {devices/lab_pin.sym} 3260 510 0 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 3260 480 0 1 {name=l316 lab=VSS}
T {w=1u l=4u ng=1} 3340 450 0 0 0.25 0.25 {layer=13}
T {100 nA} 3340 464 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 600 0 0 {name=MQ4 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 630 0 0 {name=l317 lab=QB}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 3260 570 0 1 {name=l319 lab=QA}
C {devices/lab_pin.sym} 3260 600 0 1 {name=l320 lab=VDD}
T {w=0.15u l=10u ng=1} 3340 570 0 0 0.25 0.25 {layer=13}
T {triode, cascode drop above VCM} 3340 584 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 3240 720 0 0 {name=MQ5 model=sg13_lv_pmos w=0.15u l=3u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 750 0 0 {name=l321 lab=QC}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 3260 690 0 1 {name=l323 lab=QB}
C {devices/lab_pin.sym} 3260 720 0 1 {name=l324 lab=VDD}
T {w=0.15u l=3u ng=1} 3340 690 0 0 0.25 0.25 {layer=13}
T {series: L 13u} 3340 704 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 3240 840 0 0 {name=MQ6 model=sg13_hv_nmos w=40u l=2.5u ng=4 as=1.02e-11 ad=6.8e-12 ps=6.204e-05 pd=4.136e-05}
C {devices/lab_pin.sym} 3260 810 0 1 {name=l325 lab=QC}
C {devices/lab_pin.sym} 3220 840 0 0 {name=l326 lab=QC}
C {devices/lab_pin.sym} 3260 870 0 0 {name=l327 lab=QD}
C {devices/lab_pin.sym} 3260 840 0 1 {name=l328 lab=VSS}
T {w=40u l=2.5u ng=4} 3340 810 0 0 0.25 0.25 {layer=13}
T {matches MC2} 3340 824 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 960 0 0 {name=MQ7 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 930 0 1 {name=l329 lab=QD}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 3260 990 0 0 {name=l331 lab=Q8}
C {devices/lab_pin.sym} 3260 960 0 1 {name=l332 lab=VSS}
T {w=0.15u l=10u ng=1} 3340 930 0 0 0.25 0.25 {layer=13}
T {triode, tail drop about 0.16 V at slow} 3340 944 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 1080 0 0 {name=MQ8 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 1050 0 1 {name=l333 lab=Q8}
C {devices/lab_pin.sym} 3220 1080 0 0 {name=l334 lab=VDD}
C {devices/lab_pin.sym} 3260 1110 0 0 {name=l335 lab=Q9}
C {devices/lab_pin.sym} 3260 1080 0 1 {name=l336 lab=VSS}
T {w=0.15u l=10u ng=1} 3340 1050 0 0 0.25 0.25 {layer=13}
T {series} 3340 1064 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 1200 0 0 {name=MQ9 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 1170 0 1 {name=l337 lab=Q9}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 3260 1230 0 0 {name=l339 lab=Q10}
C {devices/lab_pin.sym} 3260 1200 0 1 {name=l340 lab=VSS}
T {w=0.15u l=10u ng=1} 3340 1170 0 0 0.25 0.25 {layer=13}
T {series} 3340 1184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 1320 0 0 {name=MQ10 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 1290 0 1 {name=l341 lab=Q10}
C {devices/lab_pin.sym} 3220 1320 0 0 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 3260 1350 0 0 {name=l343 lab=Q11}
C {devices/lab_pin.sym} 3260 1320 0 1 {name=l344 lab=VSS}
T {w=0.15u l=10u ng=1} 3340 1290 0 0 0.25 0.25 {layer=13}
T {series} 3340 1304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 1440 0 0 {name=MQ11 model=sg13_lv_nmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 1410 0 1 {name=l345 lab=Q11}
C {devices/lab_pin.sym} 3220 1440 0 0 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 3260 1470 0 0 {name=l347 lab=Q12}
C {devices/lab_pin.sym} 3260 1440 0 1 {name=l348 lab=VSS}
T {w=0.15u l=10u ng=1} 3340 1410 0 0 0.25 0.25 {layer=13}
T {series} 3340 1424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 3240 1560 0 0 {name=MQ12 model=sg13_lv_nmos w=0.15u l=5u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 3260 1530 0 1 {name=l349 lab=Q12}
C {devices/lab_pin.sym} 3220 1560 0 0 {name=l350 lab=VDD}
C {devices/lab_pin.sym} 3260 1590 0 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 3260 1560 0 1 {name=l352 lab=VSS}
T {w=0.15u l=5u ng=1} 3340 1530 0 0 0.25 0.25 {layer=13}
T {series: L 55u} 3340 1544 0 0 0.25 0.25 {}
T {BOOSTER TAIL GATES} 4020 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 4100 200 0 0 {name=MB1 model=sg13_lv_pmos w=0.2u l=5u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06}
C {devices/lab_pin.sym} 4120 230 0 0 {name=l113 lab=VBNBC}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l114 lab=VBPT}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l116 lab=VDD}
T {w=0.2u l=5u ng=1} 4200 170 0 0 0.25 0.25 {layer=13}
T {about 8 nA: the booster current is held low for its current noise, inside the r window} 4200 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 320 0 0 {name=MB2 model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 4120 290 0 1 {name=l117 lab=VBNBC}
C {devices/lab_pin.sym} 4080 320 0 0 {name=l118 lab=VBNBC}
C {devices/lab_pin.sym} 4120 350 0 0 {name=l119 lab=VBNB}
C {devices/lab_pin.sym} 4120 320 0 1 {name=l120 lab=VSS}
T {w=0.5u l=2u ng=1} 4200 290 0 0 0.25 0.25 {layer=13}
T {cascode replica} 4200 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 440 0 0 {name=MB3 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 4120 410 0 1 {name=l353 lab=VBNB}
C {devices/lab_pin.sym} 4080 440 0 0 {name=l354 lab=VBNB}
C {devices/lab_pin.sym} 4120 470 0 0 {name=l355 lab=B1C}
C {devices/lab_pin.sym} 4120 440 0 1 {name=l356 lab=VSS}
T {w=0.6u l=10u ng=1} 4200 410 0 0 0.25 0.25 {layer=13}
T {tail replica, four in series like the booster tails} 4200 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 4100 560 0 0 {name=MB4 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 4120 530 0 1 {name=l365 lab=B1}
C {devices/lab_pin.sym} 4080 560 0 0 {name=l366 lab=VBNB}
C {devices/lab_pin.sym} 4120 590 0 0 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 4120 560 0 1 {name=l368 lab=VSS}
T {w=0.6u l=10u ng=1} 4200 530 0 0 0.25 0.25 {layer=13}
T {tail replica, bottom device} 4200 544 0 0 0.25 0.25 {}
T {BOOSTER LOAD GATES} 4440 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 4520 200 0 0 {name=MB5 model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 4540 170 0 1 {name=l129 lab=VBPBC}
C {devices/lab_pin.sym} 4500 200 0 0 {name=l130 lab=VBNBC}
C {devices/lab_pin.sym} 4540 230 0 0 {name=l131 lab=L4}
C {devices/lab_pin.sym} 4540 200 0 1 {name=l132 lab=VSS}
T {w=0.5u l=2u ng=1} 4620 170 0 0 0.25 0.25 {layer=13}
T {tail copy cascode: load replica carries the tail
current, so load/tail holds over corners} 4620 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4520 320 0 0 {name=MB6 model=sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {devices/lab_pin.sym} 4540 350 0 0 {name=l133 lab=VBPBC}
C {devices/lab_pin.sym} 4500 320 0 0 {name=l134 lab=VBPBC}
C {devices/lab_pin.sym} 4540 290 0 1 {name=l135 lab=VBPB}
C {devices/lab_pin.sym} 4540 320 0 1 {name=l136 lab=VDD}
T {w=8u l=0.5u ng=1} 4620 290 0 0 0.25 0.25 {layer=13}
T {small VSG: headroom for load cascode and tail copy} 4620 304 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 4520 440 0 0 {name=MB7[21:0] model=sg13_lv_pmos w=8.63u l=10u ng=1 as=2.934e-12 ad=2.934e-12 ps=1.794e-05 pd=1.794e-05}
C {devices/lab_pin.sym} 4540 410 0 0 {name=l369 lab=BR[21:1],VDD}
C {devices/lab_pin.sym} 4500 440 0 0 {name=l370 lab=VBPB}
C {devices/lab_pin.sym} 4540 470 0 0 {name=l371 lab=VBPB,BR[21:1]}
C {devices/lab_pin.sym} 4540 440 0 1 {name=l372 lab=VDD}
T {22 x w=8.63u l=10u ng=1 in series} 4620 410 0 0 0.25 0.25 {layer=13}
T {load replica, the booster X load's stack at 1/0.95 of its width} 4620 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 5020 200 0 0 {name=MB9 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 5040 170 0 1 {name=l357 lab=B1B}
C {devices/lab_pin.sym} 5000 200 0 0 {name=l358 lab=VBNB}
C {devices/lab_pin.sym} 5040 230 0 0 {name=l359 lab=B1}
C {devices/lab_pin.sym} 5040 200 0 1 {name=l360 lab=VSS}
T {w=0.6u l=10u ng=1} 5120 170 0 0 0.25 0.25 {layer=13}
T {series} 5120 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 5020 320 0 0 {name=MB10 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 5040 290 0 1 {name=l361 lab=B1C}
C {devices/lab_pin.sym} 5000 320 0 0 {name=l362 lab=VBNB}
C {devices/lab_pin.sym} 5040 350 0 0 {name=l363 lab=B1B}
C {devices/lab_pin.sym} 5040 320 0 1 {name=l364 lab=VSS}
T {w=0.6u l=10u ng=1} 5120 290 0 0 0.25 0.25 {layer=13}
T {series} 5120 304 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 6020 200 0 0 {name=ML[12:0] model=sg13_lv_nmos w=1.9u l=10u ng=1 as=6.46e-13 ad=6.46e-13 ps=4.48e-06 pd=4.48e-06}
C {devices/lab_pin.sym} 6040 170 0 1 {name=l900 lab=L4,LT[12:1]}
C {devices/lab_pin.sym} 6000 200 0 0 {name=l901 lab=VBNB}
C {devices/lab_pin.sym} 6040 230 0 0 {name=l902 lab=LT[12:1],VSS}
C {devices/lab_pin.sym} 6040 200 0 1 {name=l903 lab=VSS}
T {13 x w=1.9u l=10u ng=1 in series} 6120 170 0 0 0.25 0.25 {layer=13}
T {tail copy, the booster tail A stack} 6120 184 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 320 0 0 {name=MPR1 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 290 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 8060 320 0 0 {name=l354 lab=VBP}
C {devices/lab_pin.sym} 8100 350 0 0 {name=l355 lab=PR1}
C {devices/lab_pin.sym} 8100 320 0 1 {name=l356 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 290 0 0 0.25 0.25 {layer=13}
T {unit of the stack} 8180 304 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 440 0 0 {name=MPR2 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 410 0 1 {name=l357 lab=PR1}
C {devices/lab_pin.sym} 8060 440 0 0 {name=l358 lab=VBP}
C {devices/lab_pin.sym} 8100 470 0 0 {name=l359 lab=PR2}
C {devices/lab_pin.sym} 8100 440 0 1 {name=l360 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 410 0 0 0.25 0.25 {layer=13}
T {series} 8180 424 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 560 0 0 {name=MPR3 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 530 0 1 {name=l361 lab=PR2}
C {devices/lab_pin.sym} 8060 560 0 0 {name=l362 lab=VBP}
C {devices/lab_pin.sym} 8100 590 0 0 {name=l363 lab=PR3}
C {devices/lab_pin.sym} 8100 560 0 1 {name=l364 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 530 0 0 0.25 0.25 {layer=13}
T {series} 8180 544 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 680 0 0 {name=MPR4 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 650 0 1 {name=l365 lab=PR3}
C {devices/lab_pin.sym} 8060 680 0 0 {name=l366 lab=VBP}
C {devices/lab_pin.sym} 8100 710 0 0 {name=l367 lab=PR4}
C {devices/lab_pin.sym} 8100 680 0 1 {name=l368 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 650 0 0 0.25 0.25 {layer=13}
T {series} 8180 664 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 800 0 0 {name=MPR5 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 770 0 1 {name=l369 lab=PR4}
C {devices/lab_pin.sym} 8060 800 0 0 {name=l370 lab=VBP}
C {devices/lab_pin.sym} 8100 830 0 0 {name=l371 lab=PR5}
C {devices/lab_pin.sym} 8100 800 0 1 {name=l372 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 770 0 0 0.25 0.25 {layer=13}
T {series} 8180 784 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 920 0 0 {name=MPR6 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 890 0 1 {name=l373 lab=PR5}
C {devices/lab_pin.sym} 8060 920 0 0 {name=l374 lab=VBP}
C {devices/lab_pin.sym} 8100 950 0 0 {name=l375 lab=PR6}
C {devices/lab_pin.sym} 8100 920 0 1 {name=l376 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 890 0 0 0.25 0.25 {layer=13}
T {series} 8180 904 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 1040 0 0 {name=MPR7 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 1010 0 1 {name=l377 lab=PR6}
C {devices/lab_pin.sym} 8060 1040 0 0 {name=l378 lab=VBP}
C {devices/lab_pin.sym} 8100 1070 0 0 {name=l379 lab=PR7}
C {devices/lab_pin.sym} 8100 1040 0 1 {name=l380 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 1010 0 0 0.25 0.25 {layer=13}
T {series} 8180 1024 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8080 1160 0 0 {name=MPR8 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8100 1130 0 1 {name=l381 lab=PR7}
C {devices/lab_pin.sym} 8060 1160 0 0 {name=l382 lab=VBP}
C {devices/lab_pin.sym} 8100 1190 0 0 {name=l383 lab=PR8}
C {devices/lab_pin.sym} 8100 1160 0 1 {name=l384 lab=VDD}
T {w=0.3u l=10u ng=1} 8180 1130 0 0 0.25 0.25 {layer=13}
T {series} 8180 1144 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 320 0 0 {name=MPR9 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 290 0 1 {name=l385 lab=PR8}
C {devices/lab_pin.sym} 8460 320 0 0 {name=l386 lab=VBP}
C {devices/lab_pin.sym} 8500 350 0 0 {name=l387 lab=PR9}
C {devices/lab_pin.sym} 8500 320 0 1 {name=l388 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 290 0 0 0.25 0.25 {layer=13}
T {series} 8580 304 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 440 0 0 {name=MPR10 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 410 0 1 {name=l389 lab=PR9}
C {devices/lab_pin.sym} 8460 440 0 0 {name=l390 lab=VBP}
C {devices/lab_pin.sym} 8500 470 0 0 {name=l391 lab=PR10}
C {devices/lab_pin.sym} 8500 440 0 1 {name=l392 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 410 0 0 0.25 0.25 {layer=13}
T {series} 8580 424 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 560 0 0 {name=MPR11 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 530 0 1 {name=l393 lab=PR10}
C {devices/lab_pin.sym} 8460 560 0 0 {name=l394 lab=VBP}
C {devices/lab_pin.sym} 8500 590 0 0 {name=l395 lab=PR11}
C {devices/lab_pin.sym} 8500 560 0 1 {name=l396 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 530 0 0 0.25 0.25 {layer=13}
T {series} 8580 544 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 680 0 0 {name=MPR12 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 650 0 1 {name=l397 lab=PR11}
C {devices/lab_pin.sym} 8460 680 0 0 {name=l398 lab=VBP}
C {devices/lab_pin.sym} 8500 710 0 0 {name=l399 lab=PR12}
C {devices/lab_pin.sym} 8500 680 0 1 {name=l400 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 650 0 0 0.25 0.25 {layer=13}
T {series} 8580 664 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 800 0 0 {name=MPR13 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 770 0 1 {name=l401 lab=PR12}
C {devices/lab_pin.sym} 8460 800 0 0 {name=l402 lab=VBP}
C {devices/lab_pin.sym} 8500 830 0 0 {name=l403 lab=PR13}
C {devices/lab_pin.sym} 8500 800 0 1 {name=l404 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 770 0 0 0.25 0.25 {layer=13}
T {series} 8580 784 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 920 0 0 {name=MPR14 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 890 0 1 {name=l405 lab=PR13}
C {devices/lab_pin.sym} 8460 920 0 0 {name=l406 lab=VBP}
C {devices/lab_pin.sym} 8500 950 0 0 {name=l407 lab=PR14}
C {devices/lab_pin.sym} 8500 920 0 1 {name=l408 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 890 0 0 0.25 0.25 {layer=13}
T {series} 8580 904 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 1040 0 0 {name=MPR15 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 1010 0 1 {name=l409 lab=PR14}
C {devices/lab_pin.sym} 8460 1040 0 0 {name=l410 lab=VBP}
C {devices/lab_pin.sym} 8500 1070 0 0 {name=l411 lab=PR15}
C {devices/lab_pin.sym} 8500 1040 0 1 {name=l412 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 1010 0 0 0.25 0.25 {layer=13}
T {series} 8580 1024 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 8480 1160 0 0 {name=MPR16 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 8500 1130 0 1 {name=l413 lab=PR15}
C {devices/lab_pin.sym} 8460 1160 0 0 {name=l414 lab=VBP}
C {devices/lab_pin.sym} 8500 1190 0 0 {name=l415 lab=VPR}
C {devices/lab_pin.sym} 8500 1160 0 1 {name=l416 lab=VDD}
T {w=0.3u l=10u ng=1} 8580 1130 0 0 0.25 0.25 {layer=13}
T {series} 8580 1144 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 8080 1280 0 0 {name=MNPR model=sg13_hv_nmos w=80u l=10u ng=8 as=1.7e-11 ad=1.36e-11 ps=1.034e-04 pd=8.272e-05}
C {devices/lab_pin.sym} 8100 1250 0 1 {name=l417 lab=VPR}
C {devices/lab_pin.sym} 8060 1280 0 0 {name=l418 lab=VPR}
C {devices/lab_pin.sym} 8100 1310 0 0 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 8100 1280 0 1 {name=l420 lab=VSS}
T {w=80u l=10u ng=8} 8180 1250 0 0 0.25 0.25 {layer=13}
T {diode, 267 sink units wide} 8180 1264 0 0 0.25 0.25 {}
T {PSEUDO-RESISTOR SINK
A stack of sixteen PMOS units on VBP feeds about 0.35 nA into a wide diode. Each
pseudo-resistor sinks about 0.5 pA from its replica through two diode units in series.} 8000 80 0 0 0.35 0.35 {layer=4}
