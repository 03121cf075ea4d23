* vilbiofront model: capacitor arrays at 100 Hz

* CAP_IN, SUMMING NODE DRIVEN
* Every other plate sits on a 0 V source, so each source's current is the
* capacitance from the driven plate to that plate.
vs_drive s_drive 0 dc 0 ac 1
vs_inp s_inp 0 0
vs_inn s_inn 0 0
vs_inn_s s_inn_s 0 0
vs_outp s_outp 0 0
vs_outn s_outn 0 0
vs_gpp s_gpp 0 0
vs_gpn s_gpn 0 0
vs_m s_m 0 0
xsum s_inp s_inn s_drive s_inn_s s_outp s_outn s_gpp s_gpn s_m cap_in

* CAP_IN, PINS DRIVEN
* The pins in antiphase, the other plates on 0 V. Besides Cin, each
* pin reaches the array's untied substrate node.
vd_p d_p 0 dc 0 ac 0.5
vd_n d_n 0 dc 0 ac -0.5
vd_inp_s d_inp_s 0 0
xdiff d_p d_n d_inp_s 0 0 0 0 0 0 cap_in

* CAP_BOOSTER, PIN AND SA DRIVEN
vb_drive b_drive 0 dc 0 ac 1
vb_xp b_xp 0 0
xpin b_drive 0 b_xp 0 0 0 0 0 cap_booster
vn_drive n_drive 0 dc 0 ac 1
vn_sbp n_sbp 0 0
xneg 0 0 0 0 n_drive n_sbp 0 0 cap_booster

.control
ac lin 1 100 100
let w = 2*pi*100
let cin_pf = imag(i(vs_inp))/w*1e12
let cf_pf = imag(i(vs_outn))/w*1e12
let cf_same_pf = imag(i(vs_outp))/w*1e12
let cin_par_diff_pf = -imag(i(vd_p))/w/0.5*1e12 - imag(i(vd_inp_s))/w/0.5*1e12
let cc_pf = imag(i(vs_gpp))/w*1e12
let ccm_pf = imag(i(vs_m))/w*1e12
let csum_pf = -imag(i(vs_drive))/w*1e12
let cb_pf = imag(i(vb_xp))/w*1e12
let cpin_b_pf = -imag(i(vb_drive))/w*1e12 - cb_pf
let cn_pf = imag(i(vn_sbp))/w*1e12
echo "cin_pf = $&cin_pf"
echo "cf_pf = $&cf_pf"
echo "cf_same_pf = $&cf_same_pf"
echo "cin_par_diff_pf = $&cin_par_diff_pf"
echo "cc_pf = $&cc_pf"
echo "ccm_pf = $&ccm_pf"
echo "csum_pf = $&csum_pf"
echo "cb_pf = $&cb_pf"
echo "cpin_b_pf = $&cpin_b_pf"
echo "cn_pf = $&cn_pf"
.endc
.end
