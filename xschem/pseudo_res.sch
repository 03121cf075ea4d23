v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {.subckt pseudo_res} 0 40 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 120 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=SET}
C {devices/iopin.sym} 0 200 0 0 {name=p4 lab=SET_B}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=VPR}
C {devices/iopin.sym} 0 280 0 0 {name=p5 lab=VSS}
T {A is the teraohm node, B the driven one. VPR is the bias of the replica's sink.} 0 340 0 0 0.25 0.25 {}
T {CHAIN
Twelve thick-oxide PMOS in series, every gate on G and every well on B. At ff, 70 C
the chain's own conduction at zero gate-source voltage limits the resistance, so it
is long and thick-oxide. Thin-oxide devices conduct about a hundred times more there
and leak through their gates.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos_hv.sym} 200 320 0 0 {name=MR1 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 290 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 180 320 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 350 0 0 {name=l3 lab=C1}
C {devices/lab_pin.sym} 220 320 0 1 {name=l4 lab=B}
T {w=0.3u l=10u ng=1} 300 290 0 0 0.25 0.25 {layer=13}
T {A end} 300 304 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 200 440 0 0 {name=MR2 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 410 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 180 440 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 220 470 0 0 {name=l7 lab=C2}
C {devices/lab_pin.sym} 220 440 0 1 {name=l8 lab=B}
T {w=0.3u l=10u ng=1} 300 410 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 200 560 0 0 {name=MR3 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 530 0 1 {name=l9 lab=C2}
C {devices/lab_pin.sym} 180 560 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 220 590 0 0 {name=l11 lab=C3}
C {devices/lab_pin.sym} 220 560 0 1 {name=l12 lab=B}
T {w=0.3u l=10u ng=1} 300 530 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 200 680 0 0 {name=MR4 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 650 0 1 {name=l13 lab=C3}
C {devices/lab_pin.sym} 180 680 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 220 710 0 0 {name=l15 lab=C4}
C {devices/lab_pin.sym} 220 680 0 1 {name=l16 lab=B}
T {w=0.3u l=10u ng=1} 300 650 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 200 800 0 0 {name=MR5 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 770 0 1 {name=l17 lab=C4}
C {devices/lab_pin.sym} 180 800 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 220 830 0 0 {name=l19 lab=C5}
C {devices/lab_pin.sym} 220 800 0 1 {name=l20 lab=B}
T {w=0.3u l=10u ng=1} 300 770 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 200 920 0 0 {name=MR6 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 220 890 0 1 {name=l21 lab=C5}
C {devices/lab_pin.sym} 180 920 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 220 950 0 0 {name=l23 lab=C6}
C {devices/lab_pin.sym} 220 920 0 1 {name=l24 lab=B}
T {w=0.3u l=10u ng=1} 300 890 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 320 0 0 {name=MR7 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 290 0 1 {name=l25 lab=C6}
C {devices/lab_pin.sym} 540 320 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 580 350 0 0 {name=l27 lab=C7}
C {devices/lab_pin.sym} 580 320 0 1 {name=l28 lab=B}
T {w=0.3u l=10u ng=1} 660 290 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 440 0 0 {name=MR8 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 410 0 1 {name=l29 lab=C7}
C {devices/lab_pin.sym} 540 440 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 580 470 0 0 {name=l31 lab=C8}
C {devices/lab_pin.sym} 580 440 0 1 {name=l32 lab=B}
T {w=0.3u l=10u ng=1} 660 410 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 560 0 0 {name=MR9 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 530 0 1 {name=l33 lab=C8}
C {devices/lab_pin.sym} 540 560 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 580 590 0 0 {name=l35 lab=C9}
C {devices/lab_pin.sym} 580 560 0 1 {name=l36 lab=B}
T {w=0.3u l=10u ng=1} 660 530 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 680 0 0 {name=MR10 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 650 0 1 {name=l37 lab=C9}
C {devices/lab_pin.sym} 540 680 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 580 710 0 0 {name=l39 lab=C10}
C {devices/lab_pin.sym} 580 680 0 1 {name=l40 lab=B}
T {w=0.3u l=10u ng=1} 660 650 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 800 0 0 {name=MR11 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 770 0 1 {name=l41 lab=C10}
C {devices/lab_pin.sym} 540 800 0 0 {name=l42 lab=G}
C {devices/lab_pin.sym} 580 830 0 0 {name=l43 lab=C11}
C {devices/lab_pin.sym} 580 800 0 1 {name=l44 lab=B}
T {w=0.3u l=10u ng=1} 660 770 0 0 0.25 0.25 {layer=13}
C {symbols/pmos_hv.sym} 560 920 0 0 {name=MR12 model=sg13_hv_pmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 580 890 0 1 {name=l45 lab=C11}
C {devices/lab_pin.sym} 540 920 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 580 950 0 0 {name=l47 lab=B}
C {devices/lab_pin.sym} 580 920 0 1 {name=l48 lab=B}
T {w=0.3u l=10u ng=1} 660 890 0 0 0.25 0.25 {layer=13}
T {B end} 660 904 0 0 0.25 0.25 {}
T {REPLICA
G sits one replica gate-source voltage below B. The replica carries about 1 pA from
the sink, so the chain's conductance follows that current and the temperature voltage
rather than a threshold.} 960 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos_hv.sym} 1040 320 0 0 {name=MPR model=sg13_hv_pmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l49 lab=B}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l51 lab=G}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l52 lab=B}
T {w=2u l=2u ng=1} 1140 290 0 0 0.25 0.25 {layer=13}
T {diode, 67 chain devices wide} 1140 304 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1040 440 0 0 {name=MNB1 model=sg13_hv_nmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l53 lab=G}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l54 lab=VPR}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l55 lab=S1}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l56 lab=VSS}
T {w=0.3u l=10u ng=1} 1140 410 0 0 0.25 0.25 {layer=13}
T {sink, units of the bias diode} 1140 424 0 0 0.25 0.25 {}
C {symbols/nmos_hv.sym} 1040 560 0 0 {name=MNB2 model=sg13_hv_nmos w=0.3u l=10u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l57 lab=S1}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l58 lab=VPR}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l60 lab=VSS}
T {w=0.3u l=10u ng=1} 1140 530 0 0 0.25 0.25 {layer=13}
T {series} 1140 544 0 0 0.25 0.25 {}
T {SETTLE SWITCH
The chain carries at most a few femtoamperes before it saturates, so the switch is
thick-oxide. MPS has its own well on B: with no body effect it conducts at mid-rail
at ss, 0 C, 1.08 V, and its junction on A sees only the millivolts across the chain.} 1560 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos_hv.sym} 1640 320 0 0 {name=MNS model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l62 lab=SET}
C {devices/lab_pin.sym} 1660 350 0 0 {name=l63 lab=B}
C {devices/lab_pin.sym} 1660 320 0 1 {name=l64 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1740 290 0 0 0.25 0.25 {layer=13}
T {minimum, its junctions on A leak to VSS} 1740 304 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1640 440 0 0 {name=MPS model=sg13_hv_pmos w=0.6u l=0.45u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1660 470 0 0 {name=l65 lab=A}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l66 lab=SET_B}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l67 lab=B}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l68 lab=B}
T {w=0.6u l=0.45u ng=1} 1740 410 0 0 0.25 0.25 {layer=13}
T {own well on B, twice MNS for the mid-rail gap} 1740 424 0 0 0.25 0.25 {}
