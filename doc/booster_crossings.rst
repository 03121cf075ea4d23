Booster cancellation over supply and temperature
================================================

The specification's |Zin| and C_net rows hold at every crossing of the supply range
(1.08 and 1.32 V) and the temperature range (0 and 70 C) with each corner's devices,
resistors and capacitors. The project rows ``zin_crossings`` and ``cnet_crossings``
run ``ac`` at those twelve points.

Failure
-------

With the converter as first drawn, |Zin| at 100 Hz fell to 2.86, 2.74 and 2.97 GOhm at
1.08 V and 70 C with tt, ss and ff devices, and C_net under common-mode drive to
-0.021 pF with ss devices at 1.32 V and 0 C. Over the twelve points C_net spanned
-0.021 to +0.54 pF (signoff sim ac, three corners at the four crossings, every drawn
leaf extracted). Heat raised C_net and a higher supply lowered it.

Cause
-----

With the booster off, the pin's capacitance at tt stayed between 10.67 and 10.70 pF
over the four crossings, so the amplifier was not the cause. The converter puts Cn at
X times the gain with which SB follows X, and MB, the follower, lost 13 to 15% of that
gain:

- its body effect, gmb/gm near 0.12, which falls as SB rises with the supply;
- its drain conductance, because its VDS fell from 0.27 V at 0 C to 0.12 V at 70 C.
  X sits one thick-oxide VSG below VDD and rises faster with heat than Y, one
  thin-oxide VSG below VDD, so the room between Y and SB closes when hot.

In an ngspice run of the bias leaf and the schematic booster with ideal Cn and Cb
(written for this study and not kept), SB followed X by 0.869 at tt, 1.08 V and 0 C and
by 0.851 at 70 C, and each 1% of that gain moved C_net by about 0.17 pF.

Fix
---

- MB sits in a p-well of its own on SBN, over nBuLay inside an n-well ring on VDD, so
  it has no body effect.
- MB is four 0.4/10 um in series (was one 2/2 um): a larger VGS, so more VDS, and a
  lower gds.
- MA is 0.4/10 um (was 0.2/10 um). The Y diode MYD is two 0.5/6 um in series and its
  sink MYS two 0.6/6 um (were 0.5/6 and 0.6/4 um), so the diode carries 39 nA instead
  of about 85 nA and its larger 1/gm takes back most of the series resistance that a
  follower without body effect adds (its output conductance is gm, not gm + gmb).
- Cn went from 81 to 71 units and Cb from 200 to 198 units, to centre C_net on the
  twelve points.
- The ``ac`` bench holds the pins' DC with 1e15 H across each source resistor. Its
  non-contact run, which moves the pins behind 1 GOhm, lost Newton at ff, 1.08 V and
  0 C with the new booster. The solution exists: with gmin stepping the same run found
  X within 0.1 mV of the dry-contact run's.

In the same separate run SB now follows X by 0.988 to 0.995 at all twelve points.

.. list-table:: Lowest |Zin| and C_net at 100 Hz, worst of three drives and two pins (signoff sim ac, three corners at the four crossings, every drawn leaf extracted; the CI run of 8ddd5df gives the same "after" column)
   :header-rows: 1

   * - devices, supply, temperature
     - before
     - after
   * - tt, 1.08 V, 0 C
     - 6.67 GOhm, +0.156 pF
     - 6.67 GOhm, +0.170 pF
   * - tt, 1.08 V, 70 C
     - 2.86 GOhm, +0.538 pF
     - 6.61 GOhm, +0.201 pF
   * - tt, 1.32 V, 0 C
     - 7.67 GOhm, +0.023 pF
     - 6.29 GOhm, +0.127 pF
   * - tt, 1.32 V, 70 C
     - 4.91 GOhm, +0.313 pF
     - 7.25 GOhm, +0.208 pF
   * - ss, 1.08 V, 0 C
     - 6.48 GOhm, +0.175 pF
     - 7.42 GOhm, +0.129 pF
   * - ss, 1.08 V, 70 C
     - 2.74 GOhm, +0.453 pF
     - 3.79 GOhm, +0.070 pF
   * - ss, 1.32 V, 0 C
     - 35.4 GOhm, -0.021 pF
     - 14.9 GOhm, +0.040 pF
   * - ss, 1.32 V, 70 C
     - 4.07 GOhm, +0.295 pF
     - 4.65 GOhm, +0.130 pF
   * - ff, 1.08 V, 0 C
     - 3.19 GOhm, +0.317 pF
     - 3.27 GOhm, +0.296 pF
   * - ff, 1.08 V, 70 C
     - 2.97 GOhm, +0.495 pF
     - 4.38 GOhm, +0.301 pF
   * - ff, 1.32 V, 0 C
     - 3.66 GOhm, +0.083 pF
     - 3.20 GOhm, +0.225 pF
   * - ff, 1.32 V, 70 C
     - 4.06 GOhm, +0.303 pF
     - 4.20 GOhm, +0.284 pF

Attempts on the way
-------------------

- MB's bulk on its source but MB still 2/2 um: its VDS fell to 0.06 V at 70 C, and the
  cancellation spread over nearly 3 pF between 0 and 70 C (the separate run).
- MB longer but on the substrate (0.3/20 to 0.6/10 um): 0.32 to 0.36 pF of spread
  remained, from the body effect's supply dependence (the separate run).
- MB 0.3/20 um on its own well with MA 0.2/20 um: the converter's r rose to 11 MOhm
  at ss, 1.08 V, 70 C in the separate run. In the channel the pin conductance there
  read -0.35 nS and |Zin| 2.42 GOhm (signoff sim ac with the schematic booster and
  cap_booster).
- Less current in MYS (0.3/16 um) raised Y, left MA 0.09 V of VDS and spread the
  cancellation over 2 pF (the separate run).

Other rows
----------

The listed misses were checked against the CI run of 8ddd5df:

- pin current noise at 100 Hz: 191.2, 176.7 and 212.9 fA/sqrt(Hz) at tt, slow and
  fast, against 191.2, 176.8 and 212.5 before.
- mismatch yield: 35 of 90 samples give a value (8 tt, 3 slow, 24 fast) and all pass,
  against 37 before.
- test ratio: tt now runs through and reads 10.16 on fits with 61% residual, and slow
  and fast stop with "timestep too small" 7.6 and 0.4 ms after the sequence's last
  edge, so the bench gives them no figure (design review R25). The bench's own fit on
  their records reads 10.25 and 6.73 with 75% and 81% residual, against 9.79 and 7.83
  with 38% and 91% before. The output drifts by 100 to 180 mV within each booster-on
  hold window at fast, before and after, because X is not held (R37), so these fits
  measure the drift as much as the tone. The stab deck with one added measure gives
  the 100 Hz gain from TIN in each state's released operating point: on/off ratios of
  9.95, 10.13 and 8.69 at tt, slow and fast, against 9.71, 9.77 and 8.57 with the
  earlier booster (separate runs on 8ddd5df and 85e197b that no row judges). The
  change is kept on that evidence.

What is left
------------

The process corners carry their capacitor corners (wcs with ss, bcs with ff), and the
booster also cancels about 1 pF of pin and X parasitics that do not scale with the
MIM. So C_net sits about 0.1 pF lower with ss devices and 0.1 pF higher with ff
devices than with tt. The smallest margins are C_net of +0.040 pF at ss, 1.32 V, 0 C
and |Zin| of 3.20 GOhm at ff, 1.32 V, 0 C, where the pin conductance is +0.26 nS. The
capacitor corners crossed with the other process corners are not run (pending row
``review_r28_cn_capacitor_corners``).
