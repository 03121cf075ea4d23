Operating point with RST_N released
===================================

With RST_N high, ngspice finds no operating point for the channel. Dynamic and true
gmin stepping and source stepping fail, and ngspice silently falls back to a 1 us
transient, whose end state is not a DC solution. With RST_N low the settle switches
short every pseudo-resistor and the operating point converges at once.

- Cause, as far as it was traced: each pseudo-resistor node (summing nodes, PMOS gates,
  servo filter node) has a DC conductance near 3e-13 S. Replacing one pseudo-resistor
  by a linear 3e12 Ohm resistor converges only with ``gmin=1e-14``, and the PMOS-gate and
  servo nodes do not converge at any gmin that was tried (1e-12 to 1e-17), nor with
  ``rshunt``, ``pivtol``, ``itl1`` or ``.nodeset`` values taken from the reset solution.
  A long transient operating point (``optran``) stops with "timestep too small".
- Effect: ``ac``, ``mc``, ``noise`` and ``stab`` check the operating point (summing nodes
  against their outputs, X against its servo node, the PMOS gates against VBP) and print
  no figure when it was not reached, so their rows fail instead of reading a false state.
- Fix: not found yet. The transient benches start from the reset operating point, which
  is the real power-up sequence.
