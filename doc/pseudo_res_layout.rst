Layout of the pseudo-resistor
=============================

The pseudo_res leaf is drawn by ``layout/pseudo_res.tcl`` from the kit's Magic device
generators (sg13_hv_nmos and sg13_hv_pmos, each with its own guard ring), placed and
wired by ``layout/mos_row.tcl`` as in the cmfb and the OTA. ``make layout`` writes
``build/layout/pseudo_res.mag`` and ``.gds``, and ``make layout-png`` draws
``doc/pseudo_res.png`` (actives, poly, Metal1 to Metal4).

.. image:: pseudo_res.png

Placement
---------

The leaf is used eight times in the channel, so it has two rows and no more channels
than its nets need:

- Top row, gates down: MNS, MPS and the A end of the chain, MR1 to MR7, as one
  diffusion of seven 10 um fingers with the inner nodes C1 to C6 on its shared strips.
- Bottom row, gates up: the sink MNB1 and MNB2 as one diffusion of two fingers with S1
  between them, the replica MPR, and MR8 to MR12 as one diffusion of five fingers.
  B is its left strip, so the chain turns back under itself.
- C7 is the last strip of both chain diffusions. The two strips share one x at the
  right end and are joined by a straight Metal2 strap.

A has a channel of its own above the top row. Its three strips (MNS, MPS and MR1) go
straight up on Metal2 to one Metal3 track of 9.1 um, labelled at its left end. No
other net crosses A or runs beside it.

Every gate ends in the channel between the rows. G is one Metal3 track that takes the
twelve chain gates, the gate and drain of MPR and the drain of MNB1. SET and SET_B
have short tracks under their devices, and VPR a track of its own one pitch lower.

B needs no track. Metal2 joins the B strips of MNS and MPS across their rings, Metal1
joins the B strips of MPS, MPR and MR12 to their rings, and the rings of the two chain
diffusions meet in a Metal1 strap at the right edge, where B is labelled, at the far
end from A. The rings of MNS and the sink are strapped to a Metal4 VSS spine at the
left.

Three generator settings differ from the cmfb and the OTA:

- The gate contacts of the 10 um devices cover a fifth of the gate and that of MPR
  half, so that the G and C7 stubs can pass them.
- The gate contact of MNS is placed 0.03 um further from the diffusion
  (``gate_to_polycont 0.25``). The generator leaves its Metal1 0.17 um from the strips,
  and the KLayout deck asks for 0.18 um (M1.b).
- The strips of the 0.3 um devices carry less Metal1 than M1.d allows, and the open
  strips less Metal2 than M2.d allows, so both are extended away from the gates.

``mos::device`` now passes further generator parameters, and ``mos::row`` skips a
gate with no net. The cmfb and OTA cells built with the extended procedures are the
same as before (``.mag`` files compared without their time stamps).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - A
     - Metal3, top left
   * - SET, SET_B
     - Metal3, below the switch
   * - VPR
     - Metal3, between the rows, left of the middle
   * - B
     - Metal1, right edge between the rows
   * - VSS
     - Metal4 spine, left edge

Results
-------

``signoff run signoff/pseudo_res.toml`` passes: DRC in the kit's KLayout deck, LVS
(17 devices and 19 nets on both sides), and the row on the extracted block. The block
measures 85.9 x 11.3 um, and signoff gives an area of 968 um2 and 53.1 fF of
extracted wiring capacitance in all.

The bench ``benches/pseudo_res.sp`` holds B at 0.6 V with the switch off and puts A
10 mV above and below it, and 1 mV either side for the slope at zero bias. VPR is an
ideal source at the bias leaf's level (0.2619, 0.3585 and 0.1230 V at tt, slow and
fast, from an operating point of the bias schematic with IREF at 100 nA). The default
gmin would shunt the chain, so the configuration sets it to 1e-15 S, as the review
bench of the settle switch does. The row asks for at least 2.5 TOhm of slope
resistance at every corner, the Rf budget at fast.

.. list-table:: pseudo_res leaf, B at 0.6 V (extracted: signoff run signoff/pseudo_res.toml, schematic: signoff sim signoff/pseudo_res.toml leaf --schematic)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - slope at zero bias, extracted
     - 20.05 TOhm
     - 20.39 TOhm
     - 3.39 TOhm
   * - same on the schematic
     - 19.90 TOhm
     - 20.38 TOhm
     - 3.27 TOhm
   * - A 10 mV above B, extracted
     - 14.32 TOhm
     - 15.65 TOhm
     - 2.55 TOhm
   * - same on the schematic
     - 14.23 TOhm
     - 15.65 TOhm
     - 2.47 TOhm
   * - A 10 mV below B, extracted
     - 31.07 TOhm
     - 27.01 TOhm
     - 4.87 TOhm
   * - same on the schematic
     - 30.74 TOhm
     - 26.99 TOhm
     - 4.66 TOhm
   * - capacitance at A, 1 kHz, extracted
     - 2.27 fF
     - 2.30 fF
     - 2.30 fF
   * - same on the schematic
     - 0.77 fF
     - 0.79 fF
     - 0.80 fF

The schematic figures at 10 mV agree with those of the settle-switch review bench. The
extracted chain is slightly more resistive at fast. Its inner strips are shared by two
devices and carry 0.057 um2 of junction each, against 0.102 um2 a side in the
schematic, and that is the only device difference between the two netlists.

Wiring capacitance
------------------

.. list-table:: Extracted capacitance per net (signoff run signoff/pseudo_res.toml, pex)
   :header-rows: 1

   * - net
     - total
     - largest parts
   * - A
     - 1.66 fF
     - VSS 0.92, B 0.63, VPR 0.04, G 0.03, SET_B 0.02, SET 0.02
   * - B
     - 35.4 fF
     - G 29.1, VSS 4.1, C7 0.44, SET_B 0.31
   * - G
     - 38.5 fF
     - B 29.1, VSS 8.4, VPR 0.28, C7 0.13

A's part to VSS is mostly its track and stubs over the substrate. Its 0.63 fF to B
comes from the rings and B strips next to its three strips, and in the Rf use it lies
in parallel with Cf (0.6% of 100 fF).

The 29.1 fF between B and G is not wiring. Magic counts the poly of every gate over
the n-well, 2.1 fF for each 10 um chain gate (a lone seven-finger row extracted the
same way), while the device models already hold the gate capacitance.
