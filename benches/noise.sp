* vilbiofront noise: input-referred noise through the dry-contact electrode, booster on

.include benches/channel.inc
.include benches/controls.inc

* RESET
* The deck is read in reset, and release_op.sh writes the released circuit seeded
* with the reset solution, which the noise analysis runs on.
vrst rst_d 0 0
rrst rst_d rst_n 1k

* DIFFERENTIAL SOURCE
* The source sits between the two electrodes with INN's side at VCM, and the electrode
* resistors are noiseless, so the input-referred figure is the channel's own.
bvcm vcm_b 0 v=v(xdut.vcm)
vd src vcm_b dc 0 ac 1
re_p src inp 1meg noisy=0
ce_p src inp 10n
re_n vcm_b inn 1meg noisy=0
ce_n vcm_b inn 10n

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
let op_points = length(v(outp))
if op_points = 0
  echo "release: Newton found no operating point; the run ends here"
  quit 1
end
let op_dev = max(abs(v(xdut.inp_s) - v(outn)), abs(v(xdut.inn_s) - v(outp)))
let op_dev = max(op_dev, max(abs(v(xdut.xp) - v(xdut.gp)), abs(v(xdut.xn) - v(xdut.gn))))
let op_dev = max(op_dev, max(abs(v(xdut.gpp) - v(xdut.vbp)), abs(v(xdut.gpn) - v(xdut.vbp))))
let op_dev = max(op_dev, abs(v(xdut.a) - v(xdut.m)))
let op_dev_mv = op_dev*1e3
set released = $curplot

noise v(outp,outn) vd dec 20 1 10k 1
let vn_uvrms = inoise_total*1e6
let op_dev_mv = {$released}.op_dev_mv

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
print op_dev_mv vn_uvrms > figures.txt

* DEVICE SHARES
* Output noise of each device over the band, for the noise budget, not judged.
print all > noise_devices.txt
.endc
.end
