* vilbiofront tran: 100 Hz tone through each electrode model, sine-fit gain and residual

.include benches/channel.inc
.include benches/controls.inc

* RESET
* RST_N is held low for 20 ms after the supply, then released with a 10 us edge.
vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k

* ELECTRODE SOURCES
* The sources sit at VCM, so the electrodes carry no DC into the pins.
bvcm vcm_b 0 v=v(xdut.vcm)
bsrc src 0 v=v(vcm_b)+(0.5m+v(swing))*sin(2*pi*100*time)
bref ref 0 v=v(vcm_b)-(0.5m+v(swing))*sin(2*pi*100*time)
* Extra tone amplitude for the output swing run, zero in the gain runs.
vswing swing 0 pwl(0 0 1 0)

* ELECTRODES
* Dry contact 1 MOhm || 10 nF; the non-contact values 1 GOhm || 20 pF are set by alter.
re_p src inp 1meg
ce_p src inp 10n
re_n ref inn 1meg
ce_n ref inn 10n

.save v(outp) v(outn) v(src) v(ref)

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp
save v(outp) v(outn) v(src) v(ref)

set wr_singlescale
set wr_vecnames
option numdgt=10

tran 20u 0.4 0 20u
wrdata tran_dry.txt v(outp) v(outn) v(src) v(ref)

alter re_p 1g
alter re_n 1g
alter ce_p 20p
alter ce_n 20p
tran 20u 0.4 0 20u
wrdata tran_nc.txt v(outp) v(outn) v(src) v(ref)

* OUTPUT SWING
* Dry contact again, with a 5 mV tone on each electrode from 25 ms, a zero
* crossing, for two periods. The figures come from 33.75 ms to the end, a little over
* one period. The step stays at 5 us, because near the rails a 20 us step into
* clipping does not converge.
alter re_p 1meg
alter re_n 1meg
alter ce_p 10n
alter ce_n 10n
alter vswing pwl = [ 0 0 25m 0 25.001m 4.5m ]
save v(xdut.inp_s) v(xdut.inn_s) v(xdut.vcm)
tran 5u 45m 0 5u

let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let sum_cm = (v(xdut.inp_s) + v(xdut.inn_s))/2
let sum_dm = v(xdut.inp_s) - v(xdut.inn_s)
meas tran vcm_rest find v(xdut.vcm) at=24.9m
meas tran sum_cm_rest find sum_cm at=24.9m
let vocm_err = abs(vocm - vcm_rest)
let sum_cm_dev = abs(sum_cm - sum_cm_rest)
let sum_dm_abs = abs(sum_dm)
meas tran vod_max max vod from=33.75m to=45m
meas tran vod_min min vod from=33.75m to=45m
meas tran vocm_err_max max vocm_err from=33.75m to=45m
meas tran sum_cm_dev_max max sum_cm_dev from=33.75m to=45m
meas tran sum_dm_max max sum_dm_abs from=33.75m to=45m

* Common mode where vod first crosses each level after 33.75 ms, rising for the
* positive levels and falling for the negative ones, interpolated.
let levels = vector(5)*0
let levels[1] = 0.4
let levels[2] = -0.4
let levels[3] = 0.8
let levels[4] = -0.8
let crossing = vector(5)*0 - 1
let samples = length(time)
let index = 1
while index < samples
  if time[index] >= 33.75m
    let level = 0
    while level < 5
      let target = levels[level]
      let before = vod[index - 1]
      let after = vod[index]
      if crossing[level] < 0
        if (target >= 0) & (before < target) & (after >= target)
          let crossing[level] = vocm[index - 1] + (target - before)/(after - before)*(vocm[index] - vocm[index - 1])
        end
        if (target < 0) & (before > target) & (after <= target)
          let crossing[level] = vocm[index - 1] + (target - before)/(after - before)*(vocm[index] - vocm[index - 1])
        end
      end
      let level = level + 1
    end
  end
  let index = index + 1
end

* PRINTS
* Nothing is printed unless the run reached its end.
let swing_end = time[length(time) - 1]
if swing_end > 44.99m
  let vcm_mv = vcm_rest*1e3
  let vod_max_mv = vod_max*1e3
  let vod_min_mv = vod_min*1e3
  let vocm_err_mv = vocm_err_max*1e3
  let sum_cm_dev_mv = sum_cm_dev_max*1e3
  let sum_dm_max_mv = sum_dm_max*1e3
  echo "vcm_mv = $&vcm_mv"
  echo "vod_max_mv = $&vod_max_mv"
  echo "vod_min_mv = $&vod_min_mv"
  echo "vocm_err_mv = $&vocm_err_mv"
  echo "sum_cm_dev_mv = $&sum_cm_dev_mv"
  echo "sum_dm_max_mv = $&sum_dm_max_mv"
  if crossing[0] > 0
    let vocm_mv = crossing[0]*1e3
    echo "vocm_0_mv = $&vocm_mv"
  end
  if crossing[1] > 0
    let vocm_mv = crossing[1]*1e3
    echo "vocm_p400_mv = $&vocm_mv"
  end
  if crossing[2] > 0
    let vocm_mv = crossing[2]*1e3
    echo "vocm_n400_mv = $&vocm_mv"
  end
  if crossing[3] > 0
    let vocm_mv = crossing[3]*1e3
    echo "vocm_p800_mv = $&vocm_mv"
  end
  if crossing[4] > 0
    let vocm_mv = crossing[4]*1e3
    echo "vocm_n800_mv = $&vocm_mv"
  end
end
.endc
.end
