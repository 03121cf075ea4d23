Input common-mode loop
======================

The OTA's output common mode is held by the CMFB, so without a second loop the summing
nodes follow the pins' common mode through Cin and a pin sees Cin only for differential
drive. ``icmfb`` makes the summing nodes a virtual ground for common mode as well. It
senses their common mode at the OTA's NMOS tail node TN, which follows them one
gate-source voltage below, and drives node M, which reaches both summing nodes through
Ccm (1 pF a side, ten units each in ``cap_in``). No new gate sits on a summing node.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - reason
   * - Cs, TN to A
     - 4 pF
     - AC coupling of the tail node, so that Rf alone sets the summing nodes' DC
   * - Cfb, M to A
     - about 4 fF (one 1.6 um square MIM)
     - Cs/Cfb near 1000 sets the gain from TN to M below about 200 Hz
   * - pseudo-resistors, M to A
     - two ``pseudo_res`` in parallel
     - hold A, and so M, at VCM plus the pair's offset
   * - transconductor
     - thick-oxide NMOS pair at 100 nA a side, telescopic cascode, cascode gates VCN
       and VCP shared with the OTA
     - the pair matches the OTA's input at its current density, so it shares the
       OTA's headroom at VCM

Normal operation
----------------

Above about 200 Hz the stage is an integrator into the capacitance at M, so the summing
nodes see a common-mode resistance R_cm = 1/(Ccm w_u), the counterpart of R_amp for the
differential loop. Below that it is a flat gain of Cs/Cfb, so the summing nodes see
Ccm times about 1000 for common mode, and the error this leaves in the pin's C_net is
Cin squared over that capacitance, under 0.1 pF. The loop's current is 200 nA.

With the loop in place the pins' net capacitance at 100 Hz is the same under all three
drives. At tt with the booster's Cn of 6.7 pF it read +2.19 pF differential, +2.21 pF
common mode and +2.20 pF single-ended, where before it had been +2.2, -7.0 and -2.4 pF
(signoff sim ac, tt). The booster was then retuned against that figure (note "Booster
headroom at X").

DC of M
-------

M is the output of a high-gain stage whose only path to the summing nodes is Ccm, so its
DC needs a loop of its own. We first considered a plain integrator with a pseudo-resistor
from M back to its input for DC. That local loop has two integrators, and it rings at
the square root of w_u over the pseudo-resistor's time constant, about 100 Hz at tt,
where it also turns the stage into a differentiator and puts a negative resistance on
the summing nodes. A capacitive-feedback stage avoids both: Cfb gives the local loop its
proportional path, and the pseudo-resistors across Cfb only set the DC, with a corner of
about 23 Hz at tt.

At tt the released operating point put A 11 mV from M with one pseudo-resistor, because
about 3 fA flows into A and through it (the device currents read 3.1 fA in the released
``ac`` run; the switch junctions on A carry 27 aA in a single-device run, and the source
of the rest is not found). Two pseudo-resistors in parallel halve the offset, which
leaves A within the 10 mV of the operating-point check.

Open points
-----------

- The pseudo-resistor conducts some 80 times more at fast (the lower corner of the
  amplifier moves from 0.46 Hz to 37 Hz there), so the Cfb corner moves to about 2 kHz
  and the gain at 100 Hz falls towards the differentiator's. The loop needs the same
  pseudo-resistor sized at fast that Rf needs.
- The loop's own stability is shown only through the channel benches (``ac``, ``tran``,
  ``testmode``). ``stab`` does not yet break this loop.
