* vilbiofront kick: a 10 mV step into the floating INP through Cinj in test mode

.include benches/channel.inc

* RESET AND TEST STATE
* INP is injected and INN held from 25 ms, as in the test sequence after its clamp
* window. The pin floats on Cinj, its pseudo-resistor and the amplifier.
vrst rst_d 0 pwl(0 0 20m 0 20.01m {vdd})
rrst rst_d rst_n 1k
vbst_en bst_en_d 0 {vdd}
rbst_en bst_en_d bst_en 1k
vinj_p inj_p_d 0 pwl(0 0 25m 0 25.0002m {vdd})
rinj_p inj_p_d inj_p 1k
vinj_n inj_n_d 0 0
rinj_n inj_n_d inj_n 1k
vhold_p hold_p_d 0 0
rhold_p hold_p_d hold_p 1k
vhold_n hold_n_d 0 pwl(0 0 25m 0 25.0002m {vdd})
rhold_n hold_n_d hold_n 1k

* KICK
* TIN steps by 10 mV with a 10 us edge at 30 ms, 5 ms into the test state.
btin tin_d 0 v=v(vdd)/2 + 10m*(time > 30m ? min((time - 30m)/10u, 1) : 0)
rtin tin_d tin 1k

.save v(outp) v(outn) v(inp)

.control
* FLATTENED CAPACITORS
* The run uses a listing in which each cap_cmim unit's series resistor is dropped
* (flatten_caps.sh), because at 55 mOhm it makes the teraohm nodes drift.
listing runnable > flat.sp
shell sh "$ROOT/benches/flatten_caps.sh" flat.sp
source flat.sp
save v(outp) v(outn) v(inp)

set wr_singlescale
set wr_vecnames
option numdgt=10

tran 5u 0.23 0 5u
let vod = v(outp) - v(outn)
meas tran m_before find vod at=29.9m
meas tran m_after_1ms find vod at=31m
meas tran m_end find vod at=0.23
meas tran m_pin_end find v(inp) at=0.23
let kick_on_1ms_mv = (m_after_1ms - m_before)*1e3
let kick_on_end_mv = (m_end - m_before)*1e3
let kick_on_pin_mv = m_pin_end*1e3
print kick_on_1ms_mv kick_on_end_mv kick_on_pin_mv

alter vbst_en dc=0
tran 5u 0.23 0 5u
let vod = v(outp) - v(outn)
meas tran m_before find vod at=29.9m
meas tran m_after_1ms find vod at=31m
meas tran m_end find vod at=0.23
meas tran m_pin_end find v(inp) at=0.23
let kick_off_1ms_mv = (m_after_1ms - m_before)*1e3
let kick_off_end_mv = (m_end - m_before)*1e3
let kick_off_pin_mv = m_pin_end*1e3
print kick_off_1ms_mv kick_off_end_mv kick_off_pin_mv
.endc
.end
