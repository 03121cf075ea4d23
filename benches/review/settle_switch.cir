* SUPPLY AND DRIVES
vdd vdd 0 {vdd}
von set_on 0 {vdd}
voff set_off 0 0

* BIAS
* The bias block from IREF gives VPR, the sink bias of every pseudo-resistor.
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias

* ON RESISTANCE
* B is swept, A sits 1 mV above it. The first cut is the same gate with its PMOS well
* at VDD.
vb b 0 0.6
va_on a_on b 1m
xon a_on b set_on set_off vpr 0 pseudo_res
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

* PSEUDO-RESISTOR AT 10 mV
* The whole leaf, switch off, A 10 mV above and below B at the node voltages of its
* uses, biased from the block's own VPR.
vr_015 br_015 0 0.15
vr_040 br_040 0 0.4
vr_060 br_060 0 0.6
vr_095 br_095 0 0.95
vr_vbp br_vbp vbp 0
vup_015 ar_015 br_015 10m
vup_040 ar_040 br_040 10m
vup_060 ar_060 br_060 10m
vup_095 ar_095 br_095 10m
vup_vbp ar_vbp br_vbp 10m
vdown_060 ad_060 br_060 -10m
xr_015 ar_015 br_015 set_off set_on vpr 0 pseudo_res
xr_040 ar_040 br_040 set_off set_on vpr 0 pseudo_res
xr_060 ar_060 br_060 set_off set_on vpr 0 pseudo_res
xr_095 ar_095 br_095 set_off set_on vpr 0 pseudo_res
xr_vbp ar_vbp br_vbp set_off set_on vpr 0 pseudo_res
xd_060 ad_060 br_060 set_off set_on vpr 0 pseudo_res

* CAPACITANCE AT A
* The whole leaf, switch off, B at AC ground.
vcap a_cap b 0 ac 1
xcap a_cap b set_off set_on vpr 0 pseudo_res

.control
set num_threads=1

* The chains below hang on their own sources, so every point of the sweep holds
* them; a lone op does not converge at slow.
dc vb 1.0 0.1 -0.01
foreach node 015 040 060 095 vbp
    let r = 10m/(-i(vup_$node))/1e12
    meas dc res_tohm_$node find r at=0.6
end
let r = 10m/i(vdown_060)/1e12
meas dc res_down_tohm_060 find r at=0.6
let vsg = v(br_060) - v(xr_060.g)
meas dc replica_vsg_060 find vsg at=0.6
meas dc vbp find v(vbp) at=0.6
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
    ac lin 1 1k 1k
    let cap = -imag(i(vcap))/(2*pi*1e3)*1e15
    echo "cap_a_ff_$node = $&cap"
end
.endc
.end
