Gate leakage on the high-impedance nodes
========================================

The first OTA used thin-oxide input pairs. At 0.3 V, a 40 um2 sg13_lv_nmos leaks about
9 pA through its gate and a 40 um2 PMOS near 90 pA. Through Rf this moved the summing
node 0.1 V from its output, and the shot noise of 9 pA behind Cin integrates to about
27 uVrms from 1 Hz to 10 kHz, four times the noise limit.

- Fix: both input pairs and the servo device, whose gates sit on pseudo-resistor nodes,
  are thick-oxide (sg13_hv_nmos, sg13_hv_pmos), whose gate current is negligible.
- The settle switches were thin-oxide too. A minimum thin-oxide NMOS leaks about 50 fA
  through its gate overlap, more than a pseudo-resistor pair carries before it
  saturates, so every switch on a pseudo-resistor node is a thick-oxide transmission gate.
