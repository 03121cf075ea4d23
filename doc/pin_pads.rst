Input pads and ESD
==================

Each electrode pin (INP, INN) carries the kit's 2 kV ESD pair, ``diodevdd_2kv`` to VDD
and ``diodevss_2kv`` to VSS, and a bond pad. Both sit in the ``wire_loads`` subcircuit
beside the 30 fF pin wire, so the channel, the ``stab`` harness and the model's pin
decks all see them. The subcircuit has a VDD port for the diodes. The ESD models come
with the kit's diode corner library (``cornerDIO.lib`` includes ``sg13g2_esd.lib``),
which every run header already loads, so the run configuration was not changed.

.. list-table:: Loads on each electrode pin besides the amplifier and the booster
   :header-rows: 1

   * - load
     - value
     - source
   * - pin wire
     - 30 fF
     - estimate, unchanged
   * - bond pad
     - 25 fF
     - the kit's bondpad PCell, extracted (below)
   * - ESD pair at VPIN
     - 51.9 fF (tt), 52.0 fF (slow), 52.3 fF (fast)
     - single-device runs
   * - ESD leakage at VPIN
     - 6.4 fA out of the pin at fast (70 C)
     - single-device runs

Pad capacitance
---------------

The kit's ``sg13g2_bondpad.lib`` is an empty placeholder, so the pad is a capacitor.
We drew the kit's Magic bondpad PCell (80 um octagon) and extracted it with the kit's
tables (``extract style ngspice()``, capacitance to substrate):

.. list-table::
   :header-rows: 1

   * - metals drawn
     - capacitance
   * - TopMetal2 only
     - 25.4 fF
   * - TopMetal2 to Metal5
     - 60.8 fF
   * - TopMetal2 to Metal3 (the Magic PCell's default)
     - 93.3 fF

The KLayout PCell's defaults in the kit draw TopMetal2 alone (``bondpad_stack`` off),
so the wire loads take 25 fF. A stacked pad adds its difference to C_net one for one,
because the pad sits directly on the pin.

ESD pair
--------

Single-device runs of one pair at the pin's DC (VPIN), with the run options of the
project (gmin 1e-15 S), at 100 Hz for the capacitance:

.. list-table::
   :header-rows: 1

   * - corner
     - VPIN
     - C of the pair
     - net current out of the pin
     - the same with gmin 1e-21 S
   * - tt, 27 C
     - 0.681 V
     - 51.9 fF
     - 0.18 fA
     - 0.03 fA
   * - slow, 0 C
     - 0.746 V
     - 52.0 fF
     - 0.40 fA
     - 0.01 fA
   * - fast, 70 C
     - 0.639 V
     - 52.3 fF
     - 6.33 fA
     - 6.40 fA

ngspice places gmin across every junction, so at tt and slow the pair's current is
gmin times the difference of the two reverse biases, not the diodes' own leakage. At
fast the VSS diode leaks 11.4 fA and the VDD diode returns 5.1 fA, which leaves 6.4 fA
out of the pin. The pair's small-signal conductance (2 fS, gmin included) is negligible
against the pin's pseudo-resistor.

Effect on the channel
---------------------

Figures from ``signoff sim signoff/vilbiofront.toml ac`` at each corner, on 4140f93
without and with the pads and ESD:

.. list-table::
   :header-rows: 1

   * - corner
     - cnet_min_pf
     - zin_min_gohm
     - gpin_min_ns
   * - tt
     - 0.305 to 0.382
     - 4.06 to 3.44
     - 0.0994 to 0.0994
   * - slow
     - 0.354 to 0.431
     - 3.78 to 3.20
     - 0.0330 to 0.0330
   * - fast
     - 0.401 to 0.478
     - 2.77 to 2.52
     - 0.250 to 0.250

.. list-table:: C_net at 100 Hz by drive with the pads, pF (before in parentheses)
   :header-rows: 1

   * - corner
     - differential P, N
     - common mode P, N
     - single-ended P, N
   * - tt
     - 0.427, 0.428 (0.350, 0.351)
     - 0.382, 0.382 (0.305, 0.305)
     - 0.404, 0.405 (0.328, 0.328)
   * - slow
     - 0.490, 0.491 (0.412, 0.413)
     - 0.431, 0.431 (0.354, 0.354)
     - 0.461, 0.461 (0.383, 0.384)
   * - fast
     - 0.486, 0.487 (0.408, 0.409)
     - 0.478, 0.478 (0.401, 0.401)
     - 0.482, 0.482 (0.404, 0.405)

- The pads and ESD raise C_net by 0.077 pF under every drive and at every corner, the
  sum of the pad and the pair. Cn has not been recentred on them. At fast C_net now
  sits 0.05 pF under the specification's upper limit of 0.53 pF.
- |Zin| falls in proportion. The zin row was already missed at fast (2.77 GOhm) and
  now reads 2.52 GOhm.
- The booster-on noise does not move: ``signoff sim ... noise`` gives 7.660 and
  7.657 uVrms at tt without and with the pads, and the non-contact figures agree to
  0.2 uVrms at every corner.

Pin offset
----------

The leakage flows through the pin's pseudo-resistor when the pin has no other DC path
(no electrode, or a purely capacitive one). The ``ac`` bench holds the pins at VCM
through 1 kOhm, and its released operating point puts them 0.7, 0.6 and 1.1 uV above
VPIN at tt, slow and fast. For the floating pin we took v(inp) - v(xdut.vpin) from the
released operating point of the ``ac`` deck with each source coupled through 20 pF
instead of 1 kOhm (signoff's deck run with ngspice outside signoff, not a bench):

.. list-table::
   :header-rows: 1

   * - corner
     - without pads
     - with pads and ESD
   * - tt
     - -3.9 mV
     - -7.2 mV
   * - slow
     - -2.3 mV
     - -11.3 mV
   * - fast
     - +27.8 mV
     - +15.9 mV

At fast the pair's 6.4 fA moves the pin by -11.9 mV against the other leakages already
at the pin. At tt and slow the change comes from gmin across the diodes (0.18 and
0.40 fA), which silicon would not show. Over the offsets' change these currents put
the pin's pseudo-resistor at about 1.9, 19 and 22 TOhm at fast, tt and slow (a
calculation). Through the dry contact (1 MOhm) or the non-contact electrode (1 GOhm) the
offset is below 7 uV.

Test mode
---------

In test mode the injected pin floats, so its leakage drifts it. ``signoff sim
signoff/vilbiofront.toml testmode --corner fast`` on 4140f93:

.. list-table::
   :header-rows: 1

   * - figure
     - without pads
     - with pads and ESD
   * - ratio_min
     - 7.80
     - 7.38
   * - amp_p_on_mv, amp_n_on_mv
     - 37.4, 36.7
     - 35.0, 34.9
   * - amp_p_off_mv, amp_n_off_mv
     - 4.76, 4.71
     - 4.74, 4.69
   * - resid_max_pct
     - 83
     - 88

The booster-on amplitudes fall by 6%, as the larger C_net takes more of the 1 pF
injection. A fit of a line and the tone to the output over each hold window gives
slopes of +1.71, +0.20, -0.19 and +0.55 V/s without the pads and +1.66, +0.19,
-0.18 and +0.54 V/s with them, so the output still settles from the state changes
and the ESD leakage does not show beside that (a calculation on the bench's record).

Not run
-------

``tran``, ``startup``, ``mc`` and ``kick`` were not run with the pads, and
``testmode`` only at fast.
