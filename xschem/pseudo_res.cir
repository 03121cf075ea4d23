.subckt pseudo_res A B SET SET_B VDD VSS
* SERIES PAIRS
* Each gate sits on its outer terminal and each well on the inner node, so every
* device stays at or below threshold for either sign of A - B.
MPA1 M1 A A M1 sg13_lv_pmos w=0.15u l=10u ng=1 ; minimum W/L, about 1.7e12 Ohm a pair at tt
MPA2 M1 N N M1 sg13_lv_pmos w=0.15u l=10u ng=1 ; mirror of MPA1
MPB1 M2 N N M2 sg13_lv_pmos w=0.15u l=10u ng=1 ; second pair doubles R
MPB2 M2 B B M2 sg13_lv_pmos w=0.15u l=10u ng=1 ; mirror of MPB1
* SETTLE SWITCH
* The pair carries at most about 10 fA before it saturates, while a thin-oxide switch
* leaks some 50 fA through its gate overlap, so the switch is thick-oxide.
MNS A SET B VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum thick-oxide size
MPS A SET_B B VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 ; passes the levels that MNS cannot
.ends
