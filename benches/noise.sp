* vilbiofront noise: input-referred noise through the dry-contact electrode, booster on

.include benches/channel.inc
.include benches/controls.inc

* RESET
* The deck is read in reset, and release_op.sh writes the released circuit seeded
* with the reset solution, which the noise analysis runs on.
vrst rst_d 0 0
rrst rst_d rst_n 1k

* DIFFERENTIAL SOURCE
* The source sits between the two electrodes with INN's side at VCM, and the electrode
* resistors are noiseless, so the input-referred figure is the channel's own.
bvcm vcm_b 0 v=v(xdut.vcm)
vd src vcm_b dc 0 ac 1
re_p src ep 1meg noisy=0
ce_p src ep 10n
re_n vcm_b en 1meg noisy=0
ce_n vcm_b en 10n

* SHORT-CIRCUIT PROBES
* Zero-volt sources in series with each electrode, read as voltages by unity
* transresistances, so that .noise gives each pin's current with the electrode shorted.
vsc_p ep inp 0
vsc_n en inn 0
hsc_p isc_p 0 vsc_p 1
hsc_n isc_n 0 vsc_n 1

.include benches/release.inc

.control
noise v(outp,outn) vd dec 20 1 10k 1
let vn_uvrms = inoise_total*1e6
let op_dev_mv = {$released}.op_dev_mv

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
print op_dev_mv vn_uvrms > figures.txt

* DEVICE SHARES
* Output noise of each device over the band, for the noise budget, not judged.
print all > noise_devices.txt

* CURVES
set wr_singlescale
set wr_vecnames
* noise leaves its totals current, and the densities are in the plot before them.
setplot previous
wrdata noise_density.txt inoise_spectrum

* NON-CONTACT ELECTRODE
* The same source behind 1 GOhm and 20 pF, noiseless. The pin's current noise is
* the input density over one electrode's |Z|, at 10 Hz and 100 Hz (points 20 and 40).
alter re_p = 1g
alter re_n = 1g
alter ce_p = 20p
alter ce_n = 20p
noise v(outp,outn) vd dec 20 1 10k 1
let vn_nc_uvrms = inoise_total*1e6
print all > noise_devices_nc.txt
set nc_totals = $curplot
setplot previous
let vn_nc_uvrms = {$nc_totals}.vn_nc_uvrms
let z_10hz = 1g/sqrt(1 + (2*pi*10*1g*20p)^2)
let z_100hz = 1g/sqrt(1 + (2*pi*100*1g*20p)^2)
let in_10hz_fa = inoise_spectrum[20]/z_10hz*1e15
let in_100hz_fa = inoise_spectrum[40]/z_100hz*1e15
print vn_nc_uvrms in_10hz_fa in_100hz_fa >> figures.txt

* SHORT-CIRCUIT CURRENT OF EACH PIN
* The electrodes shorted, each pin's current noise at 10 Hz and 100 Hz.
alter re_p = 1m
alter re_n = 1m
noise v(isc_p) vd dec 20 1 10k 1
print all > noise_devices_short.txt
setplot previous
let isc_p_10hz_fa = onoise_spectrum[20]*1e15
let isc_p_100hz_fa = onoise_spectrum[40]*1e15
set short_p = $curplot
noise v(isc_n) vd dec 20 1 10k 1
setplot previous
let isc_n_10hz_fa = onoise_spectrum[20]*1e15
let isc_n_100hz_fa = onoise_spectrum[40]*1e15
let isc_p_10hz_fa = {$short_p}.isc_p_10hz_fa
let isc_p_100hz_fa = {$short_p}.isc_p_100hz_fa
print isc_p_10hz_fa isc_p_100hz_fa isc_n_10hz_fa isc_n_100hz_fa >> figures.txt

* BOOSTER OFF
* BST_EN low opens both Cn switches. Newton starts from the booster-on solution.
alter vbst_en dc=0
alter re_p = 1g
alter re_n = 1g
op
noise v(outp,outn) vd dec 20 1 10k 1
let vn_nc_off_uvrms = inoise_total*1e6
set off_totals = $curplot
setplot previous
let vn_nc_off_uvrms = {$off_totals}.vn_nc_off_uvrms
let z_10hz = 1g/sqrt(1 + (2*pi*10*1g*20p)^2)
let z_100hz = 1g/sqrt(1 + (2*pi*100*1g*20p)^2)
let in_off_10hz_fa = inoise_spectrum[20]/z_10hz*1e15
let in_off_100hz_fa = inoise_spectrum[40]/z_100hz*1e15
print vn_nc_off_uvrms in_off_10hz_fa in_off_100hz_fa >> figures.txt
.endc
.end
