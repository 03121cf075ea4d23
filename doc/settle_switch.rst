Settle switch of the pseudo-resistor
====================================

Every pseudo-resistor leaf carries a thick-oxide transmission gate (MNS, MPS) across
its pair, closed by SET and SET_B while RST_N is low. Port A is the teraohm node and
B the driven one. The switch must bring its node to DC within the 20 ms reset, so its
on-resistance times the node's capacitance must stay below 2 ms at slow, at the node's
own voltage.

.. list-table:: Uses of the leaf
   :header-rows: 1

   * - use
     - A
     - B
     - capacitance at A
     - node voltage
   * - Rf
     - summing node
     - opposite output
     - about 16 pF
     - VCM, 0.6 to 0.95 V
   * - PMOS gate bias
     - PMOS gate
     - VBP
     - about 5 pF
     - 0.15 to 0.4 V
   * - pin bias
     - pin
     - VPIN
     - about 25 pF
     - near VCM

So R_on must stay below 125 MOhm on the Rf nodes, 400 MOhm on the PMOS gates and
80 MOhm on the pins.

Design
------

- MPS sits in its own n-well, tied to B. Without body effect its threshold drops by
  about 0.19 V at ss, 0 C, and the gate conducts at mid-rail where the first cut did
  not.
- MPS is 0.6/0.45 um, twice MNS (0.3/0.45 um), so that even the gap between NMOS and
  PMOS conduction at slow (worst near 0.46 V, where no node sits) stays under 2 ms
  behind 16 pF.
- MNS stays at the minimum size. Its junctions on A leak to VSS, and at slow that
  leakage, not the on-resistance, is what limits the offset.
- The Rf instances take the summing node as A, so every MPS well sits on a driven node
  (output, VBP or VPIN). The well's junction to the substrate then loads a driven node,
  and the only MPS junction on A has just the millivolts across the pair.
- VDD is no longer a port of the leaf.

On-resistance
-------------

From ``sh benches/review/settle_switch.sh CORNER`` (plain ngspice, the kit's corner
libraries, the leaf netlist from ``make netlists``), with 1 mV across the closed
switch. The first cut is the 0.3/0.45 um gate with its PMOS well at VDD.

.. list-table:: R_on in MOhm (settle_switch.sh, schematic)
   :header-rows: 1

   * - node voltage
     - slow
     - tt
     - fast
     - slow, first cut
   * - 0.15 V
     - 0.052
     - 0.023
     - 0.017
     - 0.052
   * - 0.4 V
     - 21.6
     - 0.11
     - 0.033
     - 22.3
   * - 0.6 V
     - 3.35
     - 0.41
     - 0.068
     - 2510
   * - 0.95 V
     - 0.057
     - 0.042
     - 0.033
     - 0.14
   * - worst from 0.15 to 0.95 V
     - 92.8 (0.46 V)
     - 0.89 (0.53 V)
     - 0.073 (0.65 V)
     - 6935 (0.56 V)

At slow the settling time constants are 0.054 ms on the Rf nodes and 0.084 ms on the
pins at 0.6 V, and 0.11 ms on the PMOS gates at 0.4 V. The worst point of the gap
gives 1.5 ms behind 16 pF and 2.3 ms behind 25 pF; the pins sit near VCM, well above
it.

Leakage with RST_N released
---------------------------

With the switch off, A at the node voltage and B 5 mV above it, every terminal of MNS
and MPS is driven, so the figure holds junction, gate and subthreshold currents. The
pair's conductance comes from one of its devices at zero bias (the four are alike). The
offset is the leakage divided by that conductance, the DC error the node keeps once the
reset is released.

.. list-table:: Off leakage and offset (settle_switch.sh, schematic)
   :header-rows: 1

   * - corner
     - pair
     - leakage at 0.15 / 0.6 / 0.95 V
     - offset at 0.15 / 0.6 / 0.95 V
     - first cut offset
   * - slow
     - 0.0073 pS (136 TOhm)
     - 0.002 / 0.023 / 0.035 fA
     - 0.30 / 3.2 / 4.8 mV
     - -0.23 / 2.9 / 5.2 mV
   * - tt
     - 0.30 pS (3.4 TOhm)
     - 0.017 / 0.085 / 0.11 fA
     - 0.06 / 0.29 / 0.38 mV
     - -0.31 / 0.06 / 0.34 mV
   * - fast
     - 26 pS (38 GOhm)
     - -1.8 / 0.35 / 0.24 fA
     - -0.07 / 0.014 / 0.009 mV
     - -0.51 / -0.27 / -0.14 mV

The pair column and the offsets are those of the first pseudo-resistor, two thin-oxide
pairs at zero gate-source voltage. The note on the pseudo-resistor gives the offsets
with the tracked chain that replaced it.

A positive leakage draws current out of A. At fast the first cut's PMOS junction to VDD
fed 3.6 to 13 fA into A; with the well on B that term is gone, and what is left is the
minimum MNS junction and, at 0.15 V, MNS subthreshold conduction with 5 mV across,
which acts as a conductance and not as an offset.

Slow is the tight corner. The pair there is 136 TOhm, so 0.035 fA of MNS junction
leakage at 0.95 V is already 4.8 mV, within the 10 mV of the released operating point
but not far below it. A wider MNS scales this: with MNS at 0.6 um the offset at 0.95 V
reached 11 mV (settle_switch.sh, slow, with that size), which is why MNS stayed at the
minimum.

The leaf's capacitance at A with the switch off is 1.3 to 1.4 fF at every corner
(settle_switch.sh), far below the 50 fF that a pin can spend on it.

Channel benches
---------------

.. list-table:: Channel with the new switch (signoff sim, schematic)
   :header-rows: 1

   * - run
     - figures
     - first cut
   * - startup, tt
     - dev_mv 56.8
     - 56.75
   * - ac, tt
     - gain 39.71 dB, f_lower 0.46 Hz, f_upper 13.1 kHz, op_dev_mv 7.8
     - gain 39.72 dB, f_lower 0.46 Hz, f_upper 13.0 kHz, op_dev_mv 7.7
   * - ac, fast
     - gain 38.81 dB, f_lower 37.4 Hz, f_upper 15.0 kHz, op_dev_mv 0.13
     - gain 38.82 dB, f_lower 37.4 Hz, op_dev_mv 0.14

The stab deck, whose harness instantiates the leaf too, gives pm_ota 91.3 deg, pm_cmfb
81.6 deg and op_dev_mv 6.7 at tt (signoff sim stab, tt). The startup figure did not move
with the switch, so what keeps it above 50 mV at tt lies elsewhere. The slow corner of the channel has no operating point yet, so R21 is shown at
slow by the single-leaf runs above only.

The ``startup`` deck at tt is numerically fragile under its trapezoidal integration.
Copies of its tt run cut at 30 us, with the well on B and MNS/MPS sizes changed, stopped
1.6 us into the 10 us supply ramp with "timestep too small" on node tin for 0.3/0.3,
0.3/0.8, 0.3/1, 1/1 and 2/2 um, and ran through for 0.3/0.6, 0.5/0.5 and 0.6/0.6 um. The
0.3/0.3 case also ran through with gear. The size chosen rests on the figures above, not
on this, and the bench owner may want gear for this deck.
