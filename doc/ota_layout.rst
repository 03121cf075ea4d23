Layout of the OTA
=================

The ota leaf is drawn by ``layout/ota.tcl``: rows of the kit's Magic device generators
(sg13_hv and sg13_lv, each with its own guard ring) wired by ``layout/mos_row.tcl``,
and below them the output capacitors as one MIM array drawn by
``layout/mim_array.tcl``. ``make layout`` writes ``build/layout/ota.mag`` and
``.gds``, and ``make layout-png`` draws ``doc/ota.png`` (actives, poly, Metal1 to
Metal5, MIM and TopMetal1).

.. image:: ota.png

Placement
---------

The rows follow the current path from VDD down. A unit is two fingers around one
drain, with the sources outside, so two devices with a common source share one
diffusion.

.. list-table:: Rows, top to bottom
   :header-rows: 1

   * - row
     - devices
     - arrangement
   * - PMOS pair
     - MP1 (A), MP2 (B), hv, 20 fingers of 4 um
     - units ABBAABBAAB on a common VDD source. Ten units cannot share one centroid
       in one row, so the centroids are 0.2 unit pitch apart.
   * - PMOS cascodes
     - MPC1, MPC2, 8 um fingers
     - ABBA by finger in three diffusions: one MPC1 finger at each end, MPC2 in the
       middle
   * - NMOS cascodes
     - MNC1, MNC2, one 4 um finger each
     - side by side, mirrored, as the schematic gives one finger each
   * - NMOS pair, two rows
     - MN1 (A), MN2 (B), hv, 40 fingers of 10 um a row
     - units ABBA five times in each row on a common TN source. The upper row is
       turned, so both rows send their gates into one channel between them.
   * - tail
     - MNT1 (A, 12 fingers), MNT2 (B, 8 fingers), 1 um fingers
     - units ABAABBAABA on a common VSS source, one centroid for both

Gates and strips leave their rows on opposite sides, on Metal2 stubs, to Metal3
tracks in the channels between rows. A channel holds the tracks of the row above
first, the tracks shared by both rows next, and those of the row below last, so no
two stubs cross. The script refuses a stub that would come within 0.21 um of another.
Nets that reach more than one channel (OUTP, OUTN, DN1, DN2, TN, VDD, VSS) are joined
by Metal4 spines on the left, where each guard ring is also strapped to its supply.

The summing-node tracks INP_S and INN_S run only in the channel between the two pair
rows, 3.2 um apart, and cross no other net. Their gate stubs meet them from both
rows at the same places.

COP and CON are 34 units a side in one array of twelve columns below the core, in
the order ABBA ABBA ABBA with COP on A. The four middle columns hold five units and
a dummy, the others six, so both capacitors share one centroid. The array has a
ring of dummies tied to the substrate, and its buses meet the spines at the left:
OUTP and OUTN on Metal5 above the array, VSS on Metal4 below it.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - GPP, GPN
     - Metal3, top
   * - VCP, VCN
     - Metal3, between the cascodes
   * - INP_S, INN_S
     - Metal3, between the pair rows, left end
   * - VBNT, VCMFB
     - Metal3, below the tail
   * - TN, VDD
     - Metal4 spines, left edge
   * - OUTP, OUTN
     - Metal5 buses above the array, left end
   * - VSS
     - Metal4 bus below the array, left end
   * - VBPT
     - a Metal3 pin at the top left, connected to nothing, as in the schematic

Results
-------

``signoff run signoff/ota.toml`` passes: DRC in the kit's KLayout deck and LVS of
ota and of the cmfb that its bench uses, and the row on the extracted blocks. The
block measures 139.3 x 169.0 um (23,542 um2), of which the array takes the lower
half. Signoff gives 901 fF of extracted wiring capacitance in all.

The bench ``benches/ota.sp`` loads each output with 2 pF and closes the common-mode
loop through the drawn cmfb. Each summing node takes its DC from the opposite output
through a lowpass far below 1 Hz, as Rf does in the channel, and the PMOS gates sit
at VBP and follow the summing nodes, as through Cc. The bias nets are ideal sources at
the bias leaf's levels at each corner, with a copy of its diode MR0 at 100 nA for
VBNT and VBNC.

.. list-table:: ota on the extracted block (signoff sim signoff/ota.toml openloop)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - open-loop gain at 100 Hz
     - 79.16 dB
     - 79.14 dB
     - 76.80 dB
   * - same on the schematic (``--schematic``)
     - 79.26 dB
     - 79.26 dB
     - 76.85 dB
   * - unity-gain frequency
     - 1.43 MHz
     - 1.29 MHz
     - 1.50 MHz

The row asks for at least 75 dB at every corner. At tt the gain is below the 80 dB of
the budget on the schematic as well, so the layout is not the cause.

Wiring capacitance
------------------

.. list-table:: Extracted capacitance per net (signoff run signoff/ota.toml, pex)
   :header-rows: 1

   * - net
     - total
     - largest parts
   * - INP_S
     - 185.9 fF
     - substrate 127.7, TN 25.3, DN1 25.2, INN_S 7.3
   * - INN_S
     - 184.8 fF
     - substrate 126.8, TN 25.3, DN2 24.4, INP_S 7.3
   * - OUTP
     - 133.4 fF
     - substrate 81.3, OUTN 39.1, DN1 9.8
   * - OUTN
     - 122.2 fF
     - substrate 71.4, OUTP 39.1, DP2 4.2, VDD 3.8
   * - VCMFB
     - 27.3 fF
     - substrate 18.2, VBNT 8.2

Most of the summing-node figure belongs to the devices. Magic's extraction rules for
the kit count every gate as poly over the substrate (87.4 aF/um2 on the gate area,
87 fF for the 1000 um2 of MN1), and the contact columns beside each finger add about
0.6 fF a side. A lone 40-finger row of the pair, extracted the same way, gives
119.6 fF to the substrate and 48.0 fF to its strips. The drawn wiring (stubs,
tracks and pin) therefore adds about 18 fF to each summing node, 7.3 fF of it to the
other summing node. The outputs couple to each other by 39 fF, mostly between
neighbouring COP and CON plates in the array.

Problems met
------------

- The generator's guard ring sits 0.22 um from the gate ends, which Magic's rules
  allow and the KLayout deck does not (pSD.i, pSD.j, 0.30 um, and 0.40 um for hv).
  Every device is now generated with ``set_y_to_guard 0.42``, which moves the ring
  0.2 um further out.
- A stub of D2 and one of D1 fell on the same x in a shared channel of the cmfb and
  shorted the two nets, which LVS caught. The script now checks every stub against
  the others, and rows beside a wide row are placed between its strips.
- Magic reads an existing ``CELL.mag`` back on ``load``, and the script then drew
  every device a second time. The make rules of both cells delete the old ``.mag``
  first.
- A Tcl procedure named ``units`` in the first script replaced Magic's command of
  that name, and the cap_cmim generator then drew empty units, so LVS found no
  capacitor. The procedure is now called ``fingers``.
