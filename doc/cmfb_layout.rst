Layout of the CMFB
==================

The cmfb leaf is drawn by ``layout/cmfb.tcl`` from the kit's Magic device
generators (sg13_lv_nmos and sg13_lv_pmos, each with its own guard ring) and straight
wires. The rows and their wiring come from ``layout/mos_row.tcl``, which the OTA uses
as well. ``make layout`` writes ``build/layout/cmfb.mag`` and ``.gds``, and
``make layout-png`` draws ``doc/cmfb.png`` (actives, poly, Metal1 to Metal4).

.. image:: cmfb.png

Placement
---------

The block has three rows, from the top:

- Loads and mirror: ML2 and ML1 share one VDD strip, mirrored about it, and MM sits in
  its own diffusion beside ML1.
- Sense quad: MA1, MA2, MB2 and MB1 form one diffusion, D1 MA1 SA MA2 D2 MB2 SB MB1 D1.
  The two devices on D1 (MA1 and MB1) and the two on D2 (MA2 and MB2) share one
  centroid, which is what sets the offset between the output common mode and VCM.
  Each pair is side by side. The schematic gives every device one finger of 1 um, so
  the pairs are not split further.
- Tails and diode: MTA and MTB share one VSS strip, mirrored about it, and MD sits in
  its own diffusion beside them.

Every strip and gate has a Metal2 stub to a Metal3 track in the channel above or below
its row. Nets that reach more than one channel (D1, D2, SA, SB, VCMFB, VDD, VSS) are
joined by Metal4 spines on the left, where each guard ring is also strapped to its
supply. Ports are labelled on the left end of their track or on the top of their
spine.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - OUTP, OUTN, VCM
     - Metal3, below the sense quad
   * - VBNC
     - Metal3, above the tails
   * - VCMFB, VDD, VSS
     - Metal4 spines, left edge

Results
-------

``signoff run signoff/cmfb.toml`` passes: DRC in the kit's KLayout deck, LVS, and the
row on the extracted block. The block measures 26.3 x 24.7 um, and signoff gives an
area of 651 um2 and 44 fF of extracted wiring capacitance in all.

The bench ``benches/cmfb.sp`` holds both outputs at VCM through ideal sources, loads
VCMFB with a copy of MNT2 of the OTA, and drives the outputs in common mode and
differentially. VCM is an ideal source at the bias leaf's level at each corner (0.681,
0.746 and 0.639 V at tt, slow and fast), and VBNC comes from a copy of the bias
diode MR0 at 100 nA. The row asks for a gain from the output common mode to VCMFB
between -6 and -3 dB, a ratio of weak-inversion transconductances (the 50 nA halves of
the sense pairs into the 100 nA diode).

.. list-table:: cmfb on the extracted block (signoff sim signoff/cmfb.toml loop)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - gain, output common mode to VCMFB, 100 Hz
     - -4.34 dB
     - -4.43 dB
     - -4.22 dB
   * - -3 dB bandwidth of that gain
     - 2.36 MHz
     - 2.53 MHz
     - 2.12 MHz
   * - VCMFB
     - 0.233 V
     - 0.291 V
     - 0.166 V

On the schematic the bandwidth at tt is 2.66 MHz (``--schematic``). The difference is
the 13 fF of wiring on VCMFB, whose spine reaches all three channels. The outputs
carry 1.3 to 1.4 fF of wiring each.
