* vilbiofront mc: yield of gain and input impedance over mismatch samples

.include benches/channel.inc
.include benches/controls.inc
.include benches/electrodes.inc

vrst rst_d 0 {vdd}
rrst rst_d rst_n 1k

.control
op
let op_ok = (abs(v(xdut.inp_s) - v(outn)) lt 10m) & (abs(v(xdut.inn_s) - v(outp)) lt 10m) & (abs(v(xdut.xp) - v(xdut.xbooster_p.g)) lt 10m) & (abs(v(xdut.xn) - v(xdut.xbooster_n.g)) lt 10m) & (abs(v(xdut.gpp) - v(xdut.vbp)) lt 10m)
if op_ok = 0
  echo "operating point not reached, no figure printed"
end
if op_ok = 1
  let vod_mv = (v(outp) - v(outn))*1e3
  print vod_mv

  ac lin 1 100 100
  let gain_db = 20*log10(mag(v(outp) - v(outn)))

  alter re_p 1
  alter re_n 1
  alter ce_p 1f
  alter ce_n 1f
  alter vac_n acmag=0
  alter vac_p acmag=1
  ac lin 1 100 100
  let z_p = mag(v(inp)/i(vim_p))
  alter vac_p acmag=0
  alter vac_n acmag=1
  ac lin 1 100 100
  let z_n = mag(v(inn)/i(vim_n))

  let zin_min_gohm = min(z_p, z_n)/1e9
  let ok = (zin_min_gohm ge 1.5) & (abs(gain_db - 40) le 1.5)
  print gain_db zin_min_gohm ok
end
.endc
.end
