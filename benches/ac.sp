* vilbiofront ac: gain, bandwidth, input impedance and net input capacitance

.include benches/channel.inc
.include benches/controls.inc

* RESET
* The deck is read in reset, and release_op.sh writes the released circuit seeded
* with the reset solution, which every analysis below runs on.
vrst rst_d 0 0
rrst rst_d rst_n 1k

* PIN DRIVE
* Each pin is driven from a source at VCM through 1 kOhm and a current probe, so its
* DC is the source's and its admittance is the probe current over the pin voltage.
bvcm vcm_b 0 v=v(xdut.vcm)
vac_p src_p vcm_b dc 0 ac 0.5
vac_n src_n vcm_b dc 0 ac 0.5 180
rsrc_p src_p probe_p 1k
rsrc_n src_n probe_n 1k
* The non-contact electrode's capacitor, left at 1 aF until its run.
cnc_p src_p probe_p 1e-18
cnc_n src_n probe_n 1e-18
* 1e15 H across each source keeps the pins' DC that of the 1 kOhm run, because
* Newton alone does not always converge with the pins behind 1 GOhm. It is
* 6e12 Ohm at the lowest frequency swept.
lnc_p src_p probe_p 1e15
lnc_n src_n probe_n 1e15
vim_p probe_p inp 0
vim_n probe_n inn 0

.include benches/release.inc

.control
let vod_mv = (v(outp) - v(outn))*1e3

* STACK HEADROOM
* Vds of every OTA stack device in mV, from node voltages, because the extracted OTA
* renames and splits its devices. Weak inversion needs about 100 mV to saturate.
let vds_mp1_mv = (v(vdd) - v(xdut.xota.dp1))*1e3
let vds_mp2_mv = (v(vdd) - v(xdut.xota.dp2))*1e3
let vds_mpc1_mv = (v(xdut.xota.dp1) - v(outn))*1e3
let vds_mpc2_mv = (v(xdut.xota.dp2) - v(outp))*1e3
let vds_mnc1_mv = (v(outn) - v(xdut.xota.dn1))*1e3
let vds_mnc2_mv = (v(outp) - v(xdut.xota.dn2))*1e3
let vds_mn1_mv = (v(xdut.xota.dn1) - v(xdut.tn))*1e3
let vds_mn2_mv = (v(xdut.xota.dn2) - v(xdut.tn))*1e3
let vds_mnt_mv = v(xdut.tn)*1e3

* DIFFERENTIAL
ac dec 20 1e-4 10meg
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac m_gain find gain at=100
let corner_db = m_gain - 3.0103
* A corner outside the sweep leaves its sentinel of 0, and its figure is not printed.
let m_f_lower = 0
let m_f_upper = 0
meas ac m_f_lower when gain=corner_db rise=1
meas ac m_f_upper when gain=corner_db fall=last
let c_pf = imag(i(vim_p)/v(inp))/(2*pi*frequency)*1e12
meas ac m_cnet_1hz find c_pf at=1
meas ac m_cnet_10hz find c_pf at=10
meas ac m_cnet_1khz find c_pf at=1k
let y_p = i(vim_p)/v(inp)
let y_n = i(vim_n)/v(inn)
let b_p = imag(y_p)
let b_n = imag(y_n)
let g_p = real(y_p)
let g_n = real(y_n)
let z_p = mag(1/y_p)
let z_n = mag(1/y_n)


* Points below 0.1 Hz are lifted by 1 S, so that the minimum of Re{Y_pin} covers
* 0.1 Hz to 10 MHz.
let g_band = min(g_p, g_n) + (frequency lt 0.1)
let pin_re_min = vecmin(g_band)
meas ac cnet_diff_p find b_p at=100
meas ac cnet_diff_n find b_n at=100
meas ac gpin_diff_p find g_p at=100
meas ac gpin_diff_n find g_n at=100
meas ac zin_diff_p find z_p at=100
meas ac zin_diff_n find z_n at=100

* SERVO DAMPING
* X seen from the drive peaks at the servo's resonance, below 10 Hz. Near it the
* response is a second-order highpass, so the peak over the 100 Hz level, M, gives
* zeta^2 = (1 - sqrt(1 - 1/M^2))/2. A response with no peak has zeta of at least
* 0.707 and is given as 0.707.
let hx_p = mag(v(xdut.xp)/(v(src_p) - v(vcm_b)))
let hx_n = mag(v(xdut.xn)/(v(src_n) - v(vcm_b)))
meas ac hx_p_peak max hx_p from=1e-3 to=10
meas ac hx_p_ref find hx_p at=100
meas ac hx_n_peak max hx_n from=1e-3 to=10
meas ac hx_n_ref find hx_n at=100

* CURVES
set wr_singlescale
set wr_vecnames
wrdata ac_diff.txt gain z_p z_n
set diff = $curplot

* COMMON MODE
alter vac_n acphase=0
ac dec 20 1 1k
let y_p = i(vim_p)/v(inp)
let y_n = i(vim_n)/v(inn)
let b_p = imag(y_p)
let b_n = imag(y_n)
let g_p = real(y_p)
let g_n = real(y_n)
let z_p = mag(1/y_p)
let z_n = mag(1/y_n)
meas ac cnet_cm_p find b_p at=100
meas ac cnet_cm_n find b_n at=100
meas ac gpin_cm_p find g_p at=100
meas ac gpin_cm_n find g_n at=100
meas ac zin_cm_p find z_p at=100
meas ac zin_cm_n find z_n at=100
set common = $curplot

* ONE PIN AT A TIME
* The other pin stays on its source, which holds it at VCM.
alter vac_n acmag=0
alter vac_p acmag=1
ac dec 20 1 1k
let y_p = i(vim_p)/v(inp)
let b_p = imag(y_p)
let g_p = real(y_p)
let z_p = mag(1/y_p)
meas ac cnet_se_p find b_p at=100
meas ac gpin_se_p find g_p at=100
meas ac zin_se_p find z_p at=100
set single_p = $curplot
alter vac_p acmag=0
alter vac_n acmag=1
ac dec 20 1 1k
let y_n = i(vim_n)/v(inn)
let b_n = imag(y_n)
let g_n = real(y_n)
let z_n = mag(1/y_n)
meas ac cnet_se_n find b_n at=100
meas ac gpin_se_n find g_n at=100
meas ac zin_se_n find z_n at=100
set single_n = $curplot

* NON-CONTACT ELECTRODE
* The same antiphase drive behind 1 GOhm and 20 pF, for the servo's damping alone.
alter vac_p acmag=0.5
alter vac_n acmag=0.5
alter vac_n acphase=180
alter rsrc_p = 1g
alter rsrc_n = 1g
alter cnc_p = 20p
alter cnc_n = 20p
ac dec 20 1e-3 200
let hx_p = mag(v(xdut.xp)/(v(src_p) - v(vcm_b)))
let hx_n = mag(v(xdut.xn)/(v(src_n) - v(vcm_b)))
meas ac hx_p_peak max hx_p from=1e-3 to=10
meas ac hx_p_ref find hx_p at=100
meas ac hx_n_peak max hx_n from=1e-3 to=10
meas ac hx_n_ref find hx_n at=100
set noncontact = $curplot

* WORST OF THE THREE DRIVES AND BOTH PINS
let gain_db = {$diff}.m_gain
let pin_re_min = {$diff}.pin_re_min
let scale = 1e12/(2*pi*100)
let cnet_diff_p_pf = {$diff}.cnet_diff_p*scale
let cnet_diff_n_pf = {$diff}.cnet_diff_n*scale
let cnet_cm_p_pf = {$common}.cnet_cm_p*scale
let cnet_cm_n_pf = {$common}.cnet_cm_n*scale
let cnet_se_p_pf = {$single_p}.cnet_se_p*scale
let cnet_se_n_pf = {$single_n}.cnet_se_n*scale
let cnet_min_pf = min(min(min(cnet_diff_p_pf, cnet_diff_n_pf), min(cnet_cm_p_pf, cnet_cm_n_pf)), min(cnet_se_p_pf, cnet_se_n_pf))
let zin_min_gohm = min(min(min({$diff}.zin_diff_p, {$diff}.zin_diff_n), min({$common}.zin_cm_p, {$common}.zin_cm_n)), min({$single_p}.zin_se_p, {$single_n}.zin_se_n))/1e9
let gpin_min_ns = min(min(min({$diff}.gpin_diff_p, {$diff}.gpin_diff_n), min({$common}.gpin_cm_p, {$common}.gpin_cm_n)), min({$single_p}.gpin_se_p, {$single_n}.gpin_se_n))*1e9

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
let op_dev_mv = {$released}.op_dev_mv
let vod_mv = {$released}.vod_mv
print op_dev_mv vod_mv gain_db zin_min_gohm cnet_min_pf gpin_min_ns pin_re_min > figures.txt
let f_upper_khz = {$diff}.m_f_upper/1e3
let f_lower_hz = {$diff}.m_f_lower
if f_upper_khz > 0
  print f_upper_khz >> figures.txt
end
if f_lower_hz > 0
  print f_lower_hz >> figures.txt
end
print cnet_diff_p_pf cnet_diff_n_pf cnet_cm_p_pf cnet_cm_n_pf cnet_se_p_pf cnet_se_n_pf >> figures.txt
let cnet_diff_p_1hz = {$diff}.m_cnet_1hz
let cnet_diff_p_10hz = {$diff}.m_cnet_10hz
let cnet_diff_p_1khz = {$diff}.m_cnet_1khz
print cnet_diff_p_1hz cnet_diff_p_10hz cnet_diff_p_1khz >> figures.txt

let xpeak_dry_p = {$diff}.hx_p_peak/{$diff}.hx_p_ref
let xpeak_dry_n = {$diff}.hx_n_peak/{$diff}.hx_n_ref
let xpeak_nc_p = {$noncontact}.hx_p_peak/{$noncontact}.hx_p_ref
let xpeak_nc_n = {$noncontact}.hx_n_peak/{$noncontact}.hx_n_ref
print xpeak_dry_p xpeak_dry_n xpeak_nc_p xpeak_nc_n >> figures.txt
let peaks = vector(4)
let peaks[0] = xpeak_dry_p
let peaks[1] = xpeak_dry_n
let peaks[2] = xpeak_nc_p
let peaks[3] = xpeak_nc_n
let zetas = 0.707 + 0*peaks
let zetas = (peaks gt 1)*sqrt(abs(1 - sqrt(abs(1 - 1/(peaks*peaks))))/2) + (peaks le 1)*0.707
let zeta_dry_p = zetas[0]
let zeta_dry_n = zetas[1]
let zeta_nc_p = zetas[2]
let zeta_nc_n = zetas[3]
let zeta_min = vecmin(zetas)
print zeta_dry_p zeta_dry_n zeta_nc_p zeta_nc_n zeta_min >> figures.txt

let vds_mp1_mv = {$released}.vds_mp1_mv
let vds_mp2_mv = {$released}.vds_mp2_mv
let vds_mpc1_mv = {$released}.vds_mpc1_mv
let vds_mpc2_mv = {$released}.vds_mpc2_mv
let vds_mnc1_mv = {$released}.vds_mnc1_mv
let vds_mnc2_mv = {$released}.vds_mnc2_mv
let vds_mn1_mv = {$released}.vds_mn1_mv
let vds_mn2_mv = {$released}.vds_mn2_mv
let vds_mnt_mv = {$released}.vds_mnt_mv
print vds_mp1_mv vds_mp2_mv vds_mpc1_mv vds_mpc2_mv vds_mnc1_mv vds_mnc2_mv vds_mn1_mv vds_mn2_mv vds_mnt_mv >> figures.txt
.endc
.end
