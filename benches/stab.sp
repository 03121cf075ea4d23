* vilbiofront stab: loop gains of the OTA and CMFB loops

.include spice/vilbiofront.spice
.include spice/wire_loads.spice
.include benches/controls.inc

* SUPPLY
vdd vdd 0 {vdd}
cpad_tin tin 0 1p

* LOOP HARNESS
* The channel's leaves, with the OTA outputs and the icmfb output M kept apart from
* the nets they drive so that the probes can sit between them. The boosters and the
* pin-bias resistors are left out because the pins are held at VCM by a source, which
* takes them out of every loop. The wire loads of XP and XN go to ground for the same
* reason.
.subckt stab_loop INP INN OUTP OUTN OTA_P OTA_N M_DRV M VCM TIN IREF RST_N INJ_P INJ_N HOLD_P HOLD_N BST_EN VDD VSS
xbias IREF VBPT VCM VPIN VBP VCN VCP VBNB VBNBC VBPB VBPBC VPR VDD VSS bias
xota INP_S INN_S GPP GPN OTA_P OTA_N VCMFB TN VBPT IREF VCP VCN VDD VSS ota
xcmfb OUTP OUTN VCM VCMFB IREF VDD VSS cmfb
xcap_in INP INN INP_S INN_S OUTP OUTN GPP GPN M cap_in
xicmfb TN A M_DRV VCM VCN VCP IREF VDD VSS icmfb
xrm_a A M SET SET_B VPR VSS pseudo_res
xrm_b A M SET SET_B VPR VSS pseudo_res
xrf_p INP_S OUTN SET SET_B VPR VSS pseudo_res
xrf_n INN_S OUTP SET SET_B VPR VSS pseudo_res
xrg_p GPP VBP SET SET_B VPR VSS pseudo_res
xrg_n GPN VBP SET SET_B VPR VSS pseudo_res
xtest_inject TIN INP INN VPIN INJ_P INJ_N HOLD_P HOLD_N BST_EN RST_N SET SET_B EN EN_B VDD VSS test_inject
xwire_loads INP INN INP_S INN_S OUTP OUTN VSS VSS VSS wire_loads
.ends

* HARNESS AND LOADS
xloop loop_inp loop_inn loop_outp loop_outn ota_p ota_n icm_drv icm_m loop_vcm tin loop_iref rst_n inj_p inj_n hold_p hold_n bst_en vdd 0 stab_loop
iref_loop vdd loop_iref 100n
cpad_loop_iref loop_iref 0 1p
cload_loop_p loop_outp 0 2p
cload_loop_n loop_outn 0 2p

* HARNESS PINS
* The pins follow VCM through a 1 F lowpass, so they sit at its DC value and stay at
* AC ground, as behind a low-impedance electrode.
evcm_loop loop_vcm_f 0 loop_vcm 0 1
rvcm_loop loop_vcm_f loop_vcm_l 1meg
cvcm_loop loop_vcm_l 0 1
epin_loop_p loop_inp 0 loop_vcm_l 0 1
epin_loop_n loop_inn 0 loop_vcm_l 0 1

* LOOP BREAK
* Double injection at the OTA outputs, a series voltage and a shunt current on each side.
vbreak_p ota_p loop_outp dc 0 ac 0
vbreak_n ota_n loop_outn dc 0 ac 0
iinject_p 0 loop_outp dc 0 ac 0
iinject_n 0 loop_outn dc 0 ac 0
* The same at the icmfb output M, single-ended.
vbreak_m icm_drv icm_m dc 0 ac 0
iinject_m 0 icm_m dc 0 ac 0

* RESET
* The deck is read in reset, and release_op.sh writes the released circuit seeded
* with the reset solution, which the analysis runs on.
vrst rst_d 0 0
rrst rst_d rst_n 1k

.control
* The reset and the released operating points both run on a listing in which each
* cap_cmim unit's series resistor is dropped (flatten_caps.sh), and the reset one
* starts from a solution at 27 C (warm_start.sh).
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
shell sh "$ROOT/benches/warm_start.sh" warm
source warm.sp
op
wrnodev warm_op.txt
shell sh "$ROOT/benches/warm_start.sh" seed
source reset.sp
op
wrnodev reset_op.txt
shell sh "$ROOT/benches/release_op.sh"
source released.sp
* Newton only: no gmin or source stepping and no transient fallback. When Newton
* fails the run ends here, since every later analysis would retry it.
optran 1 0 0 0 10n 0
op
let op_points = 0
let op_points = length(v(loop_outp))
if op_points = 0
  echo "release: Newton found no operating point; the run ends here"
  quit 1
end
let op_dev = max(abs(v(xloop.inp_s) - v(loop_outn)), abs(v(xloop.inn_s) - v(loop_outp)))
let op_dev = max(op_dev, max(abs(v(xloop.gpp) - v(xloop.vbp)), abs(v(xloop.gpn) - v(xloop.vbp))))
let op_dev = max(op_dev, abs(v(xloop.a) - v(icm_m)))
let op_dev_mv = op_dev*1e3
set released = $curplot

* OTA LOOP
* Both sides are driven in antiphase. T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv and Ti
* positive for negative feedback.
alter vbreak_p acmag=0.5
alter vbreak_n acmag=0.5
alter vbreak_n acphase=180
ac dec 40 1 1g
let t_voltage = -(v(ota_p) - v(ota_n))/(v(loop_outp) - v(loop_outn))
set differential_voltage = $curplot
alter vbreak_p acmag=0
alter vbreak_n acmag=0
alter iinject_p acmag=0.5
alter iinject_n acmag=0.5
alter iinject_n acphase=180
ac dec 40 1 1g
let i_ota = i(vbreak_p) - i(vbreak_n)
let t_current = -i_ota/(i_ota + 1)
let t_voltage = {$differential_voltage}.t_voltage
let t = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let t_db = db(t)
* The phase is wrapped into (-360, 0] deg. The common-mode loop gain turns through
* +250 deg below 100 Hz, where the input common-mode loop shares its path.
let phase = cph(t)*180/pi
let margin = 180 + phase - 360*ceil(phase/360)
meas ac m_ugf_ota when t_db=0 fall=last
meas ac m_pm_ota find margin when t_db=0 fall=last
set differential = $curplot

* COMMON-MODE LOOP
alter iinject_p acmag=0
alter iinject_n acmag=0
alter iinject_n acphase=0
alter vbreak_p acmag=0.5
alter vbreak_n acmag=0.5
alter vbreak_n acphase=0
ac dec 40 1 1g
let t_voltage = -(v(ota_p) + v(ota_n))/(v(loop_outp) + v(loop_outn))
set common_voltage = $curplot
alter vbreak_p acmag=0
alter vbreak_n acmag=0
alter iinject_p acmag=0.5
alter iinject_n acmag=0.5
ac dec 40 1 1g
let i_ota = i(vbreak_p) + i(vbreak_n)
let t_current = -i_ota/(i_ota + 1)
let t_voltage = {$common_voltage}.t_voltage
let t = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let t_db = db(t)
let phase = cph(t)*180/pi
let margin = 180 + phase - 360*ceil(phase/360)
meas ac m_ugf_cmfb when t_db=0 fall=last
meas ac m_pm_cmfb find margin when t_db=0 fall=last
set common = $curplot

* INPUT COMMON-MODE LOOP
* M reaches the summing nodes through Ccm, their common mode reaches the OTA tail TN,
* and icmfb integrates TN onto M.
alter iinject_p acmag=0
alter iinject_n acmag=0
alter vbreak_m acmag=1
ac dec 40 1 1g
let t_voltage = -v(icm_drv)/v(icm_m)
set icm_voltage = $curplot
alter vbreak_m acmag=0
alter iinject_m acmag=1
ac dec 40 1 1g
let i_icm = i(vbreak_m)
let t_current = -i_icm/(i_icm + 1)
let t_voltage = {$icm_voltage}.t_voltage
let t = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let t_db = db(t)
let phase = cph(t)*180/pi
let margin = 180 + phase - 360*ceil(phase/360)
meas ac m_ugf_icmfb when t_db=0 fall=last
meas ac m_pm_icmfb find margin when t_db=0 fall=last

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
let op_dev_mv = {$released}.op_dev_mv
let pm_ota_deg = {$differential}.m_pm_ota
let ugf_ota_khz = {$differential}.m_ugf_ota/1e3
let pm_cmfb_deg = {$common}.m_pm_cmfb
let ugf_cmfb_khz = {$common}.m_ugf_cmfb/1e3
let pm_icmfb_deg = m_pm_icmfb
let ugf_icmfb_khz = m_ugf_icmfb/1e3
print op_dev_mv pm_ota_deg pm_cmfb_deg ugf_ota_khz ugf_cmfb_khz pm_icmfb_deg ugf_icmfb_khz > figures.txt
.endc
.end
