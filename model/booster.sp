* vilbiofront model: boosters at the pins, on and off, bias from the bias leaf

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias

* CONTROLS
ven en 0 {vdd}
ven_b en_b 0 0
vset set 0 0
vset_b set_b vdd 0

* BOOSTERS ON, AT THE PINS
* Each G reaches its X through 1e15 H, a short for the operating point, as the
* servo's acquire ties them, and open at 100 Hz. The pins are driven in antiphase
* first and then in phase, because cap_booster's untied substrate node couples them.
vpin_p on_p vpin dc 0 ac 0.5
vpin_n on_n vpin dc 0 ac 0.5 180
xcap_on on_p on_n xp_on xn_on sap_on sbp_on san_on sbn_on cap_booster
xrs_p_on gp_on xp_on set set_b vpr 0 pseudo_res
xrs_n_on gn_on xn_on set set_b vpr 0 pseudo_res
xbst_p_on xp_on sap_on sbp_on en en_b gp_on vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
xbst_n_on xn_on san_on sbn_on en en_b gn_on vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
lg_p_on gp_on xp_on 1e15
lg_n_on gn_on xn_on 1e15

* BOOSTERS OFF, AT THE PINS
vpin_p_off off_p vpin dc 0 ac 0.5
vpin_n_off off_n vpin dc 0 ac 0.5 180
xcap_off off_p off_n xp_off xn_off sap_off sbp_off san_off sbn_off cap_booster
xrs_p_off gp_off xp_off set set_b vpr 0 pseudo_res
xrs_n_off gn_off xn_off set set_b vpr 0 pseudo_res
xbst_p_off xp_off sap_off sbp_off 0 vdd gp_off vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
xbst_n_off xn_off san_off sbn_off 0 vdd gn_off vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
lg_p_off gp_off xp_off 1e15
lg_n_off gn_off xn_off 1e15

* BOOSTER ON, DRIVEN AT X
* Its DC comes from the first cell through 1e15 H, and 1 F holds it at 10 kHz.
* Its Cn is a copy of the one in cap_booster.
vx_drive x_drive x_dc dc 0 ac 1
lx x_dc xp_on 1e15
cx x_dc 0 1
xcap_x 0 0 0 0 sa_x sb_x 0 0 cap_booster
xrs_x g_x x_drive set set_b vpr 0 pseudo_res
xbst_x x_drive sa_x sb_x en en_b g_x vbnb vbnbc vbpb vbpbc iref vpr vdd 0 booster
lg_x g_x x_drive 1e15

.control
op
let x_v = v(xp_on)
let sa_v = v(sap_on)
echo "x_v = $&x_v"
echo "sa_v = $&sa_v"

* ANTIPHASE, 100 HZ AT THE PINS
* X's drive waits for its own run, because the cells share the bias leaf.
alter vx_drive acmag=0
ac lin 1 100 100
let y_on = -i(vpin_p)/0.5
let y_off = -i(vpin_p_off)/0.5
let c_on_diff_pf = imag(y_on)/(2*pi*100)*1e12
let g_on_diff_ns = real(y_on)*1e9
let c_off_diff_pf = imag(y_off)/(2*pi*100)*1e12
let g_off_diff_ns = real(y_off)*1e9
echo "c_on_diff_pf = $&c_on_diff_pf"
echo "g_on_diff_ns = $&g_on_diff_ns"
echo "c_off_diff_pf = $&c_off_diff_pf"
echo "g_off_diff_ns = $&g_off_diff_ns"

* NEGATIVE IMPEDANCE AT X, 10 KHZ
alter vpin_p acmag=0
alter vpin_n acmag=0
alter vpin_p_off acmag=0
alter vpin_n_off acmag=0
alter vx_drive acmag=1
ac lin 1 10k 10k
let z_x = -1/i(vx_drive)
let r_mohm = -real(z_x)/1e6
echo "r_mohm = $&r_mohm"

* IN PHASE
alter vx_drive acmag=0
alter vpin_p acmag=0.5
alter vpin_n acmag=0.5
alter vpin_p_off acmag=0.5
alter vpin_n_off acmag=0.5
alter vpin_n acphase=0
alter vpin_n_off acphase=0
ac lin 1 100 100
let w = 2*pi*100
let y_on = -i(vpin_p)/0.5
let y_off = -i(vpin_p_off)/0.5
let c_on_cm_pf = imag(y_on)/w*1e12
let g_on_cm_ns = real(y_on)*1e9
let c_off_cm_pf = imag(y_off)/w*1e12
let g_off_cm_ns = real(y_off)*1e9
echo "c_on_cm_pf = $&c_on_cm_pf"
echo "g_on_cm_ns = $&g_on_cm_ns"
echo "c_off_cm_pf = $&c_off_cm_pf"
echo "g_off_cm_ns = $&g_off_cm_ns"
.endc
.end
