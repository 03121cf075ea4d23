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
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=VSS}
T {A is the teraohm node, B the driven one.} 0 300 0 0 0.25 0.25 {}
T {SERIES PAIRS
Each gate sits on its outer terminal and each well on the inner node, so every
device stays at or below threshold for either sign of A - B.} 140 80 0 0 0.35 0.35 {layer=4}
C {symbols/pmos.sym} 200 240 0 0 {name=MPA1 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 220 270 0 0 {name=l1 lab=M1}
C {devices/lab_pin.sym} 180 240 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 210 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 220 240 0 1 {name=l4 lab=M1}
T {w=0.15u l=10u ng=1} 300 210 0 0 0.25 0.25 {layer=13}
T {minimum W/L, about 1.7e12 Ohm a pair at tt} 300 224 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 200 360 0 0 {name=MPA2 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 220 390 0 0 {name=l5 lab=M1}
C {devices/lab_pin.sym} 180 360 0 0 {name=l6 lab=N}
C {devices/lab_pin.sym} 220 330 0 1 {name=l7 lab=N}
C {devices/lab_pin.sym} 220 360 0 1 {name=l8 lab=M1}
T {w=0.15u l=10u ng=1} 300 330 0 0 0.25 0.25 {layer=13}
T {mirror of MPA1} 300 344 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 200 480 0 0 {name=MPB1 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 220 510 0 0 {name=l9 lab=M2}
C {devices/lab_pin.sym} 180 480 0 0 {name=l10 lab=N}
C {devices/lab_pin.sym} 220 450 0 1 {name=l11 lab=N}
C {devices/lab_pin.sym} 220 480 0 1 {name=l12 lab=M2}
T {w=0.15u l=10u ng=1} 300 450 0 0 0.25 0.25 {layer=13}
T {second pair doubles R} 300 464 0 0 0.25 0.25 {}
C {symbols/pmos.sym} 200 600 0 0 {name=MPB2 model=sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {devices/lab_pin.sym} 220 630 0 0 {name=l13 lab=M2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 220 570 0 1 {name=l15 lab=B}
C {devices/lab_pin.sym} 220 600 0 1 {name=l16 lab=M2}
T {w=0.15u l=10u ng=1} 300 570 0 0 0.25 0.25 {layer=13}
T {mirror of MPB1} 300 584 0 0 0.25 0.25 {}
T {SETTLE SWITCH
The pair carries at most about 10 fA before it saturates, while a thin-oxide switch
leaks some 50 fA through its gate overlap, so the switch is thick-oxide.
MPS has its own well on B. With no body effect it conducts at mid-rail at ss, 0 C,
1.08 V (5.4 MOhm at 0.6 V instead of 2.5 GOhm with the well at VDD), and its
junction on A sees only the millivolts across the pair, not the supply.} 960 80 0 0 0.35 0.35 {layer=4}
C {symbols/nmos_hv.sym} 1040 240 0 0 {name=MNS model=sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l18 lab=SET}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l19 lab=B}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l20 lab=VSS}
T {w=0.3u l=0.45u ng=1} 1140 210 0 0 0.25 0.25 {layer=13}
T {minimum, its junctions on A leak to VSS} 1140 224 0 0 0.25 0.25 {}
C {symbols/pmos_hv.sym} 1040 360 0 0 {name=MPS model=sg13_hv_pmos w=0.6u l=0.45u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l22 lab=SET_B}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l24 lab=B}
T {w=0.6u l=0.45u ng=1} 1140 330 0 0 0.25 0.25 {layer=13}
T {own well on B, twice MNS for the mid-rail gap} 1140 344 0 0 0.25 0.25 {}
