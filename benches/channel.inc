* vilbiofront channel under test with its bench supplies and loads

.include spice/vilbiofront.spice
.include spice/wire_loads.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100n

* PADS
* The bench pins carry a pad's capacitance; without it trapezoidal steps ring on the
* ideal current source at IREF.
cpad_iref iref 0 1p
cpad_tin tin 0 1p

* CHANNEL AND LOADS
xdut inp inn outp outn tin iref rst_n inj_p inj_n hold_p hold_n bst_en vdd 0 vilbiofront
cload_p outp 0 2p
cload_n outn 0 2p
