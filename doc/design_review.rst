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
       at 1.08 V and 0 C: within 1.1 mV of zero over the 30 fast samples (signoff run,
       fast). At tt and slow no sample reaches an operating point (R15). With 1 mV in
       series with one NMOS gate the differential output moves from -0.26 mV to
       +0.68 mV at tt (make review), so the DC loop is closed.
   * - R2
     - the X servo's inductive reactance over-cancels and makes C_net negative
     - high
     - servo budget for range, reactance, damping and acquire; a line of the C_net table
     - ``ac`` prints C_net of INP under differential drive at 1, 10, 100 and 1000 Hz:
       +33.4, +4.7, +2.2 and +2.2 pF at tt (signoff run, tt). No negative dip from the
       servo. The common-mode C_net is -7.0 pF (R8).
   * - R3
     - negative pin conductance gives a floating pin a right-half-plane pole
     - high
     - rule reversed in the second review (R9): r above R_amp
     - ``ac`` prints the minimum of Re{Y_pin} from 0.1 Hz to 10 MHz: -2.0 nS at tt
       (signoff run, tt). The ``kick`` bench (a 10 mV step into the floating INP in
       test mode) stops with
       "timestep too small" 16 us after the test state is entered at tt (make review),
       and ``testmode`` runs the output between the rails.
   * - R4
     - pseudo-resistor noise rises 10 to 30 times at the fast corner
     - high
     - pseudo-resistors sized at fast, noise lines per device
     - ``noise`` prints 13.0 uVrms at tt and 45.7 uVrms at fast (signoff run), and
       writes each device's share. The booster's load and tail flicker dominates (note
       "Booster current-source noise through the dry contact").
   * - R5
     - pseudo-resistor nodes and X need seconds to minutes to settle after power-up
     - high
     - settle switches under RST_N, servo acquire, figure taken 100 ms after release
     - ``startup`` reads 56.8 mV at tt and 4.4 mV at fast against 50 mV, and stops at
       slow (signoff run)
   * - R6
     - gain margin at fast with Cf coupling
     - medium
     - drawn Cf trimmed by extraction, shielded summing node
     - comes with the layout (extracted ``ac`` and ``tran`` at fast)
   * - R7
     - capacitor corners and extraction move C_net
     - medium
     - Cb bottom plate on the pin, non-scaling terms in the C_net table
     - comes with the layout (extracted ``ac`` at slow and fast)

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
       Ccm of 1 pF a side (note "Input common-mode loop"). At tt C_net is +0.29 to
       +0.33 pF under all three drives with every leaf but bias, icmfb and test_inject
       extracted (signoff sim ac, tt). At fast the booster fails for another reason
       (note "Booster headroom at X").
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
     - in part. Cz from X to the servo node gives a flat g of about 100 pS at X, which
       tracks G0 through a capacitor ratio, and Cs is 20 pF (note "Booster headroom at
       X"). g comes from G0, not from a picoampere-biased transconductance, and its
       damping figure is not measured: the 5 s ``kick`` run is not built.
   * - R11
     - no operating point with RST_N released
     - high
     - found to be numerical: the kit capacitor's 55 mOhm series resistor hides the
       teraohm nodes' conductance below double precision (note "Operating point with
       RST_N released"). The benches release a listing seeded from the reset solution.
     - ``ac``, ``noise``, ``stab`` and ``mc`` print from .ac and .noise at tt and fast.
       At slow the reset operating point fails (R12).
   * - R12
     - no transient runs at the slow corner
     - high
     - bias replicas that fit at slow (note "Bias reservations", second attempt)
     - in part. The reset operating point at slow now converges from a solution at
       27 C (warm_start.sh), and with one of the drawn OTA, CMFB or pseudo-resistor
       left as schematic the released one does too (signoff sim ac, slow: gain about
       39.5 dB). With all of them extracted the released operating point at slow
       still falls back to a transient operating point.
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
       from node voltages, 170 to 306 mV at tt (signoff sim ac, tt). The booster's X
       window is not met at fast.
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
     - in part. TIN is phase-locked to CLK and 0.6 mV, which puts the booster-on
       output near 41 mV peak (69 mV at 1 mV, signoff sim testmode, tt). The
       clamp does not yet close the settle switches, and the worst-phase run is not
       built.
   * - R18
     - the summing-node hold was stability-critical, and the single-ended figures
       eased a row
     - high
     - ``icmfb`` replaces the hold; all three drives are judged
     - ``icmfb`` replaces the hold; ``ac`` judges zin_min_gohm and cnet_min_pf on the
       worst of the three drives and both pins: 3.35 GOhm and +0.29 pF at tt (signoff
       sim ac, tt).
   * - R19
     - the servo was sized at tt only
     - high
     - g from a picoampere-biased transconductance, tau/G0 met at fast
     - in part. The pseudo-resistors are biased from a current (note "Pseudo-resistor")
       and vary about 6 times from
       slow to fast, but the servo's own pair is still the plain one, so tau/G0 at fast
       is not met, and ``kick`` at fast and slow is not built.
   * - R20
     - leakage, not the pseudo-resistors, sets the teraohm nodes' DC
     - high
     - a leakage budget per node at fast, checked in the released operating point
     - the offsets that the finding read from a DC sweep came from points that had not
       converged. Single-device runs give 0.06 to 0.12 fA at tt and up to 6 fA at fast
       on these nodes. The released operating point puts every teraohm node within
       7.4 mV of its reference at tt and 0.25 mV at fast, which is the solver's tolerance
       at tt rather than a leak (signoff run, tt and fast). With the pseudo-resistor's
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
       0.11 ms on every node at its own voltage (settle_switch.sh, slow). The booster's
       acquire gate and the hold switches are not changed. The channel at slow still has
       no reset operating point.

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
     - held, still open and listed (R10, R19). The servo time constant is about 8.5 s
       at tt.
