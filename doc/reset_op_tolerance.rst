Reset operating point and reltol
================================

With ``reltol=1e-4`` in the sign-off options the reset operating point failed and
ngspice started the transients from a 1 us transient state. The floating wells of the
pseudo-resistors kept that wrong state through the 20 ms reset, and after release they
pulled the PMOS gates and the servo node by picoamperes, so the outputs drifted to a
rail and the dry-contact gain read 24 dB.

- Fix: the sign-off options keep ngspice's default reltol with ``method=gear``. The reset
  operating point then converges and the dry-contact gain reads 39.7 dB at tt.
