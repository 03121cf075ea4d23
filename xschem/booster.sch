v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt booster} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=X}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=SA}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=SB}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=EN_B}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=G}
C {devices/iopin.sym} 0 360 0 0 {name=p8 lab=VBNB}
C {devices/iopin.sym} 0 400 0 0 {name=p9 lab=VBNBC}
C {devices/iopin.sym} 0 440 0 0 {name=p10 lab=VBPB}
C {devices/iopin.sym} 0 480 0 0 {name=p11 lab=VBPBC}
C {devices/iopin.sym} 0 520 0 0 {name=p12 lab=VBNY}
C {devices/iopin.sym} 0 540 0 0 {name=p15 lab=VPR}
C {devices/iopin.sym} 0 560 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} 0 600 0 0 {name=p14 lab=VSS}
T {X LOAD
The load is about 95% of the tail, so the servo always sources the rest and X keeps its sign of
control. The stacks' area keeps their mismatch near 1% a sigma, which leaves the servo that margin.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 220 220 0 0 {name=MXL[21:0] model=sg13_lv_pmos w=8.2u l=10u ng=1 as=2.788e-12 ad=2.788e-12 ps=1.708e-05 pd=1.708e-05}
C {devices/lab_pin.sym} 240 190 0 0 {name=l181 lab=XL[21:1],VDD}
C {devices/lab_pin.sym} 200 220 0 0 {name=l182 lab=VBPB}
C {devices/lab_pin.sym} 240 250 0 0 {name=l183 lab=XL2,XL[21:1]}
C {devices/lab_pin.sym} 240 220 0 1 {name=l184 lab=VDD}
T {22 x w=8.2u l=10u ng=1 in series} 320 190 0 0 0.25 0.25 {layer=13}
T {1800 um2 for flicker; W/L of 0.037 for a lower gm/Id within the 0.24 V it has at fast} 320 204 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 220 460 0 0 {name=MXLC model=sg13_lv_pmos w=2.5u l=10u ng=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06}
C {devices/lab_pin.sym} 240 490 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 200 460 0 0 {name=l10 lab=VBPBC}
C {devices/lab_pin.sym} 240 430 0 1 {name=l11 lab=XL2}
C {devices/lab_pin.sym} 240 460 0 1 {name=l12 lab=VDD}
T {w=2.5u l=10u ng=1} 320 430 0 0 0.25 0.25 {layer=13}
T {cascode, weak inversion} 320 444 0 0 0.25 0.25 {}
T {CROSS-COUPLED PAIR} 1160 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 1240 200 0 0 {name=MA model=sg13_lv_nmos w=0.4u l=10u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l14 lab=Y}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l15 lab=SA}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l16 lab=VSS}
T {w=0.4u l=10u ng=1} 1340 170 0 0 0.25 0.25 {layer=13}
T {narrow and long: its VGS keeps its VDS at ff, 0 C, and its low gds keeps SA off X} 1340 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1240 320 0 0 {name=MB[3:0] model=sg13_lv_nmos w=0.4u l=10u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l17 lab=Y,BM[3:1]}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l19 lab=BM[3:1],SBN}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l20 lab=SBN}
T {4 x w=0.4u l=10u ng=1 in series} 1340 290 0 0 0.25 0.25 {layer=13}
T {isolated p-well on SBN: no body effect, so SB follows X within 1.2% at every supply and temperature; long for VDS and low gds} 1340 304 0 0 0.25 0.25 {}
T {Y LOAD
The extra sink raises the diode's gm, so 1/gd takes less from Rn = 2/gm - 1/gd.} 1640 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 1720 220 0 0 {name=MYD[1:0] model=sg13_lv_pmos w=0.5u l=6u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 1740 250 0 0 {name=l21 lab=Y,YD}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l23 lab=YD,VDD}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l24 lab=VDD}
T {2 x w=0.5u l=6u ng=1 in series} 1820 190 0 0 0.25 0.25 {layer=13}
T {diode on 39 nA: Y near 0.74 V, and its 1/gm takes back part of the converter's r} 1820 204 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 1720 340 0 0 {name=MYS[1:0] model=sg13_lv_nmos w=0.6u l=6u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1740 310 0 1 {name=l25 lab=Y,YS}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l26 lab=VBNY}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l27 lab=YS,VSS}
C {devices/lab_pin.sym} 1740 340 0 1 {name=l28 lab=VSS}
T {2 x w=0.6u l=6u ng=1 in series} 1820 310 0 0 0.25 0.25 {layer=13}
T {27 nA extra into the diode} 1820 324 0 0 0.25 0.25 {}
T {TAILS} 2480 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 2560 200 0 0 {name=MTA[12:0] model=sg13_lv_nmos w=1.9u l=10u ng=1 as=6.46e-13 ad=6.46e-13 ps=4.48e-06 pd=4.48e-06}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l197 lab=TA2,TA[12:1]}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l198 lab=VBNB}
C {devices/lab_pin.sym} 2580 230 0 0 {name=l199 lab=TA[12:1],VSS}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l200 lab=VSS}
T {13 x w=1.9u l=10u ng=1 in series} 2660 170 0 0 0.25 0.25 {layer=13}
T {240 um2 for flicker at the W/L of the tail replica; about 12 nA} 2660 184 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2560 440 0 0 {name=MTAC model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 2580 410 0 1 {name=l37 lab=SA}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l38 lab=VBNBC}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l39 lab=TA2}
C {devices/lab_pin.sym} 2580 440 0 1 {name=l40 lab=VSS}
T {w=0.5u l=2u ng=1} 2660 410 0 0 0.25 0.25 {layer=13}
T {cascode} 2660 424 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2560 560 0 0 {name=MTB1 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2580 530 0 1 {name=l213 lab=TB1}
C {devices/lab_pin.sym} 2540 560 0 0 {name=l214 lab=VBNB}
C {devices/lab_pin.sym} 2580 590 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2580 560 0 1 {name=l216 lab=VSS}
T {w=0.6u l=10u ng=1} 2660 530 0 0 0.25 0.25 {layer=13}
T {matches MTA1} 2660 544 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2560 680 0 0 {name=MTB2 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 2580 650 0 1 {name=l217 lab=TB2}
C {devices/lab_pin.sym} 2540 680 0 0 {name=l218 lab=VBNB}
C {devices/lab_pin.sym} 2580 710 0 0 {name=l219 lab=TB1C}
C {devices/lab_pin.sym} 2580 680 0 1 {name=l220 lab=VSS}
T {w=0.6u l=10u ng=1} 2660 650 0 0 0.25 0.25 {layer=13}
T {matches MTA2} 2660 664 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 2560 800 0 0 {name=MTBC model=sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 2580 770 0 1 {name=l49 lab=SBN}
C {devices/lab_pin.sym} 2540 800 0 0 {name=l50 lab=VBNBC}
C {devices/lab_pin.sym} 2580 830 0 0 {name=l51 lab=TB2}
C {devices/lab_pin.sym} 2580 800 0 1 {name=l52 lab=VSS}
T {w=0.5u l=2u ng=1} 2660 770 0 0 0.25 0.25 {layer=13}
T {matches MTAC} 2660 784 0 0 0.25 0.25 {}
T {CN SWITCH} 2860 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos.sym} 2940 200 0 0 {name=MNE model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l53 lab=SB}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 2960 230 0 0 {name=l55 lab=SBN}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l56 lab=VSS}
T {w=0.5u l=0.13u ng=1} 3040 170 0 0 0.25 0.25 {layer=13}
T {on resistance far below 1/(w Cn)} 3040 184 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 2940 320 0 0 {name=MPE model=sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {devices/lab_pin.sym} 2960 350 0 0 {name=l57 lab=SB}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l58 lab=EN_B}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l59 lab=SBN}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l60 lab=VDD}
T {w=0.5u l=0.13u ng=1} 3040 290 0 0 0.25 0.25 {layer=13}
T {completes the gate} 3040 304 0 0 0.25 0.25 {}
T {SERVO
Integrator resistor G to X: pseudo_res cell in the channel (acquire = its switch).
X settles one Vsg of MS below VDD. The damping g is the pair MG1, MG2 from X to G on a
picoampere tail, so it follows the reference and not the servo's current.} 3300 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos_hv.sym} 3380 220 0 0 {name=MS model=sg13_hv_pmos w=10u l=10u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {devices/lab_pin.sym} 3400 250 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 3360 220 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 3400 190 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 3400 220 0 1 {name=l64 lab=VDD}
T {w=10u l=10u ng=1} 3480 190 0 0 0.25 0.25 {layer=13}
T {thick oxide: no gate current into the filter; about 1 nA, X near 0.67 V at tt; area for flicker} 3480 204 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3380 580 0 0 {name=CS[199:0] model=cap_cmim w=8.11e-06 l=8.11e-06 m=1}
C {devices/lab_pin.sym} 3380 550 0 0 {name=l73 lab=G}
C {devices/lab_pin.sym} 3380 610 0 0 {name=l74 lab=VDD}
T {200 x w=8.11u l=8.11u} 3480 550 0 0 0.25 0.25 {layer=13}
T {Cs 20 pF, tau about 280 s tt, 50 s fast} 3480 564 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 7420 680 0 0 {name=MTB3 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 7440 650 0 1 {name=l221 lab=TB1B}
C {devices/lab_pin.sym} 7400 680 0 0 {name=l222 lab=VBNB}
C {devices/lab_pin.sym} 7440 710 0 0 {name=l223 lab=TB1}
C {devices/lab_pin.sym} 7440 680 0 1 {name=l224 lab=VSS}
T {w=0.6u l=10u ng=1} 7520 650 0 0 0.25 0.25 {layer=13}
T {series} 7520 664 0 0 0.25 0.25 {}
C {symbols/nmos.sym} 7420 800 0 0 {name=MTB4 model=sg13_lv_nmos w=0.6u l=10u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 7440 770 0 1 {name=l225 lab=TB1C}
C {devices/lab_pin.sym} 7400 800 0 0 {name=l226 lab=VBNB}
C {devices/lab_pin.sym} 7440 830 0 0 {name=l227 lab=TB1B}
C {devices/lab_pin.sym} 7440 800 0 1 {name=l228 lab=VSS}
T {w=0.6u l=10u ng=1} 7520 770 0 0 0.25 0.25 {layer=13}
T {series} 7520 784 0 0 0.25 0.25 {}
T {DAMPING
Output at X: MG4 mirrors MG2, MG1 is its own load, so X sees -gm (X - G).} 3300 900 0 0 0.35 0.35 {layer=4}
C {symbols/nmos_hv.sym} 3380 1040 0 0 {name=MG1 model=sg13_hv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3400 1010 0 1 {name=l910 lab=X}
C {devices/lab_pin.sym} 3360 1040 0 0 {name=l911 lab=X}
C {devices/lab_pin.sym} 3400 1070 0 0 {name=l912 lab=GT}
C {devices/lab_pin.sym} 3400 1040 0 1 {name=l913 lab=VSS}
T {w=1u l=1u ng=1} 3480 1010 0 0 0.25 0.25 {layer=13}
T {thick oxide, gates on X and G; weak inversion at pA} 3480 1024 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 3380 1160 0 0 {name=MG2 model=sg13_hv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3400 1130 0 1 {name=l914 lab=GD}
C {devices/lab_pin.sym} 3360 1160 0 0 {name=l915 lab=G}
C {devices/lab_pin.sym} 3400 1190 0 0 {name=l916 lab=GT}
C {devices/lab_pin.sym} 3400 1160 0 1 {name=l917 lab=VSS}
T {w=1u l=1u ng=1} 3480 1130 0 0 0.25 0.25 {layer=13}
T {matches MG1} 3480 1144 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 3380 1280 0 0 {name=MG3 model=sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3400 1310 0 0 {name=l918 lab=GD}
C {devices/lab_pin.sym} 3360 1280 0 0 {name=l919 lab=GD}
C {devices/lab_pin.sym} 3400 1250 0 1 {name=l920 lab=VDD}
C {devices/lab_pin.sym} 3400 1280 0 1 {name=l921 lab=VDD}
T {w=1u l=1u ng=1} 3480 1250 0 0 0.25 0.25 {layer=13}
T {mirror diode, thick oxide so that no gate current loads the pA} 3480 1264 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 3380 1400 0 0 {name=MG4 model=sg13_hv_pmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {devices/lab_pin.sym} 3400 1430 0 0 {name=l922 lab=X}
C {devices/lab_pin.sym} 3360 1400 0 0 {name=l923 lab=GD}
C {devices/lab_pin.sym} 3400 1370 0 1 {name=l924 lab=VDD}
C {devices/lab_pin.sym} 3400 1400 0 1 {name=l925 lab=VDD}
T {w=1u l=1u ng=1} 3480 1370 0 0 0.25 0.25 {layer=13}
T {matches MG3} 3480 1384 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 3380 1520 0 0 {name=MGTA model=sg13_hv_nmos w=3u l=10u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {devices/lab_pin.sym} 3400 1490 0 1 {name=l926 lab=GT}
C {devices/lab_pin.sym} 3360 1520 0 0 {name=l927 lab=VPR}
C {devices/lab_pin.sym} 3400 1550 0 0 {name=l928 lab=GU}
C {devices/lab_pin.sym} 3400 1520 0 1 {name=l929 lab=VSS}
T {w=3u l=10u ng=1} 3480 1490 0 0 0.25 0.25 {layer=13}
T {ten times the width of the pseudo_res sink on VPR: about 3 pA, g near 40 pS at tt} 3480 1504 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 3380 1640 0 0 {name=MGTB model=sg13_hv_nmos w=3u l=10u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {devices/lab_pin.sym} 3400 1610 0 1 {name=l930 lab=GU}
C {devices/lab_pin.sym} 3360 1640 0 0 {name=l931 lab=VPR}
C {devices/lab_pin.sym} 3400 1670 0 0 {name=l932 lab=VSS}
C {devices/lab_pin.sym} 3400 1640 0 1 {name=l933 lab=VSS}
T {w=3u l=10u ng=1} 3480 1610 0 0 0.25 0.25 {layer=13}
T {lower device, in series like the sink's pair} 3480 1624 0 0 0.25 0.25 {}
