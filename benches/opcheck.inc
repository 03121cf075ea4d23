* vilbiofront operating-point check
* ngspice falls back to a short transient when the operating point fails, and its
* state is no operating point, so every op-based deck tests these levels first and
* prints nothing when one is off.
.control
let op_ok = 1
if abs(v(xdut.inp_s) - v(outn)) > 10m
  let op_ok = 0
end
if abs(v(xdut.inn_s) - v(outp)) > 10m
  let op_ok = 0
end
if abs((v(outp) + v(outn))/2 - v(xdut.vcm)) > 50m
  let op_ok = 0
end
if abs(v(xdut.xp) - v(xdut.xbooster_p.g)) > 10m
  let op_ok = 0
end
if abs(v(xdut.xn) - v(xdut.xbooster_n.g)) > 10m
  let op_ok = 0
end
if abs(v(xdut.gpp) - v(xdut.vbp)) > 10m
  let op_ok = 0
end
if abs(v(xdut.gpn) - v(xdut.vbp)) > 10m
  let op_ok = 0
end
.endc
