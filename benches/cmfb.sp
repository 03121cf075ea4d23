* cmfb loop: gain from the output common mode to VCMFB of the extracted block

* SUPPLIES AND BIAS
* Ideal sources at the levels of the bias leaf at each corner, picked by the
* supply (tt 1.2 V, slow 1.08 V, fast 1.32 V), and a copy of its reference
* diode MR0 at 100 nA for the tail gates.
vdd vdd 0 {vdd}
.param level_vcm = {vdd > 1.25 ? 0.63913 : vdd < 1.15 ? 0.74592 : 0.68066}
vvcm vcm 0 {level_vcm}
iref vdd iref 100n
xmr0 iref iref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* DUT
* The outputs sit at VCM through ideal sources, which carry the common-mode and
* differential tests. MNT2 of the OTA is the load on VCMFB.
xdut outp outn vcm vcmfb iref vdd 0 cmfb
ecm_p outp mid_p vcm 0 1
ecm_n outn mid_n vcm 0 1
vcm_p mid_p dm_p dc 0 ac 0
vcm_n mid_n dm_n dc 0 ac 0
vdm_p dm_p 0 dc 0 ac 0
vdm_n dm_n 0 dc 0 ac 0
xmnt2 tail vcmfb 0 0 sg13_lv_nmos w=8u l=4u ng=8 as=1.7e-12 ad=1.36e-12 ps=1.34e-05 pd=1.072e-05
vtail vdd tail dc 0

.control
op
let vcm_v = v(vcm)
let vcmfb_v = v(vcmfb)
echo "vcm_v = $&vcm_v"
echo "vcmfb_v = $&vcmfb_v"
let tail = i(vtail)*1e9
echo "tail_na = $&tail"

* COMMON MODE
alter vcm_p acmag = 1
alter vcm_n acmag = 1
ac dec 20 10 10meg
let gain = vdb(vcmfb)
let m_cm = -1000
let m_bw = 0
meas ac m_cm find gain at=100
let corner_db = m_cm - 3.0103
meas ac m_bw when gain=corner_db fall=1
set cm_db = "$&m_cm"
if m_cm > -1000
  echo "cm_gain_db = $&m_cm"
end
if m_bw > 0
  let bw_khz = m_bw/1e3
  echo "cm_bw_khz = $&bw_khz"
end
alter vcm_p acmag = 0
alter vcm_n acmag = 0

* DIFFERENTIAL
alter vdm_p acmag = 0.5
alter vdm_n acmag = -0.5
ac lin 1 100 100
let rejection = $cm_db - vdb(vcmfb)
echo "dm_rejection_db = $&rejection"
.endc

.end
