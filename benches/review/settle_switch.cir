* SUPPLY AND DRIVES
vdd vdd 0 {vdd}
von set_on 0 {vdd}
voff set_off 0 0

* ON RESISTANCE
* B is swept, A sits 1 mV above it. The first cut is the same gate with its PMOS well
* at VDD.
vb b 0 0.6
va_on a_on b 1m
xon a_on b set_on set_off 0 pseudo_res
va_first a_first b 1m
xfirst_n a_first set_on b 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xfirst_p a_first set_off b vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06

* OFF LEAKAGE INTO A
* MNS and MPS as in the schematic, every terminal driven, so that no floating node
* limits the resolution. B is 5 mV above A, so subthreshold current is included.
vb_off b_off b 5m
va_leak a_leak b 0
xleak_n a_leak set_off b_off 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xleak_p a_leak set_on b_off b_off sg13_hv_pmos w=0.6u l=0.45u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
va_leak_first a_leak_first b 0
xleak_first_n a_leak_first set_off b_off 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
xleak_first_p a_leak_first set_on b_off vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06

* PAIR CONDUCTANCE
* With A and B equal, every node of the pair sits at that voltage and its four devices
* are alike, so the pair conducts a quarter of what one device does between its
* terminals. One device of the pair is driven here, its drain and well together, because
* the floating inner nodes of the whole leaf do not converge at these currents.
vg_dev g_dev b 0 ac 1
xdev g_dev b b g_dev sg13_lv_pmos w=0.15u l=10u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07

* CAPACITANCE AT A
* The whole leaf, switch off, B at AC ground.
vcap a_cap b 0 ac 1
xcap a_cap b set_off set_on 0 pseudo_res

.control
set num_threads=1

dc vb 0.1 1.0 0.01
let ron = 1e-3/(-i(va_on))/1e6
let ron_first = 1e-3/(-i(va_first))/1e6
let leak = -i(va_leak)*1e15
let leak_first = -i(va_leak_first)*1e15
meas dc ron_mohm_0p15 find ron at=0.15
meas dc ron_mohm_0p4 find ron at=0.4
meas dc ron_mohm_0p6 find ron at=0.6
meas dc ron_mohm_0p95 find ron at=0.95
meas dc ron_max_mohm max ron from=0.15 to=0.95
meas dc ron_first_max_mohm max ron_first from=0.15 to=0.95
meas dc ron_first_mohm_0p15 find ron_first at=0.15
meas dc ron_first_mohm_0p4 find ron_first at=0.4
meas dc ron_first_mohm_0p6 find ron_first at=0.6
meas dc ron_first_mohm_0p95 find ron_first at=0.95
meas dc leak_fa_0p15 find leak at=0.15
meas dc leak_fa_0p6 find leak at=0.6
meas dc leak_fa_0p95 find leak at=0.95
meas dc leak_first_fa_0p15 find leak_first at=0.15
meas dc leak_first_fa_0p6 find leak_first at=0.6
meas dc leak_first_fa_0p95 find leak_first at=0.95

foreach node 0.15 0.6 0.95
    alter vb dc=$node
    ac lin 1 1m 1m
    let pair_g = -real(i(vg_dev))/4*1e12
    echo "pair_ps_$node = $&pair_g"
    ac lin 1 1k 1k
    let cap = -imag(i(vcap))/(2*pi*1e3)*1e15
    echo "cap_a_ff_$node = $&cap"
end
.endc
.end
