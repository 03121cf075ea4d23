* vilbiofront normal-mode controls: booster on, injection and holds off

* CONTROL INPUTS
* Each control is driven through 1 kOhm, as a tester's driver would be.
* bst_on = 0 holds BST_EN low, for the booster-off curves.
.param bst_on = 1
vbst_en bst_en_d 0 {vdd*bst_on}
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

* PADS
* Each control input carries a pad's capacitance; without it the 1 kOhm drive and
* the bare gate make a picosecond node that stops the supply ramp of startup.
cpad_bst_en bst_en 0 1p
cpad_inj_p inj_p 0 1p
cpad_inj_n inj_n 0 1p
cpad_hold_p hold_p 0 1p
cpad_hold_n hold_n 0 1p
