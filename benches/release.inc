* vilbiofront released operating point of the channel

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
.endc
