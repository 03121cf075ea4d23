Servo node drift under gear integration
=======================================

With ``method=gear`` the booster's X ran to a rail within about 80 ms of reset release,
and the non-contact gain read 35.4 dB at tt. The servo filter node G rose by about
0.2 V/s after release, which the servo device's 64 nS turned into a falling X.

- Cause: integration error, not a circuit current. G holds its charge on 5 pF behind
  about 1e12 Ohm, so any charge that the integrator loses or gains there stays. The drift
  scaled with the time step (ten times slower at a 2 us step than at 20 us), did not
  change with the servo capacitor returned to VSS instead of VDD, and stayed with the
  pseudo-resistor pair removed and the switch replaced by an ideal one. With G frozen by
  an ideal 1 uF capacitor, X settles within 15 mV of its reset value.
- Fix: the sign-off options use ``method=trap``, which keeps G within 0.1 mV over 40 ms.
  Adding damping (``xmu=0.4``) brings the drift back, so it must not be used. The
  non-contact gain then reads 39.75 dB at tt.
- Side effects: trapezoidal steps stop with "timestep too small" at the controller's
  edges in ``testmode`` and during the 1 ms supply ramp in ``startup`` at a 20 us or
  50 us step. Both decks take a 5 us step, which lets them finish.
- The transient benches let the circuit settle for 0.4 s (0.38 s after release) before
  the fit, because the non-contact electrode and the servo ring for about 0.1 s after
  release.

Test mode integration
---------------------

With the bias of the slow-corner attempt (note "Bias reservations"), the ``testmode`` deck
stopped at tt with "timestep too small" at the reference node 0.1 ms after the first
booster-on state began, where the floating pin drives the output between the rails
(signoff run, tt). The same deck with the earlier bias finished and read 0.080.

- Fix: the ``testmode`` deck alone integrates with ``method=gear``. It then finishes and
  reads a ratio of 0.00017 at tt and 0.32 at fast (signoff run). The charge that gear loses
  on the servo node is small against the rail-to-rail swing of these states, but the
  deck must go back to trapezoidal integration once the test mode works, because the
  booster-on amplitude then rests on the servo node holding X.
