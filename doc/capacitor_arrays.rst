Capacitor arrays: cap_booster and cap_in
========================================

Both leaves are arrays of one unit, the kit's cap_cmim of 8.11 x 8.11 um (99.95 fF at
tt), on a 10 um grid with 0.69 um between bottom plates. Each script in ``layout/``
places the units and draws straight wires through ``layout/mim_array.tcl``, and
``make layout`` writes ``build/layout/CELL.mag`` and ``.gds``. ``make layout-png``
draws ``doc/cap_booster.png`` and ``doc/cap_in.png`` from the GDS (Metal5, MIM,
TopMetal1 and TopMetal2 only).

.. image:: cap_booster.png
.. image:: cap_in.png

Arrangement
-----------

- A column holds one capacitor, so its bottom plates are joined by Metal5 tabs and its
  top plates by a TopMetal1 strip. Top plates leave the column on TopMetal2, bottom
  plates on Metal4, over and under the dummies, and land on buses beyond the ring
  (Metal5 for bottom plates, TopMetal1 for top plates).
- Each side has its own array with a ring of dummies, and the N array is the P array
  mirrored. We first interleaved P and N columns in one array. The extraction then
  gave 209 fF between INP and INN and 143 fF between XP and XN, from the sidewalls of
  neighbouring plates, which would add directly to the differential C_net. Plates of
  different capacitors now meet only where the coupling is harmless (Cin next to Cc,
  both on the summing node) or across a dummy column.
- Every dummy has both plates on the substrate, through TopVia1 and a Metal1 to
  Metal4 stack on a pSD tap at each ring corner. The kit's LVS drops them as shorted
  devices, and the extraction ties the substrate to ground.
- cap_booster: Cb fills two outer blocks of six columns and Cn the five columns
  between them, with one dummy column on either side of Cn, so Cb and Cn share one
  centroid and the pin plates stay away from SA and SB. Columns are 17 units high.
  Cb leaves 6 of its 204 slots as dummies at point-symmetric places, and Cn 14 of 85
  at the ends of its columns, symmetric about the centre. Cb's last units trim
  C_net in steps of about 0.03 pF, Cn's in steps of about 0.25 pF.
- cap_in: Cin and Cc share one centroid in 15 columns of 10 units. Cf sits in the
  corner next to the first Cc column, with dummies above it and on its outer sides.
  Its top plate leaves sideways over the ring, its bottom plate drops straight into
  the summing-node bus, and no output wire passes a summing-node wire. Its neighbour
  is a Cc column rather than a Cin column, because a top plate of INP beside the
  output would be multiplied by the gain on the pin.
- Pins and outputs are labelled at the outer ends of their buses, summing nodes and
  the PMOS gate plates at the middle of the bottom edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - layer and place
   * - cap_booster
     - INP, XP / INN, XN
     - Metal5, TopMetal1 buses on top, at the left / right end
   * - cap_booster
     - SBP, SAP / SBN, SAN
     - Metal5, TopMetal1 buses at the bottom, at the left / right end
   * - cap_in
     - INP / INN
     - TopMetal1 bus on top, at the left / right end
   * - cap_in
     - INP_S, GPP / INN_S, GPN
     - Metal5, TopMetal1 buses at the bottom, near the middle
   * - cap_in
     - OUTN / OUTP
     - TopMetal2, left / right edge, bottom row

Results
-------

Both configurations pass (signoff run signoff/cap_booster.toml, signoff run
signoff/cap_in.toml): DRC in the kit's KLayout deck, LVS, and one row each on the
extracted block. Values of P and N are equal.

.. list-table:: cap_booster (signoff run signoff/cap_booster.toml)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - Cb, X to pin
     - 19.98 pF
     - 21.93 pF
     - 18.03 pF
   * - Cn, SA to SB
     - 7.165 pF
     - 7.865 pF
     - 6.466 pF
   * - X to ground
     - 131.0 fF
     - 131.0 fF
     - 131.0 fF
   * - pin to ground
     - 279.5 fF
     - 279.5 fF
     - 279.5 fF

.. list-table:: cap_in (signoff sim signoff/cap_in.toml arrays)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - Cin, pin to summing node
     - 10.089 pF
     - 11.074 pF
     - 9.104 pF
   * - Cf, output to summing node
     - 100.62 fF
     - 110.48 fF
     - 90.77 fF
   * - output to PMOS gate plate
     - 0.513 fF
     - 0.513 fF
     - 0.513 fF
   * - Cc, PMOS gate plate to summing node
     - 5.048 pF
     - 5.541 pF
     - 4.555 pF
   * - Cin/Cf with the gate plates floating
     - 40.016 dB
     - 40.015 dB
     - 40.018 dB

The extracted wiring of cap_in adds 0.67 fF from each summing node to its output
beside the unit's own 99.95 fF, and 0.51 fF more reaches the summing node through
the gate plate and Cc, so the effective Cf is 1.2 fF (1.2%) above the drawn unit.
Nothing couples a pin to an output. The summing node carries 218 fF to ground, the
pin 75 fF.

In cap_booster the bottom plates of Cb put 280 fF from each pin to ground, and the
top plates put 132 fF on X, from the TopMetal1 of the top plates facing the grounded
dummies around the two Cb blocks, the X bus and its TopMetal2 strips (not split
further). X counts 2.4 times in C_net, so the Cn ratio has to be centred on
the extracted netlist. With the extracted values Cb/Cn is 2.985 and Cb is 1.99 times
Cneg, just under the factor of 2 that the design keeps.

Ccm
---

The last column of each cap_in array is kept for the ten Ccm units of the input
common-mode loop, as dummies for now. Adding them with port M takes these changes
in ``layout/cap_in.tcl``:

- the last column ``{{10 dummy}}`` becomes ``{{10 CM}}``,
- the P array gets ``CM {INP_S M s s}`` and the N array ``CM {INN_S M s s}``,
- each array's bottom buses end with ``{M m4}``,
- one Metal4 rectangle joins the two M buses across the gap,
  ``mim::rect m4 184 -15.655 196 -13.655``.

We tried this against a copy of the schematic with CMP[9:0] and CMN[9:0] and port M
last: DRC and LVS were clean (322 devices, 9 ports), the cell grows to 51,232 um2,
and M couples 15.9 fF to each summing node beside the 1 pF of Ccm. The schematic
itself was left at eight ports, because the channel netlist instantiates cap_in
with eight nodes.

Rebuilds drew over the old cell
-------------------------------

After a change to ``layout/cap_booster.tcl`` the cell's ports came out shorted to the
substrate, although the same script had passed LVS an hour before.

- Cause: ``mim::start`` loads the cell by name, and Magic read the ``.mag`` left in
  ``build/layout`` by the previous build, so the new units were drawn on top of the old
  ones.
- Fix: the make rules remove the cell's ``.mag`` before Magic runs. The cap_booster
  extraction then matched again (signoff extract, cap_booster).
