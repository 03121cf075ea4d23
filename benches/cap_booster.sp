* cap_booster arrays: plate-to-plate and ground capacitance of the extracted block at 1 kHz

.param freq=1k

xarrays inp inn xp xn sap sbp san sbn cap_booster

* Every port is held by its own source, so a source's current is the coupling
* from the one driven port to that port alone.
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vxp xp 0 dc 0 ac 0
vxn xn 0 dc 0 ac 0
vsap sap 0 dc 0 ac 0
vsbp sbp 0 dc 0 ac 0
vsan san 0 dc 0 ac 0
vsbn sbn 0 dc 0 ac 0

.control
let w = 2*pi*1e3

* CB AND CN
foreach side p n
  alter vx{$side} acmag = 1
  ac lin 1 1k 1k
  alter vx{$side} acmag = 0
  let cb = mag(i(vin{$side}))/w*1e12
  let others = mag(i(vin{$side})) + mag(i(vsa{$side})) + mag(i(vsb{$side}))
  let x_ground = (mag(i(vx{$side})) - others)/w*1e15
  echo "cb_pf = $&cb"
  echo "x_ground_ff = $&x_ground"

  alter vsa{$side} acmag = 1
  ac lin 1 1k 1k
  alter vsa{$side} acmag = 0
  let cn = mag(i(vsb{$side}))/w*1e12
  echo "cn_pf = $&cn"
end

* PIN
foreach side p n
  alter vin{$side} acmag = 1
  ac lin 1 1k 1k
  alter vin{$side} acmag = 0
  let others = mag(i(vx{$side})) + mag(i(vsa{$side})) + mag(i(vsb{$side}))
  let pin = (mag(i(vin{$side})) - others)/w*1e15
  echo "pin_ground_ff = $&pin"
end
.endc

.end
