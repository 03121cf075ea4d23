* vilbiofront stab: real part of the pin admittance from 0.1 Hz to 10 MHz

.include benches/channel.inc
.include benches/controls.inc

vrst rst_d 0 {vdd}
rrst rst_d rst_n 1k

* PIN DRIVE
* INP is driven directly from a source at VCM and INN is held at VCM.
bvcm vcm_b 0 v=v(xdut.vcm)
vac_p vcm_b inp dc 0 ac 1
vac_n vcm_b inn dc 0 ac 0

.control
op
let op_ok = (abs(v(xdut.inp_s) - v(outn)) lt 10m) & (abs(v(xdut.inn_s) - v(outp)) lt 10m) & (abs(v(xdut.xp) - v(xdut.xbooster_p.g)) lt 10m) & (abs(v(xdut.xn) - v(xdut.xbooster_n.g)) lt 10m) & (abs(v(xdut.gpp) - v(xdut.vbp)) lt 10m)
if op_ok = 0
  echo "operating point not reached, no figure printed"
end
if op_ok = 1
  ac dec 20 0.1 10meg
  let g_pin = real(i(vac_p)/v(inp))
  let pin_re_min = minimum(g_pin)
  print pin_re_min
end
.endc
.end
