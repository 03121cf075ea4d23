* ota open loop: differential gain of the extracted block with 2 pF loads

* SUPPLIES AND BIAS
* Ideal sources at the levels of the bias leaf at each corner, picked by the
* supply (tt 1.2 V, slow 1.08 V, fast 1.32 V), and a copy of its reference
* diode MR0 at 100 nA for the tail gates.
vdd vdd 0 {vdd}
.param level_vcm = {vdd > 1.25 ? 0.63913 : vdd < 1.15 ? 0.74592 : 0.68066}
.param level_vcp = {vdd > 1.25 ? 0.55359 : vdd < 1.15 ? 0.48328 : 0.50978}
.param level_vbp = {vdd > 1.25 ? 0.71092 : vdd < 1.15 ? 0.30141 : 0.49539}
vvcm vcm 0 {level_vcm}
vvcn vcn 0 {level_vcm}
vvcp vcp 0 {level_vcp}
vvbp vbp 0 {level_vbp}
iref vdd iref 100n
xmr0 iref iref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xcmfb outp outn vcm vcmfb iref vdd 0 cmfb

* DUT
xdut inp_s inn_s gpp gpn outp outn vcmfb tn vbpt iref vcp vcn vdd 0 ota
rvbpt vbpt 0 1g
cload_p outp 0 2p
cload_n outn 0 2p

* INPUTS
* Each summing node takes its DC from the opposite output through a lowpass at
* 0.16 nHz, as Rf does in the channel, so the loop is open at every bench
* frequency. The PMOS gates sit at VBP and follow the summing nodes, as through Cc.
rdc_p outn lp_p 1g
cdc_p lp_p 0 1
rdc_n outp lp_n 1g
cdc_n lp_n 0 1
vin_p sig_p 0 dc 0 ac 0.5
vin_n sig_n 0 dc 0 ac -0.5
einp_s inp_s 0 vol='v(lp_p) + v(sig_p)'
einn_s inn_s 0 vol='v(lp_n) + v(sig_n)'
egpp gpp 0 vol='v(vbp) + v(sig_p)'
egpn gpn 0 vol='v(vbp) + v(sig_n)'

.control
op
let out_cm = (v(outp) + v(outn))/2
let vod_mv = (v(outp) - v(outn))*1e3
let idd = -i(vdd)*1e6
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&v(vcm)"
echo "vod_mv = $&vod_mv"
echo "supply_ua = $&idd"

ac dec 20 1 100meg
let gain = vdb(outp, outn)
let m_gain = -1000
let m_gbw = 0
meas ac m_gain find gain at=100
meas ac m_gbw when gain=0 fall=1
if m_gain > -1000
  echo "gain_db = $&m_gain"
end
if m_gbw > 0
  let gbw_mhz = m_gbw/1e6
  echo "gbw_mhz = $&gbw_mhz"
end
.endc

.end
