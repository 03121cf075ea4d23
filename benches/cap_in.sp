* cap_in arrays: Cin, Cf and Cc of the extracted block at 1 kHz, and the gain ratio they set

xheld inp inn inp_s inn_s outp outn gpp gpn m cap_in

* Every port is held by its own source, so a source's current is the coupling
* from the one driven port to that port alone.
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vinp_s inp_s 0 dc 0 ac 0
vinn_s inn_s 0 dc 0 ac 0
voutp outp 0 dc 0 ac 0
voutn outn 0 dc 0 ac 0
vgpp gpp 0 dc 0 ac 0
vgpn gpn 0 dc 0 ac 0
vm m 0 dc 0 ac 0

* The second copy leaves the PMOS gate plates floating, as in the channel,
* where Cc ties them to the summing node. Its summing nodes are held, as by an
* ideal amplifier, so the currents give the closed-loop ratio Cin/Cf.
xloop in2p in2n sum2p sum2n out2p out2n gp2p gp2n m2 cap_in
vin2p in2p 0 dc 0 ac 0
vin2n in2n 0 dc 0 ac 0
vsum2p sum2p 0 dc 0 ac 0
vsum2n sum2n 0 dc 0 ac 0
vout2p out2p 0 dc 0 ac 0
vout2n out2n 0 dc 0 ac 0
rgp2p gp2p 0 1e15
rgp2n gp2n 0 1e15
vm2 m2 0 dc 0 ac 0

.control
let w = 2*pi*1e3

* SIDE P
alter vinp acmag = 1
alter vin2p acmag = 1
ac lin 1 1k 1k
alter vinp acmag = 0
alter vin2p acmag = 0
let cin = mag(i(vinp_s))/w*1e12
let pin_out = (mag(i(voutn)) + mag(i(voutp)))/w*1e15
let cin_loop = mag(i(vsum2p))/w
set cin_loop = "$&cin_loop"
echo "cin_pf = $&cin"
echo "pin_out_ff = $&pin_out"

alter voutn acmag = 1
alter vout2n acmag = 1
ac lin 1 1k 1k
alter voutn acmag = 0
alter vout2n acmag = 0
let cf = mag(i(vinp_s))/w*1e15
let cf_gp = mag(i(vgpp))/w*1e15
let cf_loop = mag(i(vsum2p))/w
let ratio = 20*log10($cin_loop/cf_loop)
echo "cf_ff = $&cf"
echo "cf_gp_ff = $&cf_gp"
echo "ratio_db = $&ratio"

alter vgpp acmag = 1
ac lin 1 1k 1k
alter vgpp acmag = 0
let cc = mag(i(vinp_s))/w*1e12
echo "cc_pf = $&cc"

* SIDE N
alter vinn acmag = 1
alter vin2n acmag = 1
ac lin 1 1k 1k
alter vinn acmag = 0
alter vin2n acmag = 0
let cin = mag(i(vinn_s))/w*1e12
let pin_out = (mag(i(voutn)) + mag(i(voutp)))/w*1e15
let cin_loop = mag(i(vsum2n))/w
set cin_loop = "$&cin_loop"
echo "cin_pf = $&cin"
echo "pin_out_ff = $&pin_out"

alter voutp acmag = 1
alter vout2p acmag = 1
ac lin 1 1k 1k
alter voutp acmag = 0
alter vout2p acmag = 0
let cf = mag(i(vinn_s))/w*1e15
let cf_gp = mag(i(vgpn))/w*1e15
let cf_loop = mag(i(vsum2n))/w
let ratio = 20*log10($cin_loop/cf_loop)
echo "cf_ff = $&cf"
echo "cf_gp_ff = $&cf_gp"
echo "ratio_db = $&ratio"

alter vgpn acmag = 1
ac lin 1 1k 1k
alter vgpn acmag = 0
let cc = mag(i(vinn_s))/w*1e12
echo "cc_pf = $&cc"
.endc

.end
