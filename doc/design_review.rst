Design review
=============

The plan was reviewed before any design work, in two rounds, by readings that worked
concrete cases through it by hand. Each finding below names its failing case, the fix
and the run that covers it. Runs marked "tt" are ``signoff sim`` runs at the typical
corner on the schematic netlists.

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
     - ``mc`` prints the differential output per seed. Not measured yet: the operating
       point with RST_N released does not converge (see the note on the operating
       point). The 1 mV gate-source run is not built yet and is listed as pending.
   * - R2
     - the X servo's inductive reactance over-cancels and makes C_net negative
     - high
     - servo budget for range, reactance, damping and acquire; a line of the C_net table
     - ``ac`` measures C_net at 100 Hz from a transient, because the operating point
       with RST_N released fails: -7.6 pF at tt with INN held (signoff run, tt), which is
       the common-mode over-cancellation of its own note. The sweep from 1 Hz to 1 kHz
       needs the operating point and is not run.
   * - R3
     - negative pin conductance gives a floating pin a right-half-plane pole
     - high
     - rule revised in the second round (case 1): 2/gm above R_amp
     - ``stab`` prints the minimum of Re{Y_pin} (not measured yet); ``testmode`` at tt
       shows the floating INP pin running the output to the rail, so the floating-pin
       kick fails as a transient (signoff sim testmode, tt)
   * - R4
     - pseudo-resistor noise rises 10 to 30 times at the fast corner
     - high
     - pseudo-resistors sized at fast, noise lines per device
     - ``noise`` prints the integrated noise and each device's share. No figure is
       printed at any corner yet (same operating point failure).
   * - R5
     - pseudo-resistor nodes and X need seconds to minutes to settle after power-up
     - high
     - settle switches under RST_N, servo acquire, figure taken 100 ms after release
     - ``startup`` at tt reads 131 mV against 50 mV for both ramps (signoff run, tt)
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
     - held. The booster runs at 20 nA a branch (2/gm near 3.6 MOhm) and the Y diode
       carries an extra 60 nA, so Rn = 2/gm - 1/gd stays near 3 MOhm against R_amp
       near 1.2 MOhm. Still open: the floating pin in ``testmode`` runs to the rail at
       tt, and the stab bench does not print yet.
   * - 2
     - booster current noise meets only Cinj and C_net in test mode, and ngspice
       devices are silent in a transient
     - held, still open and listed. No noise is injected in ``testmode`` yet.
   * - 3
     - the clamp can release at a tone peak and double the booster-on swing
     - held in part. The tone is 1 mV, so twice the booster-on output stays below
       200 mV; a run with the release placed at a peak is not built yet and is listed.
   * - 4
     - no bench shows that the servo loop is stable
     - held, still open and listed. In ``tran`` at tt the non-contact output rings for
       about 0.1 s after release and then settles, which the bench cannot tell apart
       from a servo that grows over minutes.
   * - 5
     - the NMOS input and its cascode share one Vgs, which is small at fast
     - held. The input pairs are thick-oxide devices (Vgs near 0.57 V at 1 uA), which
       leaves 0.4 V below the output for the input and cascode at tt. Fast at 70 C is
       not run yet and is listed.
   * - 6
     - the servo's resonance limit with a floating pin needs a time constant of hours
     - held, still open and listed. The servo time constant is about 8.5 s at tt.
