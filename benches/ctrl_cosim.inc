* INPUT BRIDGES
* Both thresholds sit at mid-supply because a level between them reads as
* unknown, and 0-x-1 on the clock gives the Verilog model two rising edges.
actrl_adc [clk rst_n sdi sld] [ctrl_clk ctrl_rst_n ctrl_sdi ctrl_sld] ctrl_adc
.model ctrl_adc adc_bridge (in_low={vdd/2} in_high={vdd/2})

* CONTROLLER
actrl [ctrl_clk ctrl_rst_n ctrl_sdi ctrl_sld]
+ [ctrl_inj_p ctrl_inj_n ctrl_hold_p ctrl_hold_n ctrl_bst_en ctrl_busy] ctrl_vlog
.model ctrl_vlog d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"])

* OUTPUT BRIDGES
actrl_dac [ctrl_inj_p ctrl_inj_n ctrl_hold_p ctrl_hold_n ctrl_bst_en ctrl_busy]
+ [inj_p inj_n hold_p hold_n bst_en busy] ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200n t_fall=200n)
