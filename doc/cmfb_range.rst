Linear range of the output common-mode feedback
===============================================

The cmfb leaf compares each output with VCM in a pair of its own, MA1 against MA2
(OUTP) and MB1 against MB2 (OUTN). The output-side halves of both pairs share the
diode load on D1 and the VCM halves share D2, so a differential output moves current
between the halves of each pair but leaves the sum on D1 unchanged, and only the
output common mode reaches VCMFB. VCMFB is the diode MD, which takes the current of D1
less 3/5 of that of D2, and it sets the current of MNT2, the OTA's controlled tail.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - size
     - current at tt
     - role
   * - MA1, MA2, MB1, MB2
     - eight 0.25/10 um fingers in series each
     - 46 nA
     - sense pairs in strong inversion
   * - MTA, MTB
     - nine 1/4 um bias units, three stacks of three
     - 93 nA
     - tails, from VBNC
   * - ML1, ML2
     - 5/2 um, five fingers
     - 93 nA
     - diode loads on D1 and D2
   * - MM, MM2
     - 5/2 um and 3/2 um
     - 94 nA and 57 nA
     - copy D1 and 3/5 of D2
   * - MN3, MN4
     - 1/4 um each
     - 57 nA
     - take the D2 copy from VCMFB
   * - MD
     - four 1/4 um in series
     - 38 nA
     - diode on VCMFB
   * - CFP, CFN
     - three 100 fF units each
     -
     - feedforward from OUTP and OUTN to D2

The currents come from an operating point of the schematic leaf with both outputs at
VCM, in a separate run at tt that is not one of the project's benches. The leaf draws
about 0.34 uA, as the previous one did.

Normal operation
----------------

The sense devices work in strong inversion, so each pair steers its tail over about
0.3 V between its gates instead of the 0.1 V of a weak-inversion pair. That alone
lowers the gain from the output common mode to VCMFB by about 12 dB. The D2 copy wins
it back. A rise of the common mode adds current to D1 and takes the same current from
D2, so MD sees 1.6 times the sense current, on a standing current of only 0.4 of a
tail. MD therefore swings four times as far as a plain copy of D1 would. Every current
in the leaf is a copy of IREF, and the gain is -4.2 to -4.3 dB at every corner (the
leaf's row, below).

MD is four bias units in series at about 38 nA, which puts VCMFB where MNT2 needs it.
Where the differential output crosses zero, the output common mode now sits within
0.1 mV of VCM at tt, 11 mV below it at slow and 6 mV above it at fast (vocm_0_mv
against vcm_mv below). The previous leaf left it 21, 8 and 27 mV high.

The tails are long stacks because SA rises with OUTP. A tail whose current followed
its drain would add that change to D1 at large differential output and show it as a
common-mode shift. With single bias units the shift at 0.6 V differential was about
twice as large in the separate runs.

MD works at about 1 uS into the gate of MNT2 (about 0.2 pF), a pole near 0.6 MHz.
Without feedforward, an earlier schematic of this leaf left the CMFB loop 57 deg of
margin at tt in a separate run of ``stab``. Three units from each output to D2 carry the
common mode past the sense pairs, and through MM2 and MN4 they put a zero on that
pole. The differential output cancels on D2. The units load each output by 0.3 pF
more, so the OTA's loop crosses over at 9.7 kHz instead of 10.4 kHz and the upper
corner falls by about 7%.

The same load lowers the OTA's open-loop gain at 100 Hz in its own bench (signoff sim
signoff/ota.toml openloop, each corner, previous and new cmfb layout) from 79.16 to
78.45 dB at tt, from 79.14 to 78.67 dB at slow and from 76.80 to 75.64 dB at fast,
where that leaf's row asks for at least 75 dB. Part of the change at fast comes from
the output common mode in that bench, which now sits at VCM instead of 27 mV above it.

.. list-table:: cmfb leaf, extracted (signoff run signoff/cmfb.toml, bench loop)
   :header-rows: 1

   * - figure
     - before, tt
     - after, tt
     - after, slow
     - after, fast
   * - gain, output common mode to VCMFB, 100 Hz
     - -4.34 dB
     - -4.24 dB
     - -4.33 dB
     - -4.25 dB
   * - -3 dB bandwidth of that gain
     - 2.36 MHz
     - 1.54 MHz
     - 1.72 MHz
     - 1.32 MHz
   * - VCMFB
     - 0.233 V
     - 0.246 V
     - 0.304 V
     - 0.178 V

The "before" column is ``signoff sim signoff/cmfb.toml loop --corner tt`` on the
previous layout (slow -4.43 dB and fast -4.22 dB). The leaf's row holds between -6 and
-3 dB.

Failure and fix
---------------

- Failure: in a test-mode transient at tt the output common mode rose with the
  differential output, to 845 mV at 450 mV differential, so OUTP reached 1.07 V early
  and the summing node left virtual ground (design review R37).
- Cause: the sense devices were 1/2 um at 50 nA, in weak inversion, so each pair
  steered its whole tail within about 0.1 V of VCM. Beyond that the common-mode gain
  at the swing's peaks collapsed, and the OTA's changing need for tail current near a
  rail moved the common mode instead.
- Fix: the leaf above, with the sense pairs in strong inversion, long tail stacks, the
  D2 copy for the gain and the feedforward units for the margin.

.. list-table:: Gain from the output common mode to VCMFB against the differential output, schematic leaf, tt (separate DC runs, outputs from ideal sources)
   :header-rows: 1

   * - differential output
     - 0
     - 0.4 V
     - 0.6 V
     - 0.8 V
   * - before
     - -4.3 dB
     - -33.6 dB
     - -36.7 dB
     - -39.3 dB
   * - after
     - -4.2 dB
     - -6.5 dB
     - -10.4 dB
     - -18.6 dB

Output swing run
----------------

``benches/tran.sp`` ends with a run of its own: the dry-contact electrodes again, a
5 mV tone on each from 25 ms, at a zero crossing, for two periods, with the step held
at 5 us. From 33.75 ms to the end it prints the output common mode where the
differential output first crosses 0, +0.4, -0.4, +0.8 and -0.8 V (each only when
reached), the extremes of the differential output, the largest distance of the
output common mode from VCM, the largest move of the summing nodes' common mode from
its value at 24.9 ms, and the largest summing-node differential voltage.

.. list-table:: Output swing, before and after (signoff sim signoff/vilbiofront.toml tran, each corner)
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - vcm_mv
     - 680.7
     - 680.2
     - 745.9
     - 745.8
     - 639.1
     - 637.6
   * - vocm_0_mv
     - 702.1
     - 680.2
     - 754.4
     - 734.7
     - 666.3
     - 643.8
   * - vocm_p400_mv
     - 826.2
     - 676.6
     - 787.1
     - 727.7
     - 789.9
     - 642.0
   * - vocm_n400_mv
     - 826.1
     - 676.4
     - 785.9
     - 727.4
     - 790.1
     - 641.7
   * - vod_max_mv
     - 544.4
     - 580.4
     - 519.3
     - 527.8
     - 663.5
     - 576.9
   * - vod_min_mv
     - -560.7
     - -579.1
     - -517.8
     - -526.6
     - -669.3
     - -576.4
   * - vocm_err_mv
     - 175.6
     - 14.1
     - 61.8
     - 30.4
     - 247.0
     - 6.4
   * - sum_cm_dev_mv
     - 1.50
     - 0.31
     - 0.83
     - 0.77
     - 0.90
     - 0.36
   * - sum_dm_max_mv
     - 3.15
     - 0.15
     - 1.22
     - 0.73
     - 2.08
     - 0.47

Before, the common mode climbed by about 124 mV from 0 to 0.4 V differential at tt
and at fast, OUTP clipped at its rail at tt, and the summing nodes moved 2 to 3 mV
apart. After, the common mode stays within 15 mV of VCM at tt and the summing nodes
within 0.15 mV of each other, which is the OTA's finite gain at this swing.

No corner reaches 0.8 V differential with this tone. In a separate run of this section
with its waveforms saved (tt, on the previous commit), the output peaked about 50 deg
ahead of the tone while the summing nodes stayed at virtual ground. The feedback
network itself therefore limits the swing at 100 Hz, most likely the pseudo-resistor
Rf with about 0.3 V across it, and the output peaks near 0.58 V whatever the CMFB
does. With 20 mV on each electrode the outputs reach their rails (0.31 and 1.16 V at
tt) and the summing nodes leave virtual ground with either leaf. That case is not part
of the bench.

Channel figures
---------------

.. list-table:: Before and after (signoff sim signoff/vilbiofront.toml, one bench and corner a run)
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - pm_ota_deg (stab)
     - 93.1
     - 93.3
     - 92.6
     - 92.7
     - 94.2
     - 94.4
   * - pm_cmfb_deg (stab)
     - 83.2
     - 85.5
     - 82.7
     - 87.0
     - 82.9
     - 82.6
   * - ugf_cmfb_khz (stab)
     - 154
     - 194
     - 157
     - 187
     - 155
     - 188
   * - ugf_ota_khz (stab)
     - 10.42
     - 9.67
     - 9.43
     - 8.72
     - 10.71
     - 9.82
   * - gain_db (ac)
     - 39.44
     - 39.42
     - 39.52
     - 39.51
     - 39.26
     - 39.23
   * - f_upper_khz (ac)
     - 11.04
     - 10.27
     - 9.95
     - 9.17
     - 11.62
     - 10.73
   * - gain_dry_db (tran)
     - 39.44
     - 39.42
     - 39.52
     - 39.51
     - 39.27
     - 39.23
   * - gain_nc_db (tran)
     - 39.34
     - 39.32
     - 39.42
     - 39.41
     - 39.12
     - 39.09
   * - resid_dry_pct (tran)
     - 0.017
     - 0.037
     - 0.032
     - 0.040
     - 0.066
     - 0.080
   * - resid_nc_pct (tran)
     - 0.011
     - 0.013
     - 0.018
     - 0.019
     - 0.015
     - 0.016

The power bench at tt gives 4.92 uW before and 4.87 uW after (limit 7 uW).

The "before" runs are of the channel as committed, with the previous cmfb layout, and
the "after" runs of the same channel with the new one. Wall times of one run at tt,
before and after: stab 38 and 53 s, ac 19 and 30 s, power 30 and 39 s, tran 325 and
579 s (slow 347 and 670 s, fast 398 and 570 s), of which the output swing run takes 69
and 117 s. The after runs shared the machine with other simulations. Back-to-back runs
of the output swing run alone, on a copy of the previous commit, took 114 and 87 s with
the previous leaf and 113 and 106 s with the new one, so the leaf's 50 added
transistors cost roughly a tenth of the time.

Open points
-----------

- At slow the supply is 1.08 V and VCM 0.746 V, which leaves the upper output 0.33 V
  of headroom. There the common mode sits 11 mV low at rest, because VCMFB is about
  7 mV above what MNT2 needs, and at the tone's peaks, with the upper output near
  1.0 V, it is 30 mV below VCM and the summing nodes are 0.73 mV apart.
- The OTA leaf's gain at fast clears its row by only 0.64 dB, and the new leaf takes
  1.2 dB of it. Two units a side would give back part of that for about 10 deg of the
  CMFB loop's margin (71 to 75 deg in a run of ``stab`` at each corner with two
  units).
- ``testmode``, ``tin_step``, ``startup``, ``noise``, ``mc`` and ``model`` were not rerun
  with the new leaf. The ``tran`` run at tt used the deck before its prints were put
  under the end-of-run check, which changes no figure.
- The leaf's area grew from 651 to 9026 um2, mostly the sense stacks and the
  capacitor array with its dummy ring.
