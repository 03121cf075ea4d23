* vilbiofront testmode: booster-on over booster-off amplitude ratio, controller in d_cosim

.include benches/channel.inc
.include benches/ctrl_cosim.inc

* TESTER
* Clock edges rise at 0.5 ms + k ms. The word 1010 is shifted on the edges at 25.5 to
* 28.5 ms and applied at 29.5 ms, so the four states start there.
vclk clk_d 0 pulse(0 {vdd} 0.5m 1u 1u 0.499m 1m)
rclk clk_d clk 1k
vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k
vsld sld_d 0 pwl(0 0 25.2m 0 25.201m {vdd} 28.8m {vdd} 28.801m 0)
rsld sld_d sld 1k
vsdi sdi_d 0 pwl(0 0 25.2m 0 25.201m {vdd} 26m {vdd} 26.001m 0 27m 0 27.001m {vdd} 28m {vdd} 28.001m 0)
rsdi sdi_d sdi 1k
cclk clk 0 1p
crst rst_n 0 1p
csld sld 0 1p
csdi sdi 0 1p

* TEST TONE
* The tone is phase-locked to CLK, so each clamp releases at a zero crossing. 0.6 mV
* keeps the booster-on output near 41 mV peak (69 mV at 1 mV, tt).
btin tin_d 0 v={vdd/2}+0.6m*sin(2*pi*100*time)
rtin tin_d tin 1k

* INTEGRATION
* With trapezoidal steps, or gear at the default reltol, the run stops with "timestep
* too small" at a state change (0.23 s at tt), so this deck integrates with gear at
* reltol 1e-4.
.option method=gear reltol=1e-4

.save v(outp) v(outn) v(busy)

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp

* OPERATING POINT IN RESET
* At reltol 1e-4 every stepping fails, and with the pads' ESD diodes the transient
* fallback fails too, so the reset point is solved at reltol 1e-3 first and seeds the
* transient's own operating point.
shell sh "$ROOT/benches/seeded_start.sh"
source started.sp
save v(outp) v(outn) v(busy)

set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5u 0.44 0 5u
wrdata testmode.txt v(outp) v(outn) v(busy)
.endc
.end
