* vilbiofront ac: gain, input impedance and net input capacitance at 100 Hz

.include benches/channel.inc
.include benches/controls.inc

vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k

* TEST SOURCE
* ngspice finds no operating point with RST_N released, so the 100 Hz figures come
* from a transient after reset. The source drives one pin through 20 pF, and the pin
* admittance follows from the source and pin voltages; the other pin is held at VCM.
bvcm vcm_b 0 v=v(xdut.vcm)
bsrc src 0 v=v(vcm_b)+1m*sin(2*pi*100*time)
cm_p src inp 20p
cm_n src inn 20p
rbias_p vcm_b inp 1e15
rbias_n vcm_b inn 1

.save v(outp) v(outn) v(src) v(inp) v(inn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 20u 0.4 0 20u
wrdata pin_inp.txt v(outp) v(outn) v(src) v(inp) v(inn)

alter rbias_p 1
alter rbias_n 1e15
tran 20u 0.4 0 20u
wrdata pin_inn.txt v(outp) v(outn) v(src) v(inp) v(inn)
.endc
.end
