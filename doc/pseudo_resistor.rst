Pseudo-resistor
===============

Every teraohm node (summing nodes, PMOS gates, pins, the lowpass node of the input
common-mode loop) reaches its driven node through one ``pseudo_res`` leaf. Port A is
the teraohm node, B the driven one, and VPR is the bias of the leaf's current sink.

Design
------

The first leaf was two back-to-back pairs of thin-oxide PMOS at zero gate-source
voltage. Its conductance follows the threshold, so it moved from 0.0073 pS at slow to
26 pS at fast, a ratio of 3600. No plain stack can serve both ends: sized for 2.5 TOhm
at fast it would be near 10 POhm at slow, where a few aA of junction leakage set the
node's DC.

The leaf now sets its gate-source voltage from a current:

- A chain of twelve thick-oxide PMOS (0.3/10 um) joins A to B. Every gate is on G and
  every well on B, so A touches only p+ diffusion at almost zero bias and no thin gate
  oxide.
- The replica MPR (2/2 um, about 67 chain devices wide) is a diode from B to G, and the
  sink MNB1, MNB2 (two thick-oxide NMOS units in series) pulls about 0.5 pA through it.
  G then sits one replica gate-source voltage below B, and each chain device carries a
  fixed fraction of that current, so the chain's conductance follows the current and
  the temperature voltage rather than a threshold.
- The sink's gate VPR comes from a new branch of the bias block: sixteen thick-oxide
  PMOS units in series on VBP feed about 0.35 nA into a thick-oxide NMOS diode of
  80/10 um. Unit devices in series and in parallel keep the ratios exact across
  corners. The thin-oxide NMOS tried first was off by a factor of 16 across corners,
  because a 0.15 um device at ff, 70 C carries as much as a 10 um one.
- The settle switch (MNS, MPS) is unchanged.

What limits the fast corner is the chain's own conduction at zero gate-source voltage.
The replica there leaves only 12 mV of gate drive (settle_switch.sh, fast), so the
figure at fast is set by the chain's length, and a lower sink current no longer raises
it (halving the current moved 2.24 to 2.47 TOhm at 0.6 V, same bench).

Resistance per corner
---------------------

From ``sh benches/review/settle_switch.sh CORNER`` (plain ngspice, the kit's corner
libraries, the leaf and the bias block from ``make netlists``), with A 10 mV above B
and, in the last column, 10 mV below it.

.. list-table:: Resistance at 10 mV in TOhm (settle_switch.sh, schematic)
   :header-rows: 1

   * - corner
     - B at 0.15 V
     - 0.4 V
     - 0.6 V
     - 0.95 V
     - B at VBP
     - 0.6 V, A below B
   * - slow
     - 150
     - 15.9
     - 15.6
     - 15.0
     - 18.3 (0.30 V)
     - 27.0
   * - tt
     - 21.2
     - 14.8
     - 14.2
     - 12.5
     - 14.5 (0.50 V)
     - 30.7
   * - fast
     - 1.39
     - 2.57
     - 2.47
     - 1.90
     - 2.41 (0.71 V)
     - 4.66
   * - fast, first leaf
     - 0.038 at zero bias
     -
     -
     -
     -
     -

Slow and fast now differ by a factor of 6 at 0.6 V instead of 3600. At 0.15 V and slow
the replica runs out of headroom (G would have to go below VSS), so the chain is less
driven there. No use sits at 0.15 V at slow (VBP is 0.30 V there).

Offsets from the off switch's leakage times this resistance (same runs) are 0.33 to
0.53 mV at slow, 0.36 to 1.4 mV at tt and -2.5 to 0.9 mV at fast, all within the
10 mV budget of the released operating point.

Against the budgets at fast:

.. list-table:: Budgets at fast
   :header-rows: 1

   * - use
     - budget
     - measured (10 mV, A above B)
     - met
   * - Rf
     - 2.5 TOhm
     - 2.47 at 0.6 V, 1.90 at 0.95 V (4.66 with A below B)
     - at the edge, see the channel below
   * - PMOS gate bias
     - 75 TOhm
     - 2.41 at VBP
     - no
   * - pin bias
     - 1 TOhm
     - 2.47 at 0.6 V
     - yes

Channel
-------

.. list-table:: Channel with the tracked pseudo-resistor (signoff sim, schematic)
   :header-rows: 1

   * - run
     - figures
     - first leaf
   * - ac, fast
     - gain 39.34 dB, f_lower 0.47 Hz, f_upper 12.1 kHz, op_dev_mv 2.1
     - gain 38.65 dB, f_lower 36.1 Hz, op_dev_mv 0.035
   * - ac, tt
     - gain 39.51 dB, f_lower 0.069 Hz, f_upper 11.5 kHz, op_dev_mv 2.2
     - no released operating point ("source stepping failed")
   * - ac, slow
     - gain 39.59 dB, f_lower 0.065 Hz, f_upper 10.3 kHz, op_dev_mv 9.3, zin_min 0.93 GOhm
     - no released operating point
   * - tran, tt
     - gain_dry_db 39.51, gain_nc_db 39.11
     - 39.76, 39.39
   * - startup, tt
     - stops at 4.2 us, "Timestep too small" on node inj_p
     - dev_mv 56.8

The slow corner now has a released operating point, but its 9.3 mV sits close to the
10 mV limit. The zin row still fails at every corner for reasons outside this leaf.
The startup deck stops during the 10 us supply ramp, before any pseudo-resistor
matters, on the numerical problem that the note on the settle switch describes.

The lower corner at fast, 0.47 Hz, puts the small-signal Rf at about 3.4 TOhm with Cf
of 100 fF, above the 10 mV figure because the chain is more resistive at zero bias than
in its exponential direction.

Attempts that failed
--------------------

These came from scratch decks at the three corners (the kit's corner libraries, the
same options as the bench) that were not kept.

- Thin-oxide chain with the replica bias: conducts 19 GOhm at fast even at zero
  gate-source voltage (four 0.3/10 um devices), so no bias can reach 2.5 TOhm.
- Sink mirrored from a wide thin-oxide NMOS diode: the sink current ranged from
  0.16 to 2.6 nA over the corners.
- Sink mirrored from a 4/4 um thick-oxide PMOS through a single 0.3/10 um unit into a
  10/10 um diode: the op at slow did not converge with the default gmin, and with
  pivtol 1e-21 and gmin 1e-15 the chain gave 0.67 to 0.72 TOhm, flat but four times too
  low.
- A diode-connected replica cannot put G above B, so it cannot take the chain below
  zero gate-source voltage. That is what 75 TOhm at fast needs (about -0.13 V), so
  the PMOS gate bias and the common-mode loop's lowpass (two leaves in parallel with
  about 4 fF, 1.2 TOhm at fast, corner near 30 Hz) stay short of their budgets. A
  replica loop with three devices (a translinear divider) or a source follower from
  VDD can do it and is the next step.

Large signals
-------------

The chain is not symmetric. With A above B the A-end device gains gate drive and the
conduction rises exponentially, while with A below B it saturates at the replica's
fraction of the sink current. A swing at B therefore rectifies into a DC shift of A of
the order of the swing. This matters where B swings: the outputs (about 50 mV per
side at 1 mV input) and node M of the common-mode loop (0.3 V for 30 mV of mains). It
was not simulated.
