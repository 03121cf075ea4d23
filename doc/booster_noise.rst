Booster current noise
=====================

Each booster drives its pin through Cb from X, so the current noise of every device
that feeds X or the source SA reaches the pin, with a current gain of about 1.5 from
10 Hz to 1 kHz. Through the dry contact's 1 MOhm this current is a small voltage, but
through the non-contact electrode (1 GOhm || 20 pF) it sets the input noise. The
``noise`` bench therefore prints, at every corner:

- vn_uvrms, the input noise through the dry contact over 1 Hz to 10 kHz (the
  specification's noise row);
- vn_nc_uvrms, the same through the non-contact electrode, its resistor noiseless;
- in_10hz_fa and in_100hz_fa, the pin's input current noise by the differential
  measure (the input noise through the non-contact electrode over one electrode's
  |Z|), and in_off_10hz_fa, in_off_100hz_fa and vn_nc_off_uvrms with the booster off;
- isc_p_10hz_fa, isc_p_100hz_fa and the same for INN, each pin's current with its
  electrode shorted, which also carries the noise that both pins share;
- every device's share of the output noise in noise_devices.txt (dry contact),
  noise_devices_nc.txt (non-contact) and noise_devices_short.txt (INP shorted).

A project row holds in_100hz_fa below 200 fA/sqrt(Hz) at every corner.

Devices today
-------------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - why
   * - tail A (MTA)
     - 13 x 1.9/10 um in series, under the 0.5/2 cascode
     - 240 um2, ten times the first stack, at the same W/L as its copy in ``bias``
   * - X load (MXL)
     - 22 x 8.2/10 um in series, under the 2.5/10 cascode
     - 1800 um2, W/L 0.037 for a lower gm/Id within the 0.24 V it has at fast
   * - load replica (``bias`` MB7)
     - 22 x 8.63/10 um
     - the load's stack at 1/0.95 of its width, so the load is 95% of the tail
   * - tail copy (``bias`` ML)
     - 13 x 1.9/10 um
     - the load replica draws its current through a copy of tail A
   * - tail mirror (``bias`` MB1)
     - 0.2/5 um
     - about 40% of the first cut's current into VBNB, so tails, load and servo all
       carry 0.4 times as much
   * - servo device (MS)
     - 10/10 um thick oxide
     - area for its flicker at the lower current
   * - damping pair (MG1 to MG4, MGTA, MGTB)
     - 1/1 um thick-oxide pair and mirror, 3/10 um tail pair on VPR
     - g from X to G on about 3 pA, in place of Cz (note "Booster headroom at X",
       section "Damping pair")

The stacks' larger area lowers the load-to-tail mismatch to about 1% a sigma, which
lets the load carry 95% of the tail instead of 90%. That halves the servo device's
current, its noise and its transconductance.

Attempts
--------

Every figure below is from ``signoff sim noise`` and ``signoff sim ac`` at the corner
named, with the booster and ``bias`` as schematics, the other drawn leaves extracted and
``icmfb`` and ``test_inject`` as schematics, on the listing before the pads and ESD were
added. The starting point reproduces the CI run of afe47c0.

.. list-table:: Booster-on figures, tt and fast
   :header-rows: 1

   * - step
     - vn_uvrms
     - vn_nc_uvrms
     - in_100hz_fa
     - in_off_100hz_fa
     - zin_min_gohm
     - C_net diff / cm / se, pF
   * - start, tt
     - 7.66
     - 4920
     - 438
     - 289
     - 4.20
     - 0.336 / 0.289 / 0.313
   * - start, fast
     - 9.49
     - 6330
     - 534
     - 353
     - 2.80
     - 0.394 / 0.385 / 0.389
   * - 1, bias lines filtered, tt
     - 5.04
     - 28.7
     - 8.2
     - 8.0
     - 0.15
     - 10.6 / 10.5 / 10.6
   * - 1, bias lines filtered, fast
     - 5.92
     - 79.7
     - 22.5
     - 21.0
     - 0.18
     - 9.01 / 8.99 / 9.00
   * - 2, ten times the area, tt
     - 5.63
     - 1950
     - 294
     - 194
     - 3.60
     - 0.335 / 0.288 / 0.312
   * - 2, ten times the area, fast
     - 6.60
     - 2350
     - 338
     - 223
     - 2.10
     - 0.386 / 0.375 / 0.380
   * - 3, 0.4 times the current, tt
     - 5.22
     - 1070
     - 190
     - 125
     - 4.70
     - 0.314 / 0.267 / 0.290
   * - 3, 0.4 times the current, fast
     - 6.18
     - 1520
     - 212
     - 140
     - 4.02
     - 0.381 / 0.367 / 0.374

- Attempt 1: the tail and load gate lines (VBNB, VBPB) were filtered by a
  ``pseudo_res`` cell and 20 pF each, a corner well below 1 Hz. The kit's thin-oxide
  gates on those lines leak 0.3 to 1.9 pA/um2 (single-device runs at 0.3 to 0.4 V,
  tt 27 C and ff 70 C), about 0.1 to 0.8 nA a line, which the teraohm filter cannot
  carry. VBNB fell from 0.244 to 0.042 V and VBPB rose from 0.797 to 1.062 V at tt, so
  the tails and loads turned off and the converter stopped (C_net +10.5 pF). The low
  noise figures of that run are those of a dead booster. A filter this slow needs
  thick-oxide current sources, whose gate voltage of about 0.75 V leaves the tail
  cascode no room at slow, so the filter was not kept. The bias block's share cancels
  in the differential measure while the electrodes match (0% of the non-contact
  output noise, 46% of the shorted pin's current at tt), so the row does not depend
  on it.
- Attempt 2: tail A, the X load and their copies in ``bias`` at ten times the gate
  area and the same W/L. The dry-contact row is met at both corners, but the pin
  conductance rose from 0.10 to 0.17 nS at tt and from 0.26 to 0.41 nS at fast,
  because the servo's flat g followed its device current. The damping pair (note
  "Booster headroom at X", section "Damping pair") replaced Cz, which gave 5.07 and
  3.39 GOhm with the same noise. The
  load at a third of the W/L gave 280 fA at tt and 337 fA at fast, no better at fast.
- Attempt 3: the current into VBNB fell to about 0.4 times, the load took 95% of the
  tail and the servo device grew to 10/10 um. The shares at fast, 100 Hz, are the load
  43%, tail A 38% and the servo device 18%, mostly white noise. Half the current gave
  223 and 250 fA. A tail of a third of the W/L on the same gate line, which drops its
  current to about a sixth, gave 124 fA at tt and 142 fA at fast, but |Zin| fell to
  2.82 GOhm at tt and 1.95 GOhm at slow, because the converter's r = 2/gm left its
  window. A load cascode bias diode (``bias`` MB6) of the cascode's own size, which
  gives the load stack the replica's source-drain voltage, left 212 fA at fast and cut
  |Zin| there to 3.11 GOhm, because the cascode then keeps only 0.1 V (drawn booster,
  signoff sim noise and ac, fast).
- The noise columns of attempt 3 come from its run with six units of width in the
  damping tail, the |Zin| and C_net columns from the run with ten, which is the one
  built. The damping tail adds no noise of its own that the device shares show.
- Attempt 4 (the OTA pair) was not needed: the dry-contact row is met at every corner
  after attempt 2.

On the drawn booster with Cn recentred and the pads and ESD in the wire loads, the
figures are 191, 177 and 213 fA/sqrt(Hz) at tt, slow and fast, with 5.21, 4.97 and
6.12 uVrms through the dry contact and 0.97, 0.89 and 1.24 mVrms through the
non-contact electrode (signoff sim noise, three corners). The current-noise row is
met at tt and slow and missed at fast by 6%, where the white noise of the 12 and 15 nA
in the load and tail A remains. A lower current would push r out of its window.
