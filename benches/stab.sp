* vilbiofront stab: real part of the pin admittance from 0.1 Hz to 10 MHz

.include benches/channel.inc
.include benches/controls.inc

* RESET
* The deck is read in reset, and release_op.sh writes the released circuit seeded
* with the reset solution, which the analysis runs on.
vrst rst_d 0 0
rrst rst_d rst_n 1k

* PIN DRIVE
* Both pins are driven in antiphase from sources at VCM through current probes.
bvcm vcm_b 0 v=v(xdut.vcm)
vac_p src_p vcm_b dc 0 ac 0.5
vac_n src_n vcm_b dc 0 ac 0.5 180
rsrc_p src_p probe_p 1k
rsrc_n src_n probe_n 1k
vim_p probe_p inp 0
vim_n probe_n inn 0

.control
op
wrnodev reset_op.txt
listing runnable > released.sp
shell sh "$ROOT/benches/release_op.sh"
source released.sp
op
let op_dev = max(abs(v(xdut.inp_s) - v(outn)), abs(v(xdut.inn_s) - v(outp)))
let op_dev = max(op_dev, max(abs(v(xdut.xp) - v(xdut.xbooster_p.g)), abs(v(xdut.xn) - v(xdut.xbooster_n.g))))
let op_dev = max(op_dev, max(abs(v(xdut.gpp) - v(xdut.vbp)), abs(v(xdut.gpn) - v(xdut.vbp))))
let op_dev_mv = op_dev*1e3
set released = $curplot

ac dec 20 0.1 10meg
let g_pin = min(real(i(vim_p)/v(inp)), real(i(vim_n)/v(inn)))
let pin_re_min = vecmin(g_pin)
let op_dev_mv = {$released}.op_dev_mv

* FIGURES
* opfigures.py prints them once the log shows that every operating point converged.
print op_dev_mv pin_re_min > figures.txt
.endc
.end
