* vilbiofront startup: state nodes after a supply ramp and reset release

.include spice/vilbiofront.spice
.include spice/wire_loads.spice
.include benches/controls.inc
.include benches/electrodes.inc

* SUPPLY RAMP AND RESET
* RST_N is held low for 20 ms after VDD is valid, then released.
.option method=gear reltol=1e-4
.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 100n
cpad_iref iref 0 1p
cpad_tin tin 0 1p
vrst rst_d 0 pwl(0 0 {ramp+20m} 0 {ramp+20.01m} {vdd})
rrst rst_d rst_n 1k

* BREAKPOINT TRAIN
* Edges every 0.25 us through the 10 us ramp and 20 us after it, because a 5 us step
* across the ramp stops on the pins' ESD diodes with "timestep too small".
vtrain train 0 pulse(0 1m 0 0.25u 0.25u 0.25u 1u 30)
rtrain train 0 1meg

xdut inp inn outp outn tin iref rst_n inj_p inj_n hold_p hold_n bst_en vdd 0 vilbiofront
cload_p outp 0 2p
cload_n outn 0 2p

.save v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.xp) v(xdut.xn) v(xdut.gp) v(xdut.gn)

.control
* FLATTENED CAPACITORS
* Both ramps run on a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp
save v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.xp) v(xdut.xn) v(xdut.gp) v(xdut.gn)
tran 5u 121m 0 5u
let dev = max(abs(v(xdut.xp) - v(xdut.gp)), abs(v(xdut.xn) - v(xdut.gn)))
let dev = max(dev, abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
meas tran dev_fast find dev at=120.01m

* The second ramp is set on the same listing, at the supply of the first run.
let vsup = vecmax(v(vdd))
alter @vdd[pwl] = [ 0 0 1m $&vsup ]
alter @vrst[pwl] = [ 0 0 21m 0 21.01m $&vsup ]
tran 5u 122m 0 5u
let dev = max(abs(v(xdut.xp) - v(xdut.gp)), abs(v(xdut.xn) - v(xdut.gn)))
let dev = max(dev, abs((v(outp) + v(outn))/2 - v(xdut.vcm)))
meas tran dev_slow find dev at=121m
let dev_mv = max(tran1.dev_fast, dev_slow)*1e3
print dev_mv
.endc
.end
