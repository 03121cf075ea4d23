Released operating point at 0 C
===============================

At slow (ss, 1.08 V, 0 C) and in every mismatch sample at 1.08 V and 0 C, the
operating point with RST_N released did not converge with every leaf extracted, while
the booster servo's resistor was a plain pair of thin-oxide PMOS. Runs read here:
``signoff sim signoff/vilbiofront.toml ac --corner slow`` and hand runs of ngspice on
that run's ``released.sp``, all with the sign-off options.

What was run and what it showed:

- Newton from the reset solution, at ngspice's default reltol of 1e-3: fails. gmin
  stepping, source stepping and the transient fallback that follow end on a state
  with both outputs at 0.6 mV, A at 9 mV and M at 1.07 V.
- The same circuit as a transient from the reset solution, RST_N rising at 10 us and
  300 s long (10 ms steps): every node stays put. After 300 s OUTN is at 0.758 V
  (0.754 V in reset), A at 0.746 V, M at 0.747 V and XP at 0.426 V. So the state that
  the fallback finds is not where the circuit goes, and a released state near the
  reset one exists.
- Newton from the state 3 ms after release: fails too, so a better start is not the
  cure.
- ``rshunt`` of 1e15 or 1e16 Ohm, gmin of 1e-14, pivrel of 1e-3, ``noopiter``, the
  pivot options left at their defaults, and a 15 TOhm linear resistor in place of the
  servo pseudo-resistor of each booster: all fail.
- reltol of 2e-3, 3e-3, 5e-3 or 1e-2: Newton converges at once. Between reltol 2e-3
  and 3e-3 the two solutions differ by up to 5.6 mV, on the booster X nodes and their
  tail B nodes, while each servo gate G stays at its reset value. So X is not pinned
  to a millivolt in DC at 0 C: its DC path is the servo pseudo-resistor to G, whose
  conductance at 0 C is far below the output conductances on X.

- Cause, as far as these runs go: at 0 C the booster X node and the servo gate G have
  DC conductances so small against the rest of the matrix that Newton does not meet
  its 1e-3 relative tolerance. The servo's resistor was then a pair of thin-oxide PMOS
  in a well of their own (R1), 25 to 120 TOhm at slow in a single-device run, whose
  well node is held only by their subthreshold currents. These runs do not tell which
  of G, X or R1 stops Newton.
- Fix: the servo resistor is now a pseudo_res cell biased from IREF, about 15.6 TOhm at
  slow, and the pair and its well are gone (note "Booster headroom at X", section
  "Servo resistor"). The released operating point at slow then converges at the
  default tolerances with every leaf but bias, icmfb and test_inject extracted: gain
  39.52 dB, |Zin| 3.32 GOhm, C_net +0.36 pF, every teraohm node within 1.03 mV of its
  reference (signoff sim ac, slow).
- The benches keep the default tolerances and reject the transient fallback, and the
  released operating point skips gmin and source stepping, so that a run with no
  released point fails in seconds instead of minutes.
