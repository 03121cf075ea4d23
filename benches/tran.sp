* vilbiofront tran: 100 Hz tone through each electrode model, sine-fit gain and residual

.include benches/channel.inc
.include benches/controls.inc

* RESET
* RST_N is held low for 20 ms after the supply, then released with a 10 us edge.
vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k

* ELECTRODE SOURCES
* The sources sit at VCM, so the electrodes carry no DC into the pins.
bvcm vcm_b 0 v=v(xdut.vcm)
bsrc src 0 v=v(vcm_b)+0.5m*sin(2*pi*100*time)
bref ref 0 v=v(vcm_b)-0.5m*sin(2*pi*100*time)

* ELECTRODES
* Dry contact 1 MOhm || 10 nF; the non-contact values 1 GOhm || 20 pF are set by alter.
re_p src inp 1meg
ce_p src inp 10n
re_n ref inn 1meg
ce_n ref inn 10n

.save v(outp) v(outn) v(src) v(ref)

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp
save v(outp) v(outn) v(src) v(ref)

set wr_singlescale
set wr_vecnames
option numdgt=10

tran 20u 0.4 0 20u
wrdata tran_dry.txt v(outp) v(outn) v(src) v(ref)

alter re_p 1g
alter re_n 1g
alter ce_p 20p
alter ce_n 20p
tran 20u 0.4 0 20u
wrdata tran_nc.txt v(outp) v(outn) v(src) v(ref)
.endc
.end
