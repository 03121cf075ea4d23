* vilbiofront model: OTA open loop with its CMFB, bias from the bias leaf

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias

* DUT
xota inp_s inn_s gpp gpn outp outn vcmfb tn vbpt iref vcp vcn vdd 0 ota
xcmfb outp outn vcm vcmfb iref vdd 0 cmfb
cload_p outp 0 2p
cload_n outn 0 2p

* INPUTS
* Each summing node takes its DC from the opposite output through a lowpass at
* 0.16 nHz, as Rf does in the channel, so the loop is open at every frequency
* here. The NMOS gates, the PMOS gates and the common mode have separate drives.
rdc_p outn lp_p 1g
cdc_p lp_p 0 1
rdc_n outp lp_n 1g
cdc_n lp_n 0 1
vdrive_n sig_n 0 dc 0 ac 1
vdrive_p sig_p 0 dc 0 ac 0
vdrive_c sig_c 0 dc 0 ac 0
einp_s inp_s 0 vol='v(lp_p) + 0.5*v(sig_n) + v(sig_c)'
einn_s inn_s 0 vol='v(lp_n) - 0.5*v(sig_n) + v(sig_c)'
egpp gpp 0 vol='v(vbp) + 0.5*v(sig_p)'
egpn gpn 0 vol='v(vbp) - 0.5*v(sig_p)'

.control
op
echo "tn_v = $&v(tn)"
echo "vcm_v = $&v(vcm)"
let vod_mv = (v(outp) - v(outn))*1e3
echo "vod_mv = $&vod_mv"

* NMOS GATES
ac dec 20 1 100meg
let a_n = (v(outp) - v(outn))
let c_n = -imag(i(einp_s))/(2*pi*real(frequency))/0.5
set wr_singlescale
set wr_vecnames
wrdata nmos.txt real(a_n) imag(a_n) c_n

* PMOS GATES
alter vdrive_n acmag=0
alter vdrive_p acmag=1
ac dec 20 1 100meg
let a_p = (v(outp) - v(outn))
let c_p = -imag(i(egpp))/(2*pi*real(frequency))/0.5
wrdata pmos.txt real(a_p) imag(a_p)
meas ac c_gate_p find c_p at=100
let c_gate_pf = c_gate_p*1e12
echo "c_gate_pf = $&c_gate_pf"

* TAIL NODE AGAINST THE INPUT COMMON MODE
alter vdrive_p acmag=0
alter vdrive_c acmag=1
ac lin 1 100 100
let k_tn_re = real(v(tn))
let k_tn_im = imag(v(tn))
echo "k_tn_re = $&k_tn_re"
echo "k_tn_im = $&k_tn_im"

* NOISE AT THE OUTPUT
alter vdrive_c acmag=0
alter vdrive_n acmag=1
noise v(outp,outn) vdrive_n dec 10 1 10k 1
setplot previous
wrdata onoise.txt onoise_spectrum
.endc
.end
