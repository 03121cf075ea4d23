* vilbiofront electrode sources at VCM, dry contact by default
* The sources follow the channel's own VCM, so the electrodes carry no DC into the pins.

bvcm vcm_b 0 v=v(xdut.vcm)
vac_p src vcm_b dc 0 ac 0.5
vac_n ref vcm_b dc 0 ac 0.5 180
vim_p src ep 0
vim_n ref en 0
re_p ep inp 1meg noisy=0
ce_p ep inp 10n
re_n en inn 1meg noisy=0
ce_n en inn 10n
