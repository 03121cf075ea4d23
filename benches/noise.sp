* vilbiofront noise: input-referred noise through the dry-contact electrode, booster on

.include benches/channel.inc
.include benches/controls.inc

vrst rst_d 0 {vdd}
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
op
let op_ok = (abs(v(xdut.inp_s) - v(outn)) lt 10m) & (abs(v(xdut.inn_s) - v(outp)) lt 10m) & (abs(v(xdut.xp) - v(xdut.xbooster_p.g)) lt 10m) & (abs(v(xdut.xn) - v(xdut.xbooster_n.g)) lt 10m) & (abs(v(xdut.gpp) - v(xdut.vbp)) lt 10m)
if op_ok = 0
  echo "operating point not reached, no figure printed"
end
if op_ok = 1
  noise v(outp,outn) vd dec 20 1 10k 1
  setplot noise2
  let vn_uvrms = inoise_total*1e6
  print vn_uvrms
  print all
end
.endc
.end
