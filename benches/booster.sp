* booster servo: operating point and supply current of the extracted block

* SUPPLIES AND BIAS
* Ideal sources at the levels of the bias leaf at each corner, picked by the
* supply (tt 1.2 V, slow 1.08 V, fast 1.32 V), read from the channel's released
* operating point (signoff sim noise, schematic booster and bias), and a copy of
* its reference diode MR0 at 100 nA for VBNY, which the channel ties to IREF.
vdd vdd 0 {vdd}
.param level_vbnb = {vdd > 1.25 ? 0.197378 : vdd < 1.15 ? 0.286206 : 0.243896}
.param level_vbnbc = {vdd > 1.25 ? 0.313137 : vdd < 1.15 ? 0.554507 : 0.441368}
.param level_vbpb = {vdd > 1.25 ? 0.993709 : vdd < 1.15 ? 0.627268 : 0.803164}
.param level_vbpbc = {vdd > 1.25 ? 0.825245 : vdd < 1.15 ? 0.273235 : 0.530348}
.param level_vpr = {vdd > 1.25 ? 0.123013 : vdd < 1.15 ? 0.358542 : 0.261916}
vvbnb vbnb 0 {level_vbnb}
vvbnbc vbnbc 0 {level_vbnbc}
vvbpb vbpb 0 {level_vbpb}
vvbpbc vbpbc 0 {level_vbpbc}
vvpr vpr 0 {level_vpr}
iref vdd iref 100n
xmr0 iref iref 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* DUT
* Booster on. Cn is the drawn 7.17 pF of cap_booster at tt. The supply runs
* through its own source, so that the bias copies are not counted.
* G is tied to X for the operating point, as the servo pseudo-resistor's settle
* switch ties them in reset: X and G are teraohm nodes, and with them apart the
* solver fails and falls back on a state with the converter collapsed.
vsupply vdd vdd_dut dc 0
xdut x sa sb en en_b g vbnb vbnbc vbpb vbpbc iref vpr vdd_dut 0 booster
vacquire g x 0
cn sa sb 7.17p
ven en 0 {vdd}
ven_b en_b 0 0

.control
op
let supply = i(vsupply)*1e9
echo "supply_na = $&supply"
echo "x_v = $&v(x)"
echo "sa_v = $&v(sa)"
echo "sb_v = $&v(sb)"
.endc

.end
