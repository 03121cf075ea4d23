* vilbiofront power: supply and reference power from a transient, test mode off

.include benches/channel.inc
.include benches/controls.inc
.include benches/electrodes.inc

vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp

tran 50u 60m 0 50u
let pdd = -v(vdd)*i(vdd)
meas tran pavg avg pdd from=40m to=60m
let total_uw = pavg*1e6
print total_uw
.endc
.end
