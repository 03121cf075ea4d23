Per-pin booster enable in test mode
===================================

In each test state one pin floats on Cinj and its pin pseudo-resistor, and the other
is held at VPIN by its hold switch, about 10 MOhm. ``test_inject`` now gives each
booster's Cn switch its own enable, so the held pin's booster is off:

- EN_P = BST_EN and not INJ_N
- EN_N = BST_EN and not INJ_P

In normal mode INJ_P and INJ_N are low and both boosters follow BST_EN as before.

.. list-table:: Enable outputs of test_inject
   :header-rows: 1

   * - port
     - drives
     - logic
   * - EN_P, EN_P_B
     - Cn switch of the INP booster
     - NOR of ENI (inverted BST_EN) and INJ_N, then an inverter
   * - EN_N, EN_N_B
     - Cn switch of the INN booster
     - NOR of ENI and INJ_P, then an inverter

Each NOR has 0.3/0.13 um NMOS and two 1.2/0.13 um PMOS in series, like the idle
decode, and each inverter is 0.3/0.6 um like the other drivers. A plain ngspice
transient of the leaf at tt over all eight input combinations gave the logic above
with outputs within 2 mV of the rails.

Failure and fix
---------------

- Failure: in ``testmode`` at tt the INP booster-on state oscillated at about
  3.2 kHz with 916 mV peak to peak (design review R37).
- Cause: BST_EN drove both boosters, so the held pin's booster was on too. Once the
  output drifted near its rails the summing node left virtual ground and that booster
  over-cancelled a pin held through only 10 MOhm.
- Fix: the per-pin enable above. The booster, the OTA, the CMFB and the bias are
  unchanged. ``testmode`` was not rerun, so the ratio row is not shown here.

A separate run of an earlier listing of ``tin_step`` at tt, with the INN booster's
switch wired to EN_P so that both boosters were on in the INP state, showed the
mechanism: after the step the held INN fell by 12 mV and OUTN dropped to 0.28 V. With
the per-pin enable the held pin moves by at most 0.7 mV at every corner. Neither run
oscillated within 10 ms, so the 3.2 kHz limit cycle itself, which ``testmode`` reached
only after a long drift, is not reproduced by this bench.

TIN step in the booster-on states
---------------------------------

``tin_step`` runs the channel with no electrode, in the INP booster-on state and
then in the INN one. The state is set during reset, RST_N is released at 5 ms and
TIN steps by 10 mV at 15 ms. Every time step is held near 2.5 us by breakpoint
trains for 0.5 ms from the release and for 3 ms from the step. The ring is the largest
deviation of the differential output over 5 to 10 ms after the step from a quadratic
trend fitted to each 1 ms, as a share of the step's peak output. The project row
``tin_ring`` holds it below 10% at every corner.

.. list-table:: tin_step (signoff sim tin_step, each corner)
   :header-rows: 1

   * - corner
     - peak_p_mv
     - ring_p_pct
     - peak_n_mv
     - ring_n_pct
     - ring_pct
     - wall time
   * - tt
     - 238.8
     - 0.036
     - 239.9
     - 0.33
     - 0.33
     - 96 s
   * - slow
     - 438.6
     - 0.032
     - 434.4
     - 0.024
     - 0.032
     - 93 s
   * - fast
     - 611.4
     - 0.038
     - 462.7
     - 0.21
     - 0.21
     - 96 s

No state rings, but the outputs are not linear through the step:

- In the 10 ms between release and step the differential output drifts to +342 and
  -342 mV at tt, +34 and -38 mV at slow, and -402 and -145 mV at fast (INP and INN
  state).
- The injected pin steps by 5.8 to 7.2 mV, which would be 0.58 to 0.72 V at the
  output, but the rising output stops at 1.13 V at tt and 0.98 V at slow, so the
  peaks are clipped.
- At fast the injected pin itself falls by about 1 mV/ms after the step, and in the
  INP state the output swings from +0.21 V to -0.56 V within 9 ms.

The trains stop 3 ms after the step, although at tt the rising output stays within
0.1 V of VDD for 6 ms after it. Each state takes about 16 s for its reset operating
point and 23 s for a transient of about 4200 points, three quarters of them in the
trains, so a corner takes about 95 s instead of the intended minute.

Pins of the test states in stab
-------------------------------

``stab`` carries a second channel in the test states, released on its own from the
reset solution that it shares with the loop harness. At slow the released Newton does
not converge with both circuits in one matrix. For each state the deck prints the
operating point's largest deviation, Re{Y_pin} of the floating pin over 0.1 Hz to
10 MHz and the resonances of TIN to the differential output, taken from the
log-derivative of the .ac response. Only resonances with zeta below about 0.65 are
detected; where one is found, the lowest zeta and its frequency are printed.

The first cut covered the INP booster-on state only:

.. list-table:: stab, INP booster-on state only (signoff sim stab, each corner, before the four states)
   :header-rows: 1

   * - corner
     - op deviation, mV
     - lowest Re{Y_pin}, nS
     - resonances
     - wall time
   * - tt
     - 2.83
     - -59.1
     - 0
     - 40 s
   * - slow
     - 0.82
     - -57.6
     - 0
     - 50 s
   * - fast
     - 2.60
     - -65.1
     - 0
     - 39 s

All four states now run: INP and INN with the booster on and off. ``benches/test_state.sh``
writes the channel's listing in each state, its reset point is solved from the shared
one, and that point seeds the release.

- Failure: releasing the INN state straight from the INP state's reset nodesets, by
  changing the control sources in the loaded circuit, gave NaN on every bias node at
  tt. Dropping the logic nodes' nodesets, whose INP levels fight the INN controls,
  left even the INP state without a solution.
- Cause: the released Newton runs without gmin or source stepping, and needs a start
  that holds every node near its answer, the logic levels included.
- Fix: each state solves its own reset point first, seeded by the shared one without
  the logic nodes, and its release then takes nodesets for every node from that
  point.

.. list-table:: stab, four test states (signoff sim stab, each corner)
   :header-rows: 1

   * - corner
     - state
     - op deviation, mV
     - lowest Re{Y_pin}, nS
     - resonances
   * - tt
     - INP on, INN on, INP off, INN off
     - 2.74, 2.58, 2.40, 2.47
     - -58.0, -57.9, -0.0004, -0.0004
     - 0, 0, 0, 0
   * - slow
     - INP on, INN on, INP off, INN off
     - 1.21, 1.27, 1.63, 1.21
     - -56.5, -56.3, +0.0001, +0.0001
     - 0, 0, 0, 0
   * - fast
     - INP on, INN on, INP off, INN off
     - 2.59, 2.61, 2.61, 2.61
     - -64.1, -63.6, -0.0022, -0.0022
     - 0, 0, 0, 0

No state has a resonance with zeta below about 0.65 at any corner, so the servo's
resonance at X, which the TIN path passes through the pin and Cb, is damped in every
state (the TIN path reaches X through the pin and Cb). With the booster off the floating pin has no negative conductance worth the
name (within 3 pS of zero). The bench took 226, 249 and 123 s at tt, slow and fast,
against 40 to 50 s for the INP state alone, with a clean-clone CI run going on at the
same time. Each state reads the 19 MB listing twice.

In the INP booster-on state, from the first cut's runs:

- The conductance is negative from about 110 Hz to 6 kHz at tt (150 Hz to 8 kHz at
  fast), with its minimum at 3.2 kHz at tt and 4.0 kHz at fast, where the pin's capacitance has risen from 1.2 pF at
  100 Hz to 6 to 7 pF (the same deck with the curves written out, tt and fast).
- No resonance is found at any corner. A 10th-order rational fit of the tt response,
  run on those curves outside the benches, gives only real poles (36 and 72 kHz above 0.05 Hz).
- The detector was checked on RLC decks with known answers: zeta 0.158, 0.032, -0.032
  and 0.63 read 0.158, 0.032, -0.032 and 0.59, and a notch was rejected.

In the test mode run
--------------------

The clean-clone CI run of 1e74f3c keeps ``testmode``'s record of the differential
output. Inside each state, with the first 10 ms after its edge left out, we fitted the
100 Hz tone, its second harmonic and a quadratic trend to each 10 ms and took the
largest residual (a calculation on that record, not a bench):

.. list-table:: Largest residual in a state, mV peak to peak (CI run of 1e74f3c)
   :header-rows: 1

   * - corner
     - INP off
     - INP on
     - INN off
     - INN on
   * - tt
     - 0.67
     - 6.1
     - 0.55
     - 9.5
   * - slow
     - 0.91
     - 6.7
     - 0.51
     - 4.6
   * - fast
     - 1.8
     - 11.1
     - 1.4
     - 14.4

The residuals lie at 300 to 600 Hz, the settling from the state edges, and no
booster-on state shows the 3.2 kHz limit cycle of 916 mV peak to peak that the same
bench gave before the per-pin enable. The outputs still drift within the states (by
up to 240 mV at fast), and the run at tt still stops 4.6 ms after the sequence's last
edge, where the outputs reach their rails; both belong to the test mode's own faults
(design review R24, R25 and R37's hold of X).
