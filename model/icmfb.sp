* vilbiofront model: input common-mode loop amplifier, TN to M at 100 Hz

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias iref vbpt vcm vpin vbp vcn vcp vbnb vbnbc vbpb vbpbc vpr vdd 0 bias

* CONTROLS
vset set 0 0
vset_b set_b vdd 0

* DUT
* TN sits at the OTA's tail level from the OTA run. A reaches M through its two
* pseudo-resistors and through 1e15 H, which stands for the reset switch at DC.
* M carries the Ccm plates of cap_in with the summing nodes on AC ground.
vtn tn 0 dc {tn_level} ac 1
xicmfb tn a m vcm vcn vcp iref vdd 0 icmfb
xrm_a a m set set_b vpr 0 pseudo_res
xrm_b a m set set_b vpr 0 pseudo_res
la a m 1e15
xload 0 0 0 0 0 0 0 0 m cap_in

.control
op
echo "m_v = $&v(m)"
ac lin 1 100 100
let h_re = real(v(m))
let h_im = imag(v(m))
echo "h_icmfb_re = $&h_re"
echo "h_icmfb_im = $&h_im"
.endc
.end
