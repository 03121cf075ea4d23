* pseudo_res: resistance and A-side capacitance of the extracted leaf

* SUPPLIES AND BIAS
* VPR is an ideal source at the bias leaf's level at each corner, picked by the
* supply (tt 1.2 V, slow 1.08 V, fast 1.32 V). The settle switch is off.
vdd vdd 0 {vdd}
.param level_vpr = {vdd > 1.25 ? 0.12302 : vdd < 1.15 ? 0.35854 : 0.26192}
vvpr vpr 0 {level_vpr}
vset set 0 0
vset_b set_b vdd 0
vb b 0 0.6

* LEAVES
* A 10 mV above and below B, and 1 mV either side for the slope at zero bias.
vup a_up b 10m
vdown a_down b -10m
vplus a_plus b 1m
vminus a_minus b -1m
xup a_up b set set_b vpr 0 pseudo_res
xdown a_down b set set_b vpr 0 pseudo_res
xplus a_plus b set set_b vpr 0 pseudo_res
xminus a_minus b set set_b vpr 0 pseudo_res

* CAPACITANCE AT A
vcap a_cap b dc 0 ac 1
xcap a_cap b set set_b vpr 0 pseudo_res

.control
op
let res_up = 10m/(-i(vup))/1e12
let res_down = 10m/i(vdown)/1e12
let res_zero = 2m/(i(vminus) - i(vplus))/1e12
let vsg = v(b) - v(xup.g)
echo "res_up_tohm = $&res_up"
echo "res_down_tohm = $&res_down"
echo "res_zero_tohm = $&res_zero"
echo "replica_vsg = $&vsg"

ac lin 1 1k 1k
let cap = -imag(i(vcap))/(2*pi*1e3)*1e15
echo "cap_a_ff = $&cap"
.endc

.end
