* vilbiofront model: transistor channel at 100 Hz through the non-contact electrode

.include benches/channel.inc
.include benches/controls.inc

* RESET
vrst rst_d 0 0
rrst rst_d rst_n 1k

* ELECTRODES
* Non-contact, 1 GOhm in parallel with 20 pF as extract.py sets them, from sources
* at VCM in antiphase.
bvcm vcm_b 0 v=v(xdut.vcm)
vsrc_p src_p vcm_b dc 0 ac 0.5
vsrc_n src_n vcm_b dc 0 ac 0.5 180
re_p src_p inp {r_electrode}
ce_p src_p inp {c_electrode}
re_n src_n inn {r_electrode}
ce_n src_n inn {c_electrode}

.include benches/release.inc

.control
ac lin 1 100 100
let gain = vdb(outp, outn) - vdb(src_p, src_n)
let gain_nc_db = gain
let op_dev_mv = {$released}.op_dev_mv
echo "op_dev_mv = $&op_dev_mv"
echo "gain_nc_db = $&gain_nc_db"
.endc
.end
