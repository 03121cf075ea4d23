Operating point with RST_N released
===================================

The ``ac``, ``noise``, ``stab`` and ``mc`` benches now run ``.ac`` and ``.noise`` from a
DC operating point with RST_N released. Each deck is read in reset, where ngspice
converges at once, and ``benches/release_op.sh`` writes the released circuit from that
run: RST_N at the supply, every node seeded with its reset value as a nodeset, and the
series resistor inside each ``cap_cmim`` raised from 55 mOhm to 1 kOhm. ngspice then
converges in plain Newton iterations, and ``benches/opfigures.py`` prints the bench's
figures only when no operating point after the release fell back to gmin stepping,
source stepping or a transient, and every teraohm node sits within 10 mV of its
reference (summing nodes against the opposite outputs, X against its servo node, PMOS
gates against VBP).

.. list-table:: Released operating point (signoff sim, schematic)
   :header-rows: 1

   * - corner
     - largest node offset
     - where
   * - tt
     - 7.6 mV
     - X against its servo node 7.2 and 7.6 mV, PMOS gates -5.2 mV, summing nodes -0.5 mV
   * - fast
     - 0.8 mV
     -
   * - slow
     - none
     - the reset operating point itself fails at slow (VBP at 0.09 V)

Cause
-----

- The kit's ``cap_cmim`` is a subcircuit with a 55 mOhm resistor in series with the
  capacitor. At DC every unit stamps 18 S on the diagonal of the node at its PLUS
  terminal. The PMOS gates carry 50 units of Cc (900 S), the servo node 50 units of Cs
  and each pin 100 units of Cin (1800 S), while a pseudo-resistor conducts about
  0.3 pS. The unit in the last place of 900 S is 1.1e-13 S, so the node's own
  conductance is lost when the matrix is stamped, and Newton cannot converge. The same
  circuit with ideal capacitors, or with the series resistor at 1 kOhm, converges from
  the reset nodesets with no stepping.
- Flipping plates does not help, because Cc joins two teraohm nodes (summing node and
  PMOS gate) and Cin joins two more (pin and summing node). Fewer, larger units on the
  PMOS gates converged, but a change of 1e-6 V in one nodeset decided between
  convergence and failure, so the product arrays were left as they are.
- Every point of the earlier DC sweep of the reset drive fell back to a transient
  operating point, so the sweep's end point was not a DC solution. With 0-volt probes
  around the servo node its currents summed to 6 nA, and the off switches showed
  nanoamperes. The offsets read from that sweep (X 0.41 V below its servo node, the
  PMOS gates 80 mV above VBP) came from this and not from leakage.

Leakage against the pseudo-resistors
------------------------------------

Single-device runs at the node voltages give the leakage that the released operating
point must hold against.

.. list-table::
   :header-rows: 1

   * - device at 0.7 to 0.75 V
     - tt, 27 C
     - fast, 70 C
   * - thick-oxide NMOS switch 0.3/0.45, junction to VSS
     - 0.12 fA
     - 0.69 fA
   * - thick-oxide PMOS switch 0.3/0.45, junction to VDD
     - 0.06 fA
     - 6.2 fA
   * - servo device gate (80 um2, thick oxide)
     - 0
     - 0
   * - pseudo-resistor pair with 30 mV across
     - 9 fA
     - 0.79 pA

A 6 fA leak against 3.8e10 Ohm at fast is 0.2 mV, so leakage explains none of the
remaining offset. The 5 to 8 mV that remained at tt came from the capacitor resistor
at 1 kOhm (next section).

Attempts before the fix
-----------------------

- gmin and source stepping, rshunt, pivtol, itl1, and nodesets from the reset solution
  with the kit's 55 mOhm resistor: all fell back to a transient operating point.
- A DC sweep of the reset drive in 0.01 V steps: each of the first 31 points fell
  back, and the run was stopped there.
- ``optran``: stops with "timestep too small".

The raised resistor was a simulation measure of the benches only. The next section
replaces it.

Bench slips met on the way
--------------------------

- ``listing runnable`` drops ``.temp``, so the first released circuits of the fast and
  slow corners simulated at 27 C (the log read "TEMP = 27"). ``release_op.sh`` now copies
  the ``.temp`` line of ``run.sp`` into the listing and removes the listing when it
  cannot, so the run fails instead.
- A lower or upper corner outside the sweep left its ``meas`` empty, and the lines that
  used it voided the whole ``ac`` run, gain and Zin included. The corners now start from
  a sentinel of 0, print only when found, and are listed in the bench's ``may_fail``.
- With the whole channel and the loop-gain harness in one deck, the released operating
  point fell back to gmin stepping at tt. The ``stab`` deck now holds the harness alone,
  and the minimum of Re{Y_pin} moved to ``ac``.

Capacitor resistor dropped
--------------------------

At 1 kOhm each unit's inner node still kept a KCL residual within the solver's
tolerance, about 60 aA, which its teraohm node then carried through its
pseudo-resistor. A node with the top plates of 200 units sat 22 mV off in a deck of
its own with one pseudo-resistor pair, and 0.05 mV with one unit. In a transient the
kit's 55 mOhm did worse: the same 200 units on a node held by 1.7 TOhm drifted by
0.8 mV/ms, some 80 fA a unit, and did not drift at all with the resistor at 1 kOhm or
dropped. In the channel that drift collapsed the booster's X within 30 ms of the release
(note "Booster headroom at X").

Every bench now runs on a listing written by the deck itself (``listing runnable``)
in which ``benches/flatten_caps.sh`` drops each unit's series resistor and joins its
capacitor to PLUS, and adds back the ``.temp`` that the listing drops. This leaves out
55 mOhm against the unit's 160 kOhm reactance at 10 MHz. ``ac``, ``noise`` and
``stab`` take both their reset and their released operating point from that listing,
and ``release_op.sh`` only sets RST_N high and adds the nodesets. The transient benches
run their ``tran`` on it.

The solver options of the sign-off configuration are pivtol 1e-21 and pivrel 1e-5 (the
teraohm nodes' pivots are below the default pivtol of 1e-13), itl1 5000 (the released
operating point of the channel with the drawn OTA needed more than 500 Newton
iterations at tt) and gmin 1e-15. ``opfigures.py`` accepts a released operating point
reached by a gmin stepping that completes, because that stepping ends in a plain Newton
solve. A failed source stepping, a transient operating point or a singular matrix is
still refused.

With these, the released operating point at tt puts every teraohm node within 3.3 mV
of its reference (signoff sim ac, tt, all four drawn leaves extracted).
