Design review
=============

The plan was reviewed before any design work, and again after the first cut. Each
finding below names its failing case, the fix and the run that covers it, with that
run's figure. "signoff run" figures come from the sign-off run of the schematic
netlists named in the README's results table. "signoff sim" figures come from a single
bench at one corner, and "make review" from the review runs of the Makefile.

First round
-----------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it showed
   * - R1
     - every OTA gate AC-coupled, so the DC loop is open and offsets reach the output at
       A0 times
     - high
     - NMOS gates are the summing nodes and take the output common mode through Rf
     - ``mc`` prints the operating-point differential output (vod_mv) of every sample
       at 1.08 V and 0 C: within 7.0 mV of zero over the 28 fast samples and the
       1 tt sample that give a value (CI run of dea013c). The other samples reach no
       operating point (R12). With 1 mV in
       series with one NMOS gate the differential output moves from -0.26 mV to
       +0.68 mV at tt (make review), so the DC loop is closed.
   * - R2
     - the X servo's inductive reactance over-cancels and makes C_net negative
     - high
     - servo budget for range, reactance, damping and acquire; a line of the C_net table
     - ``ac`` prints C_net of INP under differential drive at 1, 10 and 1000 Hz:
       +23.4, +0.75 and +0.57 pF at tt with the servo's pseudo-resistor cell, and +0.35 pF
       at 100 Hz (signoff sim ac, tt). No negative dip from the servo.
   * - R3
     - negative pin conductance gives a floating pin a right-half-plane pole
     - high
     - rule reversed in the second review (R9): r above R_amp
     - ``ac`` prints the minimum of Re{Y_pin} from 0.1 Hz to 10 MHz: -75.6 nS at tt,
       -69.1 at slow and -75.7 at fast (signoff sim ac, three corners). At tt it is
       negative from 200 Hz to 14 kHz, lowest at 6.3 kHz, while the pin's capacitance
       stays positive at every frequency, +0.35 pF at 100 Hz and +4.6 pF at 10 kHz (an
       ac run of that bench's released circuit). The ``kick`` bench (a 10 mV step on
       TIN, which moves the floating INP by 4.7 mV through Cinj, INN held, booster on)
       drives the outputs to the rail within 0.1 ms at tt. With the OTA saturated, INP
       keeps rising after the step (2.2 mV more in 0.3 ms), and the run stops with "timestep too
       small" 0.52 ms after the step (signoff sim kick, tt, and a hand run of its
       listing to 30.6 ms, before the booster load change of dea013c; a rerun of
       ``kick`` at tt on dea013c stops at the same time). The booster-off run of the same bench completes. So in
       large signal, with the summing nodes off virtual ground, the booster
       over-cancels the floating pin. This is not mended; ``testmode`` also stops at a
       state change at tt and slow.
   * - R4
     - pseudo-resistor noise rises 10 to 30 times at the fast corner
     - high
     - pseudo-resistors sized at fast, noise lines per device
     - ``noise`` prints 7.66 uVrms at tt, 6.68 at slow and 9.50 at fast (CI run of
       dea013c), and writes each device's share. With the booster working at fast, the
       OTA and the two boosters give about a third each there (note "Booster headroom
       at X", section "Load in weak inversion").
   * - R5
     - pseudo-resistor nodes and X need seconds to minutes to settle after power-up
     - high
     - settle switches under RST_N, servo acquire, figure taken 100 ms after release
     - ``startup`` reads 21.3, 10.9 and 27.3 mV at tt, slow and fast against 50 mV
       (CI run of dea013c). The slow run completes since the booster load change.
   * - R6
     - gain margin at fast with Cf coupling
     - medium
     - drawn Cf trimmed by extraction, shielded summing node
     - every leaf but bias, icmfb and test_inject extracted: gain 39.26 dB in ``ac``
       and 39.27 dB dry-contact in ``tran`` at fast, bandwidth 11.6 kHz, the OTA's
       phase margin 94.2 deg (CI run of dea013c)
   * - R7
     - capacitor corners and extraction move C_net
     - medium
     - Cb bottom plate on the pin, non-scaling terms in the C_net table
     - extracted ``ac``: C_net +0.30, +0.35 and +0.40 pF at tt, slow and fast, the
       worst of three drives and both pins (CI run of dea013c). The schematic run gives
       -0.45 pF at tt, so extraction adds about 0.75 pF. The C_net table of terms is not
       kept up to date.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it showed
   * - R8
     - the summing nodes follow the input common mode, so the booster over-cancels
       common-mode and single-ended drive
     - high
     - input common-mode loop (``icmfb``) through Ccm on both summing nodes
     - built: ``icmfb`` senses the OTA tail node and drives both summing nodes through
       Ccm of 1 pF a side (note "Input common-mode loop"). At tt C_net is +0.30 to
       +0.35 pF under the three drives with every leaf but bias, icmfb and test_inject
       extracted (signoff sim ac, tt). At fast C_net is +0.40 pF since the
       booster's load runs in weak inversion (note "Booster headroom at X"). ``stab`` breaks the loop at M by double
       injection: 89.0 deg of phase margin at 13.4 kHz at tt, 89.0 deg at 13.6 and
       13.5 kHz at slow and fast (signoff sim stab, three corners).
   * - R9
     - the pin stability rule of R3 was reversed
     - high
     - r near 3.5 R_amp and R_cm, set by ratios
     - in part. The converter's r is set by MA's moderate-inversion gm and the Y diode,
       not yet as a ratio to R_amp and R_cm. The floating-pin ``kick`` runs that would
       show the window are not built.
   * - R10
     - the servo rings with almost no damping
     - high
     - PI servo with a flat g of up to 40 pS
     - in part. g now comes from a thick-oxide pair on a 3 pA tail from VPR (R35), 34,
       29 and 39 pS at tt, slow and fast, and Cs is 20 pF. The integrator's resistor is
       a current-biased pseudo_res cell (note "Booster headroom at X", sections "Servo
       resistor" and "Damping pair"). ``ac`` prints zeta of X's resonance: 0.47 at
       fast with a low-impedance source, and no peak elsewhere (signoff sim ac, three
       corners). The 5 s ``kick`` run is not built.
   * - R11
     - no operating point with RST_N released
     - high
     - found to be numerical: the kit capacitor's 55 mOhm series resistor hides the
       teraohm nodes' conductance below double precision (note "Operating point with
       RST_N released"). The benches release a listing seeded from the reset solution.
     - ``ac``, ``noise`` and ``stab`` print from .ac and .noise at every corner
       (signoff run). ``mc`` does so in 28 of 30 fast samples and 1 of 30 tt samples
       at 1.08 V and 0 C (CI run of dea013c, R12).
   * - R12
     - no transient runs at the slow corner
     - high
     - bias replicas that fit at slow (note "Bias reservations", second attempt)
     - in part. The reset operating point at slow converges from a solution at 27 C
       (warm_start.sh), and since the servo's resistor is a pseudo_res cell the released
       one does too with every leaf extracted (note "Released operating point at 0 C";
       signoff run, slow: gain 39.52 dB). The transients run at slow except
       ``testmode``, which stops at 0.230 s (CI run of dea013c). In the mismatch run at
       1.08 V and 0 C the operating points fail in 29 of 30 tt and all 30 slow samples; Newton gives NaN in the first iterations there, cause
       not found (note "Released operating point at 0 C", section "Mismatch samples at
       0 C"). A failing sample now ends at its released operating point.
   * - R13
     - thick-oxide devices depart from the specification's device list
     - medium
     - thick oxide only where a gate or switch sits on a teraohm node
     - stated in the README. The gate-leakage note gives the tt figures; the other
       corners are not run.
   * - R14
     - the schematics are generated
     - medium
     - the schematics become the source
     - done. The schematics are edited as the source and every capacitor array is a
       vector instance; the netlists built from them matched the generated ones
       device for device when the generators were removed
   * - R15
     - the thick-oxide NMOS gate voltage sets the stack's headroom
     - high
     - budget both sides with VGS at both extremes; cascode gates from replicas
     - done for the OTA: no top tail, a wide NMOS pair and cascode gates from VCM
       replicas (note "Bias reservations"); ``ac`` prints every stack device's Vds
       from node voltages, 170 to 306 mV at tt (signoff sim ac, tt). The booster's load
       and its cascode were in triode at fast; they now run in weak inversion and
       saturate there (note "Booster headroom at X", section "Load in weak
       inversion").
   * - R16
     - a DC sweep's solution does not reach .ac and .noise
     - high
     - the released listing carries the reset solution as nodesets
     - same runs as R11
   * - R17
     - the test tone and the clamp release can clip the booster-on state
     - high
     - TIN phase-locked to CLK, released at a zero crossing, booster-on output below
       50 mV
     - in part. TIN is phase-locked to CLK and 0.6 mV, which put the booster-on
       output near 41 mV peak before the servo change (69 mV at 1 mV, signoff sim
       testmode, tt). Since the servo's pseudo_res cell the tt and slow runs stop at
       0.330 s and 0.230 s; fast reads a ratio of 7.80, with the output's DC moving by
       up to 240 mV over the sequence (CI run of dea013c). The clamp does not
       yet close the settle switches, and the worst-phase run is not built.
   * - R18
     - the summing-node hold was stability-critical, and the single-ended figures
       eased a row
     - high
     - ``icmfb`` replaces the hold; all three drives are judged
     - ``icmfb`` replaces the hold; ``ac`` judges zin_min_gohm and cnet_min_pf on the
       worst of the three drives and both pins: 4.06 GOhm and +0.30 pF at tt, 3.78 GOhm
       and +0.35 pF at slow, 2.77 GOhm and +0.40 pF at fast (CI run of dea013c).
   * - R19
     - the servo was sized at tt only
     - high
     - g from a picoampere-biased transconductance, tau/G0 met at fast
     - in part. Every pseudo-resistor, the servo's included, is biased from a current
       (note "Pseudo-resistor") and varies about 6 times from slow to fast. tau/G0 at
       fast was about 3.8e8 s/S (tau near 50 s, G0 near 130 nS) against 3.2e9, so it is
       not met. Since dea013c the servo device carries 10% of the tail instead of 15%,
       which lowers G0 by about a third; this was not rerun. ``kick`` at fast and slow is
       not built.
   * - R20
     - leakage, not the pseudo-resistors, sets the teraohm nodes' DC
     - high
     - a leakage budget per node at fast, checked in the released operating point
     - the offsets that the finding read from a DC sweep came from points that had not
       converged. Single-device runs give 0.06 to 0.12 fA at tt and up to 6 fA at fast
       on these nodes. The released operating point puts every teraohm node within
       2.8 mV of its reference at tt, 1.0 mV at slow and 2.6 mV at fast (``ac``, CI
       run). With the pseudo-resistor's
       settle switch reworked for R21, its leakage over the pair's conductance gives at
       most 0.07 mV at fast, 0.38 mV at tt and 4.8 mV at slow, where the pair is 136 TOhm
       (settle_switch.sh, each corner).
   * - R21
     - the settle switches do not close at slow
     - high
     - R_on times C below 2 ms at slow, by size or gate drive
     - pseudo-resistor switch: MPS at 0.6/0.45 um in its own well on B, which removes its
       body effect. At slow R_on is 3.3 MOhm at 0.6 V (2.5 GOhm before), 21.6 MOhm at
       0.4 V and 93 MOhm at worst in the unused gap near 0.46 V, so R_on C is at most
       0.11 ms on every node at its own voltage (settle_switch.sh, slow). The hold switches
       are not changed; the booster's acquire is now the pseudo_res cell's own
       switch.

Second round
------------

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - resolution
   * - 1
     - the pin stability rule was reversed. The converter contributes
       s^2 Cneg^2 (Rn - R_amp) to Y_pin, so a floating pin has a pole at
       -C_net/(Cneg^2 (Rn - R_amp)), which is in the left half-plane only when
       Rn exceeds R_amp. Re{Y_pin} cannot stay positive at every frequency.
     - held (R9). The booster runs at 20 nA a branch (2/gm near 3.6 MOhm) and the Y
       diode carries an extra 60 nA, so Rn = 2/gm - 1/gd stays near 3 MOhm against
       R_amp near 1.2 MOhm. Still open: the floating pin in ``testmode`` runs to the
       rail at tt, and ``kick`` does not finish.
   * - 2
     - booster current noise meets only Cinj and C_net in test mode, and ngspice
       devices are silent in a transient
     - held, still open and listed. No noise is injected in ``testmode`` yet.
   * - 3
     - the clamp can release at a tone peak and double the booster-on swing
     - held in part (R17). The tone is 1 mV; a run with the release placed at a peak is
       not built yet and is listed.
   * - 4
     - no bench shows that the servo loop is stable
     - held, still open and listed (R10). In ``tran`` at tt the non-contact output rings
       for about 0.1 s after release and then settles.
   * - 5
     - the NMOS input and its cascode share one Vgs, which is small at fast
     - held (R15). At fast the NMOS input keeps 34 mV of margin and MP1 is 22 mV into
       triode, in the loop deck of the note "Bias reservations".
   * - 6
     - the servo's resonance limit with a floating pin needs a time constant of hours
     - held, still open and listed (R10, R19). With the pseudo_res cell the servo's
       time constant is about 280 s at tt and 50 s at fast (Cs times the cell's
       resistance); the floating-pin decay is not measured.

Third round
-----------

Findings on the drawn core and on the plan for the remaining work whose fix has been
built. The other findings of these rounds (R22 to R27, R30, R32 to R34 and R36) are
not built yet; the second table below gives what the latest run shows of each, and
each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by, and what it showed
   * - R28
     - the pads and their ESD are in no pin budget
     - medium
     - the kit's 2 kV ESD pair and a 25 fF pad on each electrode pin in the wire loads of
       every bench, Cn recentred on them
     - the pair adds 52 fF and leaks 6.4 fA at fast (single-device runs, note "Input
       pads and ESD"). With the pads C_net rose by 0.077 pF under every drive. With Cn
       recentred (now 71 units) C_net reads +0.153, +0.129 and +0.284 pF at tt, slow
       and fast, worst of the three drives (CI run of 8ddd5df)
   * - R29
     - the booster's tail stacks carry the largest flicker noise through the dry
       contact
     - high
     - tail A and the X load at ten times the gate area, their copies in ``bias`` with
       them, then a lower booster current
     - ``noise`` reads 5.21, 4.97 and 6.12 uVrms at tt, slow and fast against 7 (signoff
       sim noise, three corners), from 7.66, 6.68 and 9.50 (CI run of afe47c0). The
       OTA pair was not changed
   * - R31
     - the booster's current noise swamps a high-impedance source
     - high
     - attempts in order: bias lines filtered, ten times the area, lower current
       (note "Booster current noise")
     - the filter stopped the converter through the thin-oxide gate leakage and was
       not kept. After the other two the pin current at 100 Hz by the differential
       measure is 191, 177 and 213 fA/sqrt(Hz) at tt, slow and fast (438, 360 and
       533 before), and the noise through the non-contact electrode 0.97, 0.89 and
       1.24 mVrms (4.91, 3.95 and 6.35 before), signoff sim noise, three corners. The
       project row (200 fA) misses at fast and is pending
   * - R35
     - a smaller servo g leaves the servo underdamped
     - medium
     - g from a thick-oxide pair on a 3 pA tail from VPR, in place of Cz
     - g is 34, 29 and 39 pS at tt, slow and fast in the released operating point.
       ``ac`` prints zeta from X's resonance: 0.47 at fast with a low-impedance
       source, no peak (zeta above 0.7) in every other case, and |Zin| 6.77, 6.39 and
       3.98 GOhm (signoff sim ac, three corners). In each of the four test states
       ``stab`` finds no resonance with zeta below about 0.65 from TIN to the output
       (signoff sim stab, three corners). The servo device is not degenerated to
       2 nS (G0 57, 34 and 103 nS); this stays pending
   * - R37
     - the booster-on test state oscillates at tt
     - high
     - per-pin booster enable in ``test_inject``, the ``tin_step`` bench, the CMFB's
       linear range
     - ``tin_step`` rings by 0.19%, 0.010% and 0.098% of its peak 5 ms after a 10 mV TIN
       step at tt, slow and fast (CI run of 1e74f3c). ``stab`` finds no resonance with zeta below 0.65
       in any of the four test states at any corner, and the booster-on states' lowest
       Re{Y_pin} is -58, -56 and -64 nS at tt, slow and fast (signoff sim stab, three
       corners, note "Per-pin booster enable in test mode"). X is not yet held within a state: the output drifts by up to
       342 mV in the 10 ms before the step at tt. With the CMFB's sense pairs in strong
       inversion the output common mode stays within 18 mV of VCM at 0.4 V
       differential, where it rose by 146 mV at tt before (signoff sim tran, note
       "Linear range of the output common-mode feedback"). ``testmode`` now runs through
       all four states at every corner: tt reads a ratio of 10.16, and slow and fast
       stop 7.6 and 0.4 ms after the sequence's last edge (CI run of 8ddd5df). In the waveforms of the run of 1e74f3c no booster-on state oscillates
       at any corner: with the tone, its second harmonic and a quadratic trend fitted
       to each 10 ms inside a state, the largest residual is 6.1 and 9.5 mV peak to
       peak in the INP and INN booster-on states at tt, 6.7 and 4.6 at slow and 11.1
       and 14.4 at fast, at 300 to 600 Hz (a calculation on that run's record). The
       output leaves its range only after the sequence ends

   * - R38
     - C_net moves with supply and temperature: |Zin| 2.74 GOhm at ss, 1.08 V, 70 C
     - high
     - MB in its own p-well, longer; Cn recentred
     - ``zin_crossings``, ``cnet_crossings``: +0.040 to +0.301 pF, |Zin| at least
       3.20 GOhm (CI run of 8ddd5df)

Findings not built yet
----------------------

Each figure is from the clean-clone CI run of 8ddd5df unless named otherwise.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - planned fix
     - open: what the latest run shows
   * - R22
     - ``startup`` and op_dev cannot see the boosters' state, because G follows X
     - high
     - dev_mv on X, the Cn plates, the summing nodes and the output common mode
       against the released point; the window margins printed beside it
     - dev_mv still reads 1.39, 11.7 and 5.69 mV at tt, slow and fast on the old
       definition; no window margin is printed
   * - R23
     - the no-oscillation rows cannot see the servo's ring
     - high
     - 5 s runs with the tone removed after 1 s, each electrode and the floating pin
     - not built. The residuals read 0.035 to 0.084% (dry) and 0.013 to 0.020%
       (non-contact), which a 1 Hz ring would pass; ``ac`` gives zeta 0.49 at fast
       with a low-impedance source and no peak elsewhere
   * - R24
     - the test ratio is counted on fits that do not fit; the clamp releases off zero
     - high
     - ratios printed only below 10% residual; release at a zero crossing of TIN
     - tt reads 10.16 with 61% residual, and it is printed
   * - R25
     - every fast large-signal event stops the transient
     - high
     - breakpoint trains of a few microseconds from each event until the outputs are
       linear again
     - ``testmode`` at slow and fast stops with "timestep too small" at 0.437 and
       0.430 s, after the sequence's last edge. ``startup`` and ``tin_step`` carry
       trains and run through at every corner
   * - R26
     - mismatch samples lose their operating point in the reset state
     - high
     - each sample's released point seeded from the nominal reset solution
     - 55 of 90 samples give no value, at about 113 s a sample
   * - R27
     - the yield counts over-cancelled pins as good
     - medium
     - ``ok`` also requires cnet_min_pf above zero
     - ``ok`` checks |Zin| and the gain only; the 35 samples with a value all pass
   * - R30
     - leaf benches read bias levels typed from a channel run
     - medium
     - each leaf configuration lists ``bias`` and instantiates it
     - ``ota``, ``cmfb``, ``booster`` and ``pseudo_res`` still read typed levels; their
       leaf runs pass
   * - R32
     - the test tone is below silicon's noise in a hold window
     - high
     - a floating-pin ``.noise`` bench (``test_snr``), TIN sized for 10 per window, a
       lower gain while BUSY
     - not built; the review's figure stands: a signal-to-noise ratio of 0.10 to 0.28
       a window at 0.6 mV of TIN
   * - R33
     - the large-signal runs never run in CI
     - high
     - ``kick``, ``leadoff`` and the 5 s runs as make targets with recorded figures;
       short event benches in CI
     - the run's report says "not run, as no row uses them: kick"; no make target yet.
       ``tin_step`` is the short event bench in CI
   * - R34
     - BST_EN changes on the clamp's first edge
     - medium
     - BST_EN one clock into the clamp; registered CLAMP_P and CLAMP_N
     - ``ctrl`` is unchanged; logic_bench reads 0 failures on today's interface
   * - R36
     - a nanoampere bias cannot hold the low-voltage chains in reset
     - medium
     - seeded released points; reset switches on M and the icmfb lowpass node
     - not built; the yield reads as under R26
