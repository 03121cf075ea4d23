* vilbiofront tin_step: 10 mV TIN step into the floating pin in each booster-on test state

.include benches/channel.inc

* RESET
* The run starts from the reset operating point, so RST_N is held low for 5 ms
* rather than the 20 ms that a supply ramp needs.
vrst rst_d 0 pwl(0 0 5m 0 5.01m {vdd})
rrst rst_d rst_n 1k

* TEST STATE
* The state is set from the start, so the reset solution is already the test state's.
* INP is on in the first run, and the control block alters the sources to INN on for
* the second.
vbst_en bst_en_d 0 {vdd}
rbst_en bst_en_d bst_en 1k
vinj_p inj_p_d 0 {vdd}
rinj_p inj_p_d inj_p 1k
vinj_n inj_n_d 0 0
rinj_n inj_n_d inj_n 1k
vhold_p hold_p_d 0 0
rhold_p hold_p_d hold_p 1k
vhold_n hold_n_d 0 {vdd}
rhold_n hold_n_d hold_n 1k
cpad_bst_en bst_en 0 1p
cpad_inj_p inj_p 0 1p
cpad_inj_n inj_n 0 1p
cpad_hold_p hold_p 0 1p
cpad_hold_n hold_n 0 1p

* STEP
btin tin_d 0 v=v(vdd)/2 + 10m*(time > 15m ? min((time - 15m)/10u, 1) : 0)
rtin tin_d tin 1k

* BREAKPOINT TRAINS
* Corners every 5 us on dummy loads, for 0.5 ms from the release and for 3 ms from
* the step, keep every time step through both events near 2.5 us. The outputs finish
* slewing within 0.5 ms of the step, though at tt the rising one stays within 0.1 V of
* VDD for about 6 ms. Outside the trains the step is at most 20 us, which resolves a
* ring of a few kHz. The last pulse field is the number of pulses.
vtrain_release train_release 0 pulse(0 1m 5m 5u 5u 5u 15u 34)
rtrain_release train_release 0 1meg
vtrain_step train_step 0 pulse(0 1m 15m 5u 5u 5u 15u 200)
rtrain_step train_step 0 1meg

* INTEGRATION
* Gear at the default reltol. At reltol 1e-4 the reset operating point fails every
* stepping and falls back to a transient one, which takes three times as long.
.option method=gear

.save v(vdd) v(outp) v(outn) v(inp) v(inn)

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp
save v(vdd) v(outp) v(outn) v(inp) v(inn)

set wr_singlescale
set wr_vecnames
option numdgt=10

* RING
* The peak is the largest move of the differential output within 5 ms of the step.
* The ring is its largest deviation over 5 to 10 ms after the step from a trend that
* is fitted by least squares, a quadratic in Legendre form for each 1 ms of that
* window. The drift of the pin and X after release, the step's own decay and the
* output's recovery from its rail are slower than a few hundred hertz and fall into
* the trend, while a ring of 1 kHz or more does not.
setplot new
set summary = $curplot
let peak = vector(2)*0
let ring = vector(2)*0
let measured = vector(2)*0

foreach side 0 1
  * INN ON IN THE SECOND RUN
  if $side = 1
    let supply = {$inp_run}.supply
    alter vinj_p dc=0
    alter vhold_n dc=0
    alter vinj_n dc=$&supply
    alter vhold_p dc=$&supply
  end
  tran 20u 25m 0 20u
  set run = $curplot
  let supply = v(vdd)[0]
  if $side = 0
    set inp_run = $curplot
    wrdata tin_step_p.txt v(outp) v(outn) v(inp) v(inn)
  else
    wrdata tin_step_n.txt v(outp) v(outn) v(inp) v(inn)
  end
  let vod = v(outp) - v(outn)
  let m_before = 1e3
  let m_high = -1e3
  let m_low = 1e3
  meas tran m_before find vod at=14.99m
  meas tran m_high max vod from=15m to=20m
  meas tran m_low min vod from=15m to=20m
  let state_ok = (m_before lt 1e3)*(m_high gt -1e3)*(m_low lt 1e3)
  let state_peak = max(m_high - m_before, m_before - m_low)
  let state_ring = 0

  * TREND AND RESIDUAL, 1 MS AT A TIME
  foreach window_start 20m 21m 22m 23m 24m
    let window_end = $window_start + 1m
    let u = (time - $window_start - 0.5m)/0.5m
    let vod_1 = vod*u
    let vod_2 = vod*(1.5*u*u - 0.5)
    let m_c0 = 1e3
    let m_c1 = 1e3
    let m_c2 = 1e3
    meas tran m_c0 integ vod from=$window_start to=$&window_end
    meas tran m_c1 integ vod_1 from=$window_start to=$&window_end
    meas tran m_c2 integ vod_2 from=$window_start to=$&window_end
    let resid = vod - (m_c0 + 3*m_c1*u + 5*m_c2*(1.5*u*u - 0.5))/1m
    let m_resid_high = 1e3
    let m_resid_low = -1e3
    meas tran m_resid_high max resid from=$window_start to=$&window_end
    meas tran m_resid_low min resid from=$window_start to=$&window_end
    let state_ok = state_ok*(m_c0 lt 1e3)*(m_c1 lt 1e3)*(m_c2 lt 1e3)*(m_resid_high lt 1e3)*(m_resid_low gt -1e3)
    let state_ring = max(state_ring, max(m_resid_high, -m_resid_low))
  end

  setplot $summary
  let peak[$side] = {$run}.state_peak
  let ring[$side] = {$run}.state_ring
  let measured[$side] = {$run}.state_ok
end

* FIGURES
* A state whose run stopped early or whose measure failed prints nothing.
if measured[0]
  let peak_p_mv = peak[0]*1e3
  let ring_p_pct = ring[0]/peak[0]*100
  print peak_p_mv ring_p_pct
end
if measured[1]
  let peak_n_mv = peak[1]*1e3
  let ring_n_pct = ring[1]/peak[1]*100
  print peak_n_mv ring_n_pct
end
if measured[0]*measured[1]
  let ring_pct = max(ring_p_pct, ring_n_pct)
  print ring_pct
end
.endc
.end
