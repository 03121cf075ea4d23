Booster over-cancels a single-ended drive
=========================================

The ``ac`` bench drives INP through 20 pF with INN held at VCM. At tt the pin voltage is
1.61 times the source voltage, which is a net input capacitance of -7.6 pF and an |Zin| of
0.21 GOhm (signoff run, tt). The non-contact ``tran`` bench, which drives both pins in
antiphase, reads 39.65 dB and so sees a small positive C_net.

- Cause: the booster is sized against the differential series capacitance of Cin, about
  10 pF, which holds only while the summing node is a virtual ground. A drive on one pin
  is half common mode. The output common mode is fixed by the CMFB, so for common mode the
  summing nodes follow the pins and the amplifier presents only about Cf plus the summing
  node's parasitics. The booster's -10.5 pF then leaves the common-mode C_net near -10 pF,
  and a single-ended pin sees the average of the two.
- The same mechanism bears on the test mode, which injects into one pin while the other
  is held.
- Fix: not found yet. The architecture's C_net table needs a common-mode line, and the
  booster or the input stage must keep the common-mode C_net positive.
