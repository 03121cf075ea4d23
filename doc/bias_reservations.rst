Bias reservations and stack headroom
====================================

The OTA stacks seven devices between the rails in one current path: the NMOS tail
(MNT1, MNT2), the thick-oxide NMOS pair (MN1, MN2), the NMOS cascodes, the PMOS
cascodes and the thick-oxide PMOS pair. The NMOS gates are the summing nodes and sit
at the output common mode, so the output common mode is the tail's drop plus VGS_n.
At slow (ss, 1.08 V, 0 C) VGS_n is largest and VDD smallest, which sets the budget.

Stack
-----

We keep every stack device at least 50 mV above its saturation voltage (Vds - Vdsat).
In weak inversion Vdsat is about 0.1 V at slow and 0.14 V at fast, so each device
needs 0.15 to 0.19 V.

- There is no top tail. The PMOS pair's sources sit at VDD and its current is set by
  VBP from a thick-oxide replica (MP2 in bias, 4 um fingers like the pair). The CMFB on
  MNT2 takes up the difference between the PMOS current and the fixed MNT1.
- The NMOS pair is 400/2.5 um in 10 um fingers, deep in weak inversion (gm/Id about
  27 at tt). At 1 uA and 0.17 V source-bulk voltage its VGS at slow is 0.595 V
  against 0.693 V for the former 40/5 um (diode-connected devices in a loose deck).
- VCM is the replica VGS of the pair (MC2, 1/10 of MN1 in the same fingers) on a
  triode drop of 55 um of 0.15 um NMOS with the gate at VDD. The drop gives the tail
  50 mV of margin at slow and grows towards fast, where VDD leaves room for it.
- VCN is a second VCM replica, so the NMOS cascode keeps its own VGS and the pair keeps
  the rest of VGS_n at every corner.
- VCP hangs from a third VCM replica raised by a 13 um PMOS triode drop (gate at VSS).
  The PMOS cascode keeps that drop above the output, and the PMOS pair takes whatever
  VDD leaves, which grows from slow to fast.
- MNT1 and MNT2 are drawn in 1 um fingers like the unit MR0. In 3 um fingers MNT1
  carried 1.3 times its ratio, which pushed the CMFB 57 mV off VCM.
- The output capacitors are 34 units a side, so that GBW stays near 1.45 MHz with the
  larger gm of the wider NMOS pair.

Margins of the released operating point in the channel (Vds - Vdsat, mV):

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - MP1
     - MPC1
     - MNC1
     - MN1
     - MNT1
     - MNT2
   * - slow
     - signoff sim ac, slow
     - no operating point
     -
     -
     -
     -
     -
   * - tt
     - signoff sim ac, tt
     - +162
     - +64
     - +225
     - +93
     - +82
     - +74
   * - fast
     - signoff sim ac, fast
     - +283
     - +104
     - +114
     - +78
     - +93
     - +87

MP2, MPC2, MNC2 and MN2 read within 1 mV of their partners. At slow the channel has no
operating point (see below), so the slow column comes from a deck of bias, OTA and CMFB
with the loop closed at DC through 1e12 H and 2 pF loads, which is not a sign-off
bench:

.. list-table::
   :header-rows: 1

   * - corner
     - MP1
     - MPC1
     - MNC1
     - MN1
     - MNT1
     - MNT2
     - A at 100 Hz
     - GBW
     - supply
   * - slow
     - +51
     - +62
     - +245
     - +151
     - +53
     - +51
     - 80.5 dB
     - 1.33 MHz
     - 3.28 uA
   * - tt
     - +170
     - +93
     - +189
     - +118
     - +60
     - +56
     - 80.5 dB
     - 1.48 MHz
     - 3.74 uA
   * - fast
     - +283
     - +104
     - +114
     - +78
     - +93
     - +87
     - 78.0 dB
     - 1.55 MHz
     - 4.29 uA

Channel figures after the change:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast
     - run
   * - gain
     - 39.49 dB
     - 38.63 dB
     - signoff sim ac
   * - upper corner
     - 14.15 kHz
     - 15.15 kHz
     - signoff sim ac
   * - op_dev
     - 9.64 mV
     - 0.24 mV
     - signoff sim ac
   * - pm_ota, pm_cmfb
     - 93.0, 87.0 deg
     - 93.8, 84.7 deg
     - signoff sim stab
   * - noise
     - 12.29 uVrms
     -
     - signoff sim noise
   * - power
     - 4.52 uW
     -
     - signoff sim power
   * - dry and non-contact gain
     - 39.48, 39.10 dB
     -
     - signoff sim tran
   * - dry and non-contact residual
     - 0.24, 0.58 %
     -
     - signoff sim tran

Note that op_dev at tt is 9.64 mV against the 10 mV that opfigures.py accepts. Most of
it is GPP against VBP (9.6 mV), which grew with VBP: without the top tail VBP sits at
0.50 V at tt instead of about 0.3 V.

The PMOS pair carries 1.33 uA a side at tt instead of 1 uA, for two reasons: GPP sits
9.6 mV below VBP, and the VBP sink works at 0.50 V drain against 0.23 V for MR0, which
adds about 15% through DIBL. MNT2 takes the excess, so the output common mode sits
54 mV above VCM (0.735 V against 0.681 V, released operating point of signoff sim ac,
tt). The margins above include this offset. A cascoded VBP sink would remove the
second part.

Fast corner
-----------

At fast (ff, 1.32 V, 70 C) the first bias read 32.8 dB through the dry contact. Both
input pairs sat in triode: the NMOS pair had 60 mV across it and the PMOS pair 65 mV,
because the weak-inversion diodes that reserved their drain voltages and the tail's
drop lost about half their voltage when hot and fast.

- Fix, first attempt: narrower reserving diodes, which gave the NMOS pair 120 mV and
  the tail 100 mV at fast. The dry gain read 38.07 dB at fast and 39.60 dB at tt
  (signoff run). Before this change the slow corner simulated and read -0.10 dB, and
  after it every slow transient stopped within 15 us with "timestep too small".

Slow corner
-----------

With the top tail, the thick-oxide NMOS replica needed 0.72 V at slow and the
weak-inversion diode below it 0.23 V, so VCM sat at 0.95 V and left 0.13 V for the
top tail, the PMOS pair and the PMOS cascode.

- Second attempt: triode tail drops, a 14 um top tail replica and a 24 um PMOS cascode
  drop. Power read 4.36 uW at tt (signoff sim power). In the loop deck above the top
  tail stayed 13 to 18 mV and MNT1 22 to 46 mV in triode at every corner, and MP1 was
  22 mV in triode at fast, because VDD less the NMOS gate voltage left 0.38 to 0.41 V
  at slow for four devices whose saturation voltages add up to 0.44 V.

The third attempt is the stack described above. Its steps in the loop deck:

- The top tail was removed, the pair widened to 240/3 um and VCN taken from a VCM
  replica, with the old 30 um tail drop. VCM fell to 0.67 V at slow, but the tail kept
  64 mV (47 mV in triode), and the CMFB settled 25 mV off VCM at fast.
- An 80 um tail drop put VCM at 0.87 V at slow and the PMOS cascode 27 mV in triode.
  The output sat 57 mV below VCM because MNT1 in 3 um fingers carried 1.56 uA for
  1.2 uA. MNT1 and MNT2 went to 1 um fingers and the drop to 55 um.
- With VCP still a fixed drop below VDD, the PMOS pair's reserve stayed near 0.15 V at
  every corner while its Vdsat grew from 112 to 140 mV, so MP1 kept 41 mV at slow and
  14 mV at fast. A narrower cascode replica did not help, because it is in moderate
  inversion and its extra VGS barely grows with temperature.
- Gating the VCP drop from VBP instead of VSS left too little overdrive for 100 nA, and
  MP1 went 47 to 80 mV into triode.
- VCP was then hung from a VCM replica. An NMOS triode drop with its gate at VDD had no
  overdrive at 0.6 to 1.0 V (386 mV across one device), so the drop is a PMOS with its
  gate at VSS.
- The total for MP1 and MPC1 at slow was 104 mV with the pair at 320/3 um. A 400/2.5 um
  pair lowered VCM by a further 9 mV and gave 113 mV, split 51 and 62 mV.

Still open at slow
------------------

The channel still has no DC operating point at slow, in reset or released, so every
slow bench starts from a transient operating point and opfigures.py prints nothing
(signoff sim ac, slow). The slow transient now stops at 36.8 us instead of 18 us, with
"timestep too small" at iref (signoff sim tran, slow).
The stack is not the cause. We reduced the reset operating point at tt models, 1.08 V
and 0 C, which fails in the same way:

- It fails with the boosters replaced by 1 GOhm resistors and the test controller by
  ideal SET, SET_B, EN and EN_B sources.
- It fails with the capacitor series resistors at 1 kOhm.
- It converges once any two of the three pseudo-resistor pairs (Rf, the PMOS gate bias
  and the pin bias) are replaced by 1 MOhm resistors, and fails with any one replaced.
- It converges at 27 C with the same supply.

So Newton fails on the pseudo-resistors' floating internal nodes when their junction
currents fall with temperature. A fix belongs to the pseudo-resistor or the settle
switches, not to the stack.
