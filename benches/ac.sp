* vilbiofront ac: gain, bandwidth, input impedance and net input capacitance

.include benches/channel.inc
.include benches/controls.inc
.include benches/electrodes.inc

vrst rst_d 0 {vdd}
rrst rst_d rst_n 1k

.control
op
let op_ok = (abs(v(xdut.inp_s) - v(outn)) lt 10m) & (abs(v(xdut.inn_s) - v(outp)) lt 10m) & (abs(v(xdut.xp) - v(xdut.xbooster_p.g)) lt 10m) & (abs(v(xdut.xn) - v(xdut.xbooster_n.g)) lt 10m) & (abs(v(xdut.gpp) - v(xdut.vbp)) lt 10m)
if op_ok = 0
  echo "operating point not reached, no figure printed"
end
if op_ok = 1

* GAIN AND BANDWIDTH
ac dec 20 0.01 1meg
let outd = v(outp) - v(outn)
meas ac gain_lin find mag(outd) at=100
let gain_db = 20*log10(gain_lin)
let corner = gain_lin/sqrt(2)
meas ac f_upper when mag(outd)=corner fall=last
meas ac f_lower when mag(outd)=corner rise=1
print gain_db
let f_upper_khz = f_upper/1k
let f_lower_hz = f_lower
print f_upper_khz f_lower_hz

* PIN ADMITTANCE
* The electrodes are shorted so the source drives the pin itself; the other pin stays at VCM.
alter re_p 1
alter re_n 1
alter ce_p 1f
alter ce_n 1f
alter vac_n acmag=0
alter vac_p acmag=1
ac dec 10 1 1k
let y_p = -i(vim_p)/v(inp)
let c_p = imag(y_p)/(2*pi*frequency)
alter vac_p acmag=0
alter vac_n acmag=1
ac dec 10 1 1k
let y_n = -i(vim_n)/v(inn)
let c_n = imag(y_n)/(2*pi*frequency)
meas ac cnet_p_1hz find c_p at=1
meas ac cnet_p_10hz find c_p at=10
meas ac cnet_p_100hz find c_p at=100
meas ac cnet_p_1khz find c_p at=1000
meas ac cnet_n_100hz find c_n at=100
meas ac y_p_100 find mag(y_p) at=100
meas ac y_n_100 find mag(y_n) at=100
meas ac g_p_100 find real(y_p) at=100
meas ac g_n_100 find real(y_n) at=100
let zin_min_gohm = 1/max(y_p_100, y_n_100)/1e9
let cnet_min_pf = min(cnet_p_100hz, cnet_n_100hz)*1e12
let gpin_min_ns = min(g_p_100, g_n_100)*1e9
let cnet_1hz_pf = cnet_p_1hz*1e12
let cnet_10hz_pf = cnet_p_10hz*1e12
let cnet_100hz_pf = cnet_p_100hz*1e12
let cnet_1khz_pf = cnet_p_1khz*1e12
print zin_min_gohm cnet_min_pf gpin_min_ns
print cnet_1hz_pf cnet_10hz_pf cnet_100hz_pf cnet_1khz_pf
end
.endc
.end
