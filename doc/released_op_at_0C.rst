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

Mismatch samples at 0 C
-----------------------

In the clean-clone CI run of 005fd1c, 60 of the 90 ``mc`` samples at 1.08 V and 0 C
gave no value: 29 of 30 tt and all 30 slow. Each failing sample took 2 to 11 minutes,
which made ``mc`` 51 of the run's 74 minutes. The logs show two ways to fail:

- The reset operating point: Newton from the 27 C nodesets fails, so do gmin and source
  stepping, and the transient fallback stops with "timestep too small" with every node
  at NaN (tt samples 1, 2, 4 and 5). The released circuit then reads NaN nodesets and
  does not parse.
- The released operating point: the reset point is reached through the transient
  fallback, but Newton on the released circuit fails. Each of the five ``ac`` runs that
  follow then tried the operating point again (tt sample 3 and most slow samples).

What was run on tt sample 1 and its listing, by hand, with the sign-off options:

- A temperature continuation, ``dc temp 27 0 -3`` on the reset circuit: every point
  converges, 36 s in all. Newton from that sweep's last point as nodesets, at 0 C, still
  fails in 100 iterations, so the start is not what stops it.
- gmin of 1e-12, ``nodedamping``, and ``rshunt`` of 1e15 Ohm: Newton still fails.
- The KLU solver: the reset and released points of that sample converge at once
  (op_dev 1e-7 mV). But with KLU the nominal released point at tt fails where SPARSE
  converges, ``noise`` does not run with KLU at all, and of six further tt and slow
  samples, run as far as their released point, none converged. So KLU was not taken.

Further runs on the released circuits of tt sample 3 and slow sample 1 and of tt
sample 1 (nodesets from the temperature sweep):

- Newton gives NaN at every node within two iterations, at 0 C and also at 27 C, and
  also with every device's mismatch parameters (delvto, factuo) removed. The nominal tt
  released circuit at 27 C converges within two iterations.
- Each of the 475 transistors of tt sample 1, simulated alone with its terminals held at
  the nodeset voltages, or at zero, gives finite currents at 0 C.
- gshunt of 1e-15 or 1e-18, pivtol of 1e-13 and rshunt of 1e15 Ohm: NaN all the same.
- The solver's matrix has 2957 unknowns, of which about 2650 are internal nodes of the
  PSP transistors. These carry no nodesets, because ``wrnodev`` writes only the 295
  circuit nodes.

Cause, as far as these runs go: not the starting point and not one device's model at
its nodeset bias. The NaN comes from the first Newton solves of the mismatch circuits;
which node or device starts it is not found. A DC sweep of RST_N from low to high, the
continuation that the architecture names (section "Operating point"), could not be
tried: its first point, the reset operating point from the temperature sweep's
solution, fails in the same way.

Change: a deck whose released Newton fails now ends there (``quit 1`` when the
operating point has no values), so that none of the analyses after it retries the
operating point. At tt, slow and fast the ``ac`` figures are unchanged (signoff sim ac,
three corners). Eighteen mismatch samples, six at each corner, were rerun (signoff sim
mc, 6 samples) with an iteration limit of 200: the failing tt and slow samples then
ended after 26 to 163 s instead of 2 to 11 minutes, but two of the six fast samples
needed more than 200 iterations and failed, so the limit stays at 500. ``mc_yield``
stays unmet with no figure.
