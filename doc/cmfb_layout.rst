Layout of the CMFB
==================

The cmfb leaf is drawn by ``layout/cmfb.tcl`` from the kit's Magic device
generators (sg13_lv_nmos and sg13_lv_pmos, each with its own guard ring, and
cap_cmim) and straight wires. The rows and their wiring come from
``layout/mos_row.tcl`` and the capacitor array from ``layout/mim_array.tcl``, which
the OTA uses as well. ``make layout`` writes ``build/layout/cmfb.mag`` and ``.gds``,
and ``make layout-png`` draws ``doc/cmfb.png`` (actives, poly, Metal1 to Metal5, MIM
and TopMetal1).

.. image:: cmfb.png

Placement
---------

The block has seven rows of transistors under an array of feedforward capacitors,
from the top:

- Capacitors: CFP and CFN, three 100 fF cap_cmim units each, in one row ordered CFP
  CFN CFN CFP CFP CFN with a ring of grounded dummies. The top plates leave south on
  TopMetal2 to a Metal5 bus for D2 and the bottom plates north on Metal4 to Metal5
  buses for OUTP and OUTN. The array sits at the top so that the D2 spine is short.
- Loads and mirrors: MM2, ML2, ML1 and MM, each in its own diffusion with 1 um
  fingers (3, 5, 5 and 5), MM2 beside ML2 and MM beside ML1.
- Sense stacks: four rows of eight 0.25/10 um fingers in series, MA1, MB2, MA2 and
  MB1 from the top. The rows face each other in pairs across their gate channels, and
  the two stacks on D1 (rows one and four) and the two on D2 (rows two and three)
  share a centroid, which is what sets the offset between the output common mode and
  VCM. The inner strips of a stack are not wired.
- Tails: two rows of nine unit fingers (1/4 um), three series fingers a stack, ABB
  over BAA, so that MTA and MTB share a centroid.
- Output diode and mirror: MN3, MN4 and the four MD fingers in one diffusion, in the
  order N3 VSS VCMFB and then the stack to VSS.

The generator's contacts on a 0.25 um finger carry less Metal1 and Metal2 than the
minimum areas. Every sense strip therefore gets a Metal1 patch and every inner strip a
Metal2 patch, both reaching away from the gate contacts. 0.25 um is the narrowest
finger whose gate contact keeps the Metal1 spacing to its strips.

Every wired strip and gate has a Metal2 stub to a Metal3 track in the channel above or
below its row. Nets that reach more than one channel (D1, D2, N3, SA, SB, VCM, VCMFB,
VDD, VSS) and the outputs, which reach the capacitor buses, are joined by Metal4
spines on the left, where each guard ring is also strapped to its supply. Ports are
labelled on the left end of their track or bus, or on the top of their spine.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - OUTP, OUTN
     - Metal5, capacitor buses at the top, left end
   * - VBNC
     - Metal3, between the two tail rows
   * - VCM, VCMFB, VDD, VSS
     - Metal4 spines, left edge

Results
-------

``signoff run signoff/cmfb.toml`` passes: DRC in the kit's KLayout deck, LVS, and the
row on the extracted block. The block measures 101.0 x 89.7 um, and signoff gives an
area of 9026 um2 (651 um2 before the range was widened) and 415 fF of extracted
wiring capacitance in all. Each output carries 83 to 85 fF, mostly the capacitors'
bottom plates to the substrate, D2 58 fF and VCMFB 31 fF. OUTP and OUTN couple to
each other by 9 fF and to VCM by 11 fF each.

The bench ``benches/cmfb.sp`` holds both outputs at VCM through ideal sources, loads
VCMFB with a copy of MNT2 of the OTA, and drives the outputs in common mode and
differentially. VCM is an ideal source at the bias leaf's level at each corner (0.681,
0.746 and 0.639 V at tt, slow and fast), and VBNC comes from a copy of the bias
diode MR0 at 100 nA. The row asks for a gain from the output common mode to VCMFB
between -6 and -3 dB. The note "Linear range of the output common-mode feedback"
gives the design behind these figures.

.. list-table:: cmfb on the extracted block (signoff sim signoff/cmfb.toml loop, as part of signoff run)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - gain, output common mode to VCMFB, 100 Hz
     - -4.24 dB
     - -4.33 dB
     - -4.25 dB
   * - -3 dB bandwidth of that gain
     - 1.54 MHz
     - 1.72 MHz
     - 1.32 MHz
   * - VCMFB
     - 0.246 V
     - 0.304 V
     - 0.178 V

The bandwidth is that of the leaf with ideal sources on its outputs. It comes from D2
and N3, on which the feedforward zero rides, and is not the pole that sets the CMFB
loop's margin.
