* vilbiofront model: pin loads besides the amplifier and the booster, normal mode

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias
.include spice/wire_loads.spice

* CONTROLS
vrst_n rst_n 0 {vdd}
vbst_en bst_en 0 {vdd}
vinj_p inj_p 0 0
vinj_n inj_n 0 0
vhold_p hold_p 0 0
vhold_n hold_n 0 0
vtin tin vcm 0

* PIN LOADS
* The test switches, the pin's own pseudo-resistor, the wire, the pad and its ESD
* pair, at the pin's DC, with the other pin held at VPIN.
vpin_drive pin vpin dc 0 ac 1
xinject tin pin inn vpin inj_p inj_n hold_p hold_n bst_en rst_n set set_b en_p en_p_b en_n en_n_b vdd 0 test_inject
xrp pin vpin set set_b vpr 0 pseudo_res
vinn_hold inn vpin 0
xwire pin inn 0 0 0 0 0 0 vdd 0 wire_loads

* FEEDBACK PSEUDO-RESISTOR
* Rf at zero bias, from 1 mV either side of VCM, where the summing nodes and the
* outputs sit.
vrf_plus rf_plus vcm 1m
vrf_minus rf_minus vcm -1m
xrf_plus rf_plus vcm set set_b vpr 0 pseudo_res
xrf_minus rf_minus vcm set set_b vpr 0 pseudo_res

.control
op
let rf_tohm = 2m/(i(vrf_minus) - i(vrf_plus))/1e12
echo "rf_tohm = $&rf_tohm"
ac lin 1 100 100
let y_pin = -i(vpin_drive)
let c_pin_pf = imag(y_pin)/(2*pi*100)*1e12
let g_pin_ns = real(y_pin)*1e9
echo "c_pin_pf = $&c_pin_pf"
echo "g_pin_ns = $&g_pin_ns"
.endc
.end
