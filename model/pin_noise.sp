* vilbiofront model: current noise into the pins besides the amplifier, booster on

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias
.include spice/wire_loads.spice

* CONTROLS
ven en 0 {vdd}
ven_b en_b 0 0
vset set 0 0
vset_b set_b vdd 0

* PINS AT AC GROUND
* Both pins sit at VPIN through zero-volt sources, so their currents are the
* short-circuit currents, and isc reads their difference as a voltage.
vsc_p pin_p vpin dc 0 ac 1
vsc_n pin_n vpin 0
hsc_p isc_p 0 vsc_p 1
hsc_n isc isc_p vsc_n -1

* PIN LOADS
* Each G reaches its X through 1e15 H, a short for the operating point and open in
* the noise band, as in booster.sp. The test switches are left out: off, they moved
* the figures by under 0.01% at tt.
xcap pin_p pin_n xp xn sap sbp san sbn cap_booster
xrs_p gp xp set set_b vpr 0 pseudo_res
xrs_n gn xn set set_b vpr 0 pseudo_res
xbst_p xp sap sbp en en_b gp vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
xbst_n xn san sbn en en_b gn vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
lg_p gp xp 1e15
lg_n gn xn 1e15
xrp_p pin_p vpin set set_b vpr 0 pseudo_res
xrp_n pin_n vpin set set_b vpr 0 pseudo_res
xwire pin_p pin_n 0 0 0 0 xp xn vdd 0 wire_loads

.control
op

* DIFFERENTIAL SHORT-CIRCUIT CURRENT
* The bias leaf's noise reaches both pins alike and leaves the difference, as in the
* channel's differential input.
noise v(isc) vsc_p dec 20 1 10k 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata pin_noise.txt onoise_spectrum
let isc_diff_10hz_fa = onoise_spectrum[20]*1e15
let isc_diff_100hz_fa = onoise_spectrum[40]*1e15
echo "isc_diff_10hz_fa = $&isc_diff_10hz_fa"
echo "isc_diff_100hz_fa = $&isc_diff_100hz_fa"

* ONE PIN
noise v(isc_p) vsc_p dec 20 1 10k 1
setplot previous
let isc_p_10hz_fa = onoise_spectrum[20]*1e15
let isc_p_100hz_fa = onoise_spectrum[40]*1e15
echo "isc_p_10hz_fa = $&isc_p_10hz_fa"
echo "isc_p_100hz_fa = $&isc_p_100hz_fa"
.endc
.end
