.subckt cmfb OUTP OUTN VCM VCMFB VBNC VDD VSS
* SENSE PAIRS
* Both pairs steer their output-side halves into D1, so D1 carries the sum and
* the differential swing cancels there.
MA1 D1 OUTP SA VSS sg13_lv_nmos w=1u l=2u ng=1 ; 50 nA, weak inversion, linear over +/-50 mV
MA2 D2 VCM SA VSS sg13_lv_nmos w=1u l=2u ng=1 ; matches MA1
MB1 D1 OUTN SB VSS sg13_lv_nmos w=1u l=2u ng=1 ; matches MA1
MB2 D2 VCM SB VSS sg13_lv_nmos w=1u l=2u ng=1 ; matches MA1
* TAILS
MTA SA VBNC VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA, bias unit
MTB SB VBNC VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 100 nA, bias unit
* LOADS
ML1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; diode, 100 nA at balance
ML2 D2 D2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; matches ML1
* OUTPUT MIRROR
MM VCMFB D1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ; copies D1 one to one
MD VCMFB VCMFB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; diode, MNT2 in the OTA is 8x
.ends
