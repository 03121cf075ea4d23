* vilbiofront stab: loop gains of the OTA and CMFB loops, and the pins of the four test states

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
xtest_inject TIN INP INN VPIN INJ_P INJ_N HOLD_P HOLD_N BST_EN RST_N SET SET_B EN_P EN_P_B EN_N EN_N_B VDD VSS test_inject
xwire_loads INP INN INP_S INN_S OUTP OUTN VSS VSS VDD VSS wire_loads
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

* TEST-STATE CHANNEL
* Read in the INP booster-on state; test_state.sh sets the others.
xstate state_inp state_inn state_outp state_outn state_tin state_iref rst_n state_inj_p state_inj_n state_hold_p state_hold_n state_bst_en vdd 0 vilbiofront
iref_state vdd state_iref 100n
cpad_state_iref state_iref 0 1p
cload_state_p state_outp 0 2p
cload_state_n state_outn 0 2p
ipin_state 0 state_inp dc 0 ac 0
ipin_state_n 0 state_inn dc 0 ac 0
vtin_state tin_state_d 0 dc {vdd/2} ac 0
rtin_state tin_state_d state_tin 1k
cpad_state_tin state_tin 0 1p
vbst_en_state bst_en_state_d 0 {vdd}
rbst_en_state bst_en_state_d state_bst_en 1k
vinj_p_state inj_p_state_d 0 {vdd}
rinj_p_state inj_p_state_d state_inj_p 1k
vinj_n_state inj_n_state_d 0 0
rinj_n_state inj_n_state_d state_inj_n 1k
vhold_p_state hold_p_state_d 0 0
rhold_p_state hold_p_state_d state_hold_p 1k
vhold_n_state hold_n_state_d 0 {vdd}
rhold_n_state hold_n_state_d state_hold_n 1k
cpad_state_bst_en state_bst_en 0 1p
cpad_state_inj_p state_inj_p 0 1p
cpad_state_inj_n state_inj_n 0 1p
cpad_state_hold_p state_hold_p 0 1p
cpad_state_hold_n state_hold_n 0 1p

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

* RELEASE OF THE HARNESS
* The harness and the test-state channel share the reset solution but are released
* one at a time, each from a listing without the other, because at slow the released
* Newton does not converge with both in one matrix.
shell cp flat.sp both.sp
shell cp reset_op.txt reset_both.txt
shell sed -i /state/d flat.sp reset_op.txt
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
set icmfb = $curplot

* TEST STATES
* 0 INP on, 1 INN on, 2 INP off, 3 INN off (booster). Each state needs its own reset
* point: released from state 0's nodesets, Newton gave NaN.
setplot new
set states = $curplot
let dev = vector(4)*0
let re_min = vector(4)*0
let count = vector(4)*0
let zeta_low = vector(4)*0
let f_low = vector(4)*0

foreach st 0 1 2 3
  shell sh "$ROOT/benches/test_state.sh" $st
  shell sh "$ROOT/benches/warm_start.sh" seed
  source reset.sp
  op
  wrnodev reset_op.txt
  shell sh "$ROOT/benches/release_op.sh"
  source released.sp
  optran 1 0 0 0 10n 0
  op
  let state_points = 0
  let state_points = length(v(state_outp))
  if state_points = 0
    echo "release: Newton found no operating point of test state $st; the run ends here"
    quit 1
  end
  let state_dev = max(abs(v(xstate.inp_s) - v(state_outn)), abs(v(xstate.inn_s) - v(state_outp)))
  let state_dev = max(state_dev, max(abs(v(xstate.xp) - v(xstate.gp)), abs(v(xstate.xn) - v(xstate.gn))))
  let state_dev = max(state_dev, max(abs(v(xstate.gpp) - v(xstate.vbp)), abs(v(xstate.gpn) - v(xstate.vbp))))
  let state_dev = max(state_dev, abs(v(xstate.a) - v(xstate.m)))
  set state_op = $curplot

  * FLOATING PIN
  if ($st = 0) or ($st = 2)
    alter ipin_state acmag=1
    ac dec 40 0.1 10meg
    let y_state = 1/v(state_inp)
    alter ipin_state acmag=0
  else
    alter ipin_state_n acmag=1
    ac dec 40 0.1 10meg
    let y_state = 1/v(state_inn)
    alter ipin_state_n acmag=0
  end
  let state_re_min = vecmin(real(y_state))
  set state_pin = $curplot

  * RESONANCES
  * Near a pole x_p in the plane of x = ln(w), ln H is -ln(x - x_p) plus a smooth
  * background, and its second difference e over the step h is -ln(1 - h^2/(x - x_p)^2)
  * whatever a linear background adds. Every peak of |e| above 2 h^2 (zeta below about
  * 0.65, where a lone real pole gives 0.4 h^2) that is the largest within 10 steps is
  * taken as a pole if ln|H| bends down there (Re e < 0) and skipped as a zero if not.
  * x - x_p then follows from e, with the sign that predicts the next point, and the
  * pole s = j exp(x_p) has f = exp(Re x_p)/(2 pi) and zeta = sin(Im x_p), negative in
  * the right half-plane. The state keeps the pole of lowest zeta.
  alter vtin_state acmag=1
  ac dec 200 0.1 10meg
  alter vtin_state acmag=0
  let gain_tin = (v(state_outp) - v(state_outn))/v(state_tin)
  let points = length(gain_tin)
  let h = ln(10)/200
  let x = ln(2*pi*real(frequency))
  let d = ln(gain_tin[1,points-1]/gain_tin[0,points-2])
  let e = d[1,points-2] - d[0,points-3]
  let found = 0
  let low_zeta = 1
  let low_f = 0
  let j = 10
  while j lt points - 13
    let peak = mag(e[j])
    if (peak gt 2*h^2) and (peak ge vecmax(mag(e[j-10,j+10]))) and (real(e[j]) lt 0)
      let z = sqrt(h^2/(1 - exp(-e[j])))
      if mag(e[j+1] + ln(1 - h^2/(h - z)^2)) lt mag(e[j+1] + ln(1 - h^2/(z + h)^2))
        let z = -z
      end
      let pole_zeta = sin(imag(x[j+1] - z))
      if pole_zeta lt low_zeta
        let low_zeta = pole_zeta
        let low_f = exp(real(x[j+1] - z))/(2*pi)
      end
      let found = found + 1
    end
    let j = j + 1
  end
  set state_tin = $curplot

  setplot $states
  let dev[$st] = {$state_op}.state_dev
  let re_min[$st] = {$state_pin}.state_re_min
  let count[$st] = {$state_tin}.found
  let zeta_low[$st] = {$state_tin}.low_zeta
  let f_low[$st] = {$state_tin}.low_f
end

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
let op_dev_mv = {$released}.op_dev_mv
let pm_ota_deg = {$differential}.m_pm_ota
let ugf_ota_khz = {$differential}.m_ugf_ota/1e3
let pm_cmfb_deg = {$common}.m_pm_cmfb
let ugf_cmfb_khz = {$common}.m_ugf_cmfb/1e3
let pm_icmfb_deg = {$icmfb}.m_pm_icmfb
let ugf_icmfb_khz = {$icmfb}.m_ugf_icmfb/1e3
print op_dev_mv pm_ota_deg pm_cmfb_deg ugf_ota_khz ugf_cmfb_khz pm_icmfb_deg ugf_icmfb_khz > figures.txt
* Per test state
setplot $states
let test_inp_on_op_dev_mv = dev[0]*1e3
let test_inn_on_op_dev_mv = dev[1]*1e3
let test_inp_off_op_dev_mv = dev[2]*1e3
let test_inn_off_op_dev_mv = dev[3]*1e3
let test_inp_on_re_min_ns = re_min[0]*1e9
let test_inn_on_re_min_ns = re_min[1]*1e9
let test_inp_off_re_min_ns = re_min[2]*1e9
let test_inn_off_re_min_ns = re_min[3]*1e9
let test_inp_on_resonances = count[0]
let test_inn_on_resonances = count[1]
let test_inp_off_resonances = count[2]
let test_inn_off_resonances = count[3]
print test_inp_on_op_dev_mv test_inn_on_op_dev_mv test_inp_off_op_dev_mv test_inn_off_op_dev_mv >> figures.txt
print test_inp_on_re_min_ns test_inn_on_re_min_ns test_inp_off_re_min_ns test_inn_off_re_min_ns >> figures.txt
print test_inp_on_resonances test_inn_on_resonances test_inp_off_resonances test_inn_off_resonances >> figures.txt
if count[0] gt 0
  let test_inp_on_zeta_min = zeta_low[0]
  let test_inp_on_zeta_f_hz = f_low[0]
  print test_inp_on_zeta_min test_inp_on_zeta_f_hz >> figures.txt
end
if count[1] gt 0
  let test_inn_on_zeta_min = zeta_low[1]
  let test_inn_on_zeta_f_hz = f_low[1]
  print test_inn_on_zeta_min test_inn_on_zeta_f_hz >> figures.txt
end
if count[2] gt 0
  let test_inp_off_zeta_min = zeta_low[2]
  let test_inp_off_zeta_f_hz = f_low[2]
  print test_inp_off_zeta_min test_inp_off_zeta_f_hz >> figures.txt
end
if count[3] gt 0
  let test_inn_off_zeta_min = zeta_low[3]
  let test_inn_off_zeta_f_hz = f_low[3]
  print test_inn_off_zeta_min test_inn_off_zeta_f_hz >> figures.txt
end
.endc
.end
