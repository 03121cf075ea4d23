* vilbiofront normal-mode controls: booster on, injection and holds off

* CONTROL INPUTS
* Each control is driven through 1 kOhm, as a tester's driver would be.
vbst_en bst_en_d 0 {vdd}
rbst_en bst_en_d bst_en 1k
vinj_p inj_p_d 0 0
rinj_p inj_p_d inj_p 1k
vinj_n inj_n_d 0 0
rinj_n inj_n_d inj_n 1k
vhold_p hold_p_d 0 0
rhold_p hold_p_d hold_p 1k
vhold_n hold_n_d 0 0
rhold_n hold_n_d hold_n 1k
btin tin_d 0 v=v(vdd)/2
rtin tin_d tin 1k
