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

Slow corner
-----------

At slow (ss, 1.08 V, 0 C) the bias block alone showed why nothing simulated. The
thick-oxide PMOS replica of VBP needs a source-gate voltage of 0.84 V, and with the
0.15 V triode drop above it the VBP sink kept 93 mV against a saturation voltage of
107 mV, so VBP sat at 0.09 V. The thick-oxide NMOS replica needs 0.72 V, and the
weak-inversion diode below it dropped 0.23 V, so VCM sat at 0.95 V and left 0.13 V for
the three PMOS devices of the stack. The diode drops also move the wrong way: 0.23 V
when cold and slow, 0.08 V when hot and fast.

- Fix, second attempt: the tail drops under VCM, VPIN and VCN are triode resistors of
  three 0.15/10 devices with their gates at VDD (65 mV at slow, 110 mV at fast), the top
  tail replica is 14 um long (about 0.1 V), the PMOS cascode gate comes from a 24 um
  triode drop, MN3 is 0.5/2, MB6 is 2 um wide, and the PMOS cascodes are 16 um wide.
  VBP now reads 0.15 V at slow with its sink in saturation. Power reads 4.36 uW at tt,
  3.67 uW at slow and 5.31 uW at fast (signoff sim power).
- Saturation margin (Vds - Vdsat, mV) in a deck of bias, OTA and CMFB with the loop
  closed through 1 GOhm, not a sign-off bench:

  .. list-table::
     :header-rows: 1

     * - corner
       - MPT
       - MP1
       - MPC1
       - MNC1
       - MN1
       - MNT1
     * - slow
       - -13
       - +24
       - +16
       - +188
       - +255
       - -46
     * - tt
       - -18
       - -6
       - +187
       - +211
       - +150
       - -37
     * - fast
       - -15
       - -22
       - +326
       - +217
       - +34
       - -22

- Still open: VDD minus the thick-oxide NMOS gate voltage leaves 0.38 to 0.41 V at slow
  for MNT, MPT, MP1 and MPC1, whose saturation voltages add up to about 0.44 V. Every
  stack device gets its margin only with a lower NMOS gate voltage (a wider input pair
  or another body connection). In the channel the reset operating point at slow still
  fails, with or without the capacitor series resistors raised and with the settle
  switches driven from 2.5 V and -1.4 V, so every slow bench starts from a transient
  operating point and stops with "timestep too small" (tran at 18 us on iref).
