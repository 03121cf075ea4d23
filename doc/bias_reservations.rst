Bias reservations at the fast corner
====================================

At fast (ff, 1.32 V, 70 C) the first bias read 32.8 dB through the dry contact. Both
input pairs sat in triode: the NMOS pair had 60 mV across it and the PMOS pair 65 mV,
because the weak-inversion diodes that reserve their drain voltages and the tail's drop
lose about half their voltage when hot and fast.

- Fix, first attempt: the reserving diodes are narrower (MC3, MI3 and MN4 at 4/1, MN3 at
  1/1, MQ4 at 4/4), which gives the NMOS pair 120 mV and the tail 100 mV at fast. The dry
  gain at fast reads 38.07 dB and at tt 39.60 dB (signoff run).
- Still open: the PMOS pair keeps under 100 mV at fast, and the PMOS cascode has 94 mV at
  tt, so there is no room to reserve more on that side without a new bias scheme.
- Before this change the slow corner simulated and read -0.10 dB. After it, the slow
  transients stop within 15 us with "timestep too small". This is not traced yet.
